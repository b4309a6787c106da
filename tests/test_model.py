# ==============================================================================
# test_model.py   Known answers of the real-number model
# ==============================================================================

import numpy as np
import pytest

from geoar import model, params, spectrum

N = 65536
BIN = 205
AMPLITUDE = 16 * 10 ** (-6 / 20)


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return model.build(tmp_path_factory.mktemp("model"))


def sine_sndr(binary, folder, values, seed=1):
    codes, resets = model.run(binary, values, folder, N, 1024, seed=seed,
                              amplitude=AMPLITUDE, tone_bin=BIN)
    assert resets == 0
    return spectrum.sndr(codes, N, BIN).sndr_db


# ------------------------------------------------------------------------------
# Held inputs
# ------------------------------------------------------------------------------

def mean_code(binary, folder, values, dc):
    codes, resets = model.run(binary, values, folder, 4096, 256, dc=dc)
    assert resets == 0
    return float(np.mean(codes))


@pytest.mark.parametrize("dc", [12.8, -7.3])
def test_ideal_loop_holds_the_input(binary, tmp_path, dc):
    assert mean_code(binary, tmp_path, model.IDEAL, dc) == pytest.approx(dc, abs=0.02)


def test_leak_scales_the_mean_code(binary, tmp_path):
    # v1 settles at k3/k2 y = 2 y, so a leak l gives y = x / (1 + 2 l)
    values = dict(model.IDEAL, leak_pct=2.0)
    assert mean_code(binary, tmp_path, values, 12.8) == pytest.approx(12.8 / 1.04, abs=0.03)
    assert mean_code(binary, tmp_path, values, -6.4) == pytest.approx(-6.4 / 1.04, abs=0.03)


def test_miller_gain_leaks_through_the_input_resistors(binary, tmp_path):
    # 40 dB gives l1 = 2 / (1.95 x 100)
    values = dict(model.IDEAL, gain_miller_db=40.0)
    expected = 12.8 / (1 + 2 * 2 / 195)
    assert mean_code(binary, tmp_path, values, 12.8) == pytest.approx(expected, abs=0.03)


def test_dc_mean_code_timing(binary, tmp_path):
    mean, resets = model.dc_mean_code(tmp_path, model.IDEAL, 15.0, binary=binary)
    assert mean == pytest.approx(15.0, abs=0.25)
    assert resets == 0


# ------------------------------------------------------------------------------
# Sine
# ------------------------------------------------------------------------------

def test_ideal_sndr_is_quantization_limited(binary, tmp_path):
    assert sine_sndr(binary, tmp_path, model.IDEAL) > 85.0


def test_input_noise_sets_the_snr(binary, tmp_path):
    # 0.006 LSB rms in band against 8.02 LSB peak is 59.5 dB
    values = dict(model.IDEAL, noise_input_lsb=0.006)
    assert sine_sndr(binary, tmp_path, values) == pytest.approx(59.5, abs=0.7)


def test_low_fc_gain_costs_sndr(binary, tmp_path):
    ideal = sine_sndr(binary, tmp_path, model.IDEAL)
    assert sine_sndr(binary, tmp_path, dict(model.IDEAL, gain_fc_db=50.0)) < ideal - 2.0


def test_seed_repeats_a_run(binary, tmp_path):
    values = dict(params.NOMINAL)
    first, _ = model.run(binary, values, tmp_path / "a", 2048, 64, seed=7, dc=3.3)
    again, _ = model.run(binary, values, tmp_path / "b", 2048, 64, seed=7, dc=3.3)
    other, _ = model.run(binary, values, tmp_path / "c", 2048, 64, seed=8, dc=3.3)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_missing_or_bad_parameter_fails(binary, tmp_path):
    values = dict(model.IDEAL)
    del values["shift_ratio"]
    with pytest.raises(model.ModelError):
        model.run(binary, values, tmp_path, 128, 32, dc=0.0)
    with pytest.raises(model.ModelError):
        model.run(binary, dict(model.IDEAL, leak_pct=float("nan")), tmp_path, 128, 32, dc=0.0)
    with pytest.raises(model.ModelError):
        model.run(binary, dict(model.IDEAL, thresholds_d=[0.5] * 9), tmp_path, 128, 32, dc=0.0)


def test_testbench_refuses_a_bad_tone(binary, tmp_path):
    with pytest.raises(model.ModelError):
        model.run(binary, model.IDEAL, tmp_path, 128, 32, amplitude=4.0, tone_bin=64)


def test_build_of_a_broken_tree_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.build(tmp_path, root=tmp_path)


def test_read_codes_rejects_bad_records(tmp_path):
    record = tmp_path / "codes.txt"
    record.write_text("1\n-2\n3\n")
    assert list(model.read_codes(record, 3)) == [1, -2, 3]
    with pytest.raises(model.ModelError):
        model.read_codes(record, 4)
    record.write_text("1\nx\n3\n")
    with pytest.raises(model.ModelError):
        model.read_codes(record, 3)
    record.write_text("1\n17\n3\n")
    with pytest.raises(model.ModelError):
        model.read_codes(record, 3)
    with pytest.raises(model.ModelError):
        model.read_codes(tmp_path / "missing.txt", 3)
