# ==============================================================================
# params.py   Model parameters of GEOAR at a corner
# ==============================================================================

NOMINAL = {
    "gain_miller_db":    80.0,
    "gain_fc_db":        70.0,
    "leak_pct":          0.2,
    "dac_delay":         0.15,
    "shift_ratio":       0.99,
    "thresholds_d":      [k - 4.5 for k in range(10)],
    "v1_clip_lsb":       78.0,
    "v2_clip_d":         20.0,
    "v2_over_d":         11.0,
    "noise_input_lsb":   0.006,
    "noise_quantizer_d": 0.02,
}


def corner_parameters(corner):
    """(values, sources) from the block runs at one corner."""
    raise NotImplementedError("the block runs of the model parameters are not built yet")
