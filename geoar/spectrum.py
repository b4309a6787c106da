# ==============================================================================
# spectrum.py   SNDR of a code record by windowed FFT
# ==============================================================================

import collections

import numpy as np

FS = 32e6
BAND = 500e3
FULL_SCALE = 16                    # LSB, peak
LOBE = 4                           # half main lobe of the window, bins
MIN_BAND_BINS = 32

# 4-term Blackman-Harris, -92 dB side lobes
COEFFICIENTS = (0.35875, 0.48829, 0.14128, 0.01168)

Spectrum = collections.namedtuple(
    "Spectrum", "sndr_db signal_dbfs tone_bin frequencies power_dbfs")


class SpectrumError(ValueError):
    pass


def window(samples):
    """Periodic 4-term Blackman-Harris window."""
    phase = 2 * np.pi * np.arange(samples) / samples
    return sum((-1) ** k * a * np.cos(k * phase) for k, a in enumerate(COEFFICIENTS))


def band_bins(samples, fs, band):
    return int(np.floor(band / fs * samples))


def checked(codes, samples, fs, band):
    try:
        codes = np.asarray(codes, dtype=float)
    except (TypeError, ValueError) as error:
        raise SpectrumError("capture is not numeric: %s" % error)
    if codes.ndim != 1 or codes.size != samples:
        raise SpectrumError("capture holds %d values, not %d" % (codes.size, samples))
    if band_bins(samples, fs, band) < MIN_BAND_BINS:
        raise SpectrumError("%d samples give fewer than %d bins in the band" % (samples, MIN_BAND_BINS))
    if not np.all(np.isfinite(codes)):
        raise SpectrumError("capture holds a NaN or infinite value")
    if np.any(np.abs(codes) > FULL_SCALE):
        raise SpectrumError("capture holds a code outside -16..+16")
    return codes


def sndr(codes, samples, tone_bin, fs=FS, band=BAND):
    """SNDR over the band of a record with its tone near tone_bin.

    The bins within LOBE of the tone are the signal, those within LOBE of DC
    are left out, and every other bin of the band is noise and distortion. A
    tone off its bin is still measured, because the window holds it within
    the lobe; the peak of the band must lie within one bin of tone_bin.
    """
    codes = checked(codes, samples, fs, band)
    edge = band_bins(samples, fs, band)
    if tone_bin <= 2 * LOBE or tone_bin + LOBE > edge:
        raise SpectrumError("tone bin %d too near DC or the band edge (%d)" % (tone_bin, edge))

    weights = window(samples)
    power = np.abs(np.fft.rfft(codes * weights)) ** 2
    in_band = power[:edge + 1]
    peak = LOBE + 1 + int(np.argmax(in_band[LOBE + 1:]))
    if abs(peak - tone_bin) > 1:
        raise SpectrumError("band peak at bin %d, not at the tone bin %d" % (peak, tone_bin))

    signal_bins = np.arange(tone_bin - LOBE, tone_bin + LOBE + 1)
    noise_bins = np.setdiff1d(np.arange(LOBE + 1, edge + 1), signal_bins)
    signal = in_band[signal_bins].sum()
    noise = in_band[noise_bins].sum()
    if noise <= 0 or signal <= 0:
        raise SpectrumError("no noise or no signal in the band")

    # a full-scale sine: signal power of (FS/2)^2 N sum(w^2) over its lobe,
    # peak bin of (FS/2 sum(w))^2
    full_signal = (FULL_SCALE / 2) ** 2 * samples * np.sum(weights ** 2)
    full_peak = (FULL_SCALE / 2 * np.sum(weights)) ** 2
    frequencies = np.arange(power.size) * fs / samples
    return Spectrum(
        sndr_db=float(10 * np.log10(signal / noise)),
        signal_dbfs=float(10 * np.log10(signal / full_signal)),
        tone_bin=tone_bin,
        frequencies=frequencies,
        power_dbfs=10 * np.log10(np.maximum(power, 1e-30) / full_peak))


def coherent_bin(frequency, samples, fs=FS):
    """Odd bin nearest frequency, so the tone meets every code of the record."""
    nearest = frequency / fs * samples
    return int(2 * np.floor(nearest / 2) + 1)
