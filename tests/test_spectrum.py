# ==============================================================================
# test_spectrum.py   Known answers and bad captures for geoar.spectrum
# ==============================================================================

import numpy as np
import pytest

from geoar import spectrum

N = 65536
BIN = 205
AMPLITUDE = 8.0                    # LSB, -6.02 dBFS


def tone(bin_, amplitude=AMPLITUDE, samples=N, phase=0.3):
    n = np.arange(samples)
    return amplitude * np.sin(2 * np.pi * bin_ * n / samples + phase)


def noisy_tone(snr_db, bin_=BIN, seed=3):
    """Tone with white noise whose share in the band gives snr_db."""
    in_band = spectrum.BAND / (spectrum.FS / 2)
    sigma = np.sqrt(AMPLITUDE ** 2 / 2 / 10 ** (snr_db / 10) / in_band)
    return tone(bin_) + np.random.default_rng(seed).normal(0, sigma, N)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("snr_db", [40.0, 60.0, 75.0])
def test_white_noise_snr(snr_db):
    result = spectrum.sndr(noisy_tone(snr_db), N, BIN)
    assert result.sndr_db == pytest.approx(snr_db, abs=0.5)
    assert result.signal_dbfs == pytest.approx(20 * np.log10(AMPLITUDE / 16), abs=0.05)


def test_harmonic_counts_as_distortion():
    # third harmonic 50 dB below the tone, no noise
    codes = tone(BIN) + tone(3 * BIN, AMPLITUDE * 10 ** (-50 / 20))
    assert spectrum.sndr(codes, N, BIN).sndr_db == pytest.approx(50.0, abs=0.1)


def test_harmonic_beyond_band_is_left_out():
    codes = noisy_tone(70.0) + tone(3093, 0.8)
    assert spectrum.sndr(codes, N, BIN).sndr_db == pytest.approx(70.0, abs=0.5)


def test_dc_is_left_out():
    codes = noisy_tone(60.0) + 3.0
    assert spectrum.sndr(codes, N, BIN).sndr_db == pytest.approx(60.0, abs=0.5)


def test_tone_off_its_bin_is_still_measured():
    # non-coherent tone 0.37 bin off: the window holds it within the lobe
    in_band = spectrum.BAND / (spectrum.FS / 2)
    sigma = np.sqrt(AMPLITUDE ** 2 / 2 / 1e6 / in_band)
    codes = tone(BIN + 0.37) + np.random.default_rng(5).normal(0, sigma, N)
    result = spectrum.sndr(codes, N, BIN)
    assert result.sndr_db == pytest.approx(60.0, abs=0.5)
    assert result.signal_dbfs == pytest.approx(20 * np.log10(AMPLITUDE / 16), abs=0.1)


def test_peak_bin_in_dbfs():
    result = spectrum.sndr(noisy_tone(80.0) + tone(BIN, 4.0, phase=0.3), N, BIN)
    assert result.power_dbfs[BIN] == pytest.approx(20 * np.log10(12.0 / 16), abs=0.01)


def test_window_shape():
    weights = spectrum.window(1024)
    assert weights[0] == pytest.approx(6e-5, abs=1e-5)
    assert weights[512] == pytest.approx(1.0)
    assert np.mean(weights) == pytest.approx(0.35875)


def test_coherent_bin_is_odd_and_nearest():
    assert spectrum.coherent_bin(100e3, N) == 205
    assert spectrum.coherent_bin(101e3, N) == 207
    assert spectrum.coherent_bin(99e3, N) == 203


# ------------------------------------------------------------------------------
# Bad captures
# ------------------------------------------------------------------------------

def test_wrong_length_fails():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr(noisy_tone(60.0)[:-1], N, BIN)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr(np.append(noisy_tone(60.0), 0.0), N, BIN)


def test_record_too_short_for_the_band_fails():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr(tone(7, samples=1024), 1024, 7)


def test_garbled_capture_fails():
    codes = noisy_tone(60.0)
    for bad in ("x", np.nan, 17, -17):
        garbled = list(codes)
        garbled[100] = bad
        with pytest.raises(spectrum.SpectrumError):
            spectrum.sndr(garbled, N, BIN)


def test_tone_away_from_its_bin_fails():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr(noisy_tone(60.0, bin_=301), N, BIN)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr(noisy_tone(60.0), N, 3)
