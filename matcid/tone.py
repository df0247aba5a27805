"""In-band SNDR and harmonics of a tone record of any length, by a least-squares sine fit and the residual's FFT.

The tone need not fall on a bin, so the same figures serve a 1024-clock and a 2048-clock record of one tone. As in
matcid.sndr, the DC bins and the bins next to the tone are left out of the error: over a short record they hold the
slow wander of the loop, which a long record puts below its first bins.
"""

import numpy as np

from matcid import MeasureError
from matcid.sndr import DC_BINS, SIGNAL_HALF_WIDTH

MIN_POINTS = 256
MIN_PERIODS = 2


def _check(codes, fs, freq, band):
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < MIN_POINTS:
        raise MeasureError(f"a tone record needs at least {MIN_POINTS} samples, got {codes.size}")
    if not np.all(np.isfinite(codes)):
        raise MeasureError("the tone record holds a value that is not finite")
    if not (fs > 0 and 0 < freq < band < fs / 2):
        raise MeasureError(f"the tone at {freq:g} Hz must lie inside a band of {band:g} Hz below fs/2 = {fs / 2:g} Hz")
    if freq * codes.size / fs < MIN_PERIODS:
        raise MeasureError(f"the record holds fewer than {MIN_PERIODS} periods of the tone")
    return codes


def fit(codes, fs, freq, harmonics=1):
    """DC and the amplitude and phase of each harmonic of freq, by least squares; gives (amplitudes, fitted record)."""
    n = np.arange(len(codes))
    columns = [np.ones(len(codes))]
    for order in range(1, harmonics + 1):
        angle = 2 * np.pi * order * freq / fs * n
        columns += [np.cos(angle), np.sin(angle)]
    basis = np.column_stack(columns)
    weights, *_ = np.linalg.lstsq(basis, codes, rcond=None)
    amplitudes = np.hypot(weights[1::2], weights[2::2])
    return amplitudes, basis @ weights


def kept_bins(points, fs, freq, band):
    """Bins of the band that count as error: not DC and not within the tone's own bins."""
    bins = np.arange(int(np.floor(band / fs * points)) + 1)
    tone_bin = freq / fs * points
    return bins[(bins >= DC_BINS) & (np.abs(bins - tone_bin) > SIGNAL_HALF_WIDTH)]


def band_power(residual, bins):
    """Power of a record in the given bins of its Hann-windowed FFT."""
    window = np.hanning(len(residual))
    spectrum = np.abs(np.fft.rfft(residual * window)) ** 2
    return 2 * spectrum[bins].sum() / (len(residual) * np.sum(window ** 2))


def figures(codes, fs, freq, band=2e6):
    """Signal amplitude, in-band SNDR and HD2, HD3 of one tone record of codes."""
    codes = _check(codes, fs, freq, band)
    (amplitude,), fitted = fit(codes, fs, freq)
    if not amplitude > 0:
        raise MeasureError("no tone in the record")
    bins = kept_bins(codes.size, fs, freq, band)
    if bins.size == 0:
        raise MeasureError("the band keeps no bin beside the tone and DC")
    error = band_power(codes - fitted, bins)
    if not error > 0:
        raise MeasureError("no error in the band, the record is not a modulator output")
    harmonic, _ = fit(codes, fs, freq, harmonics=3)
    return {
        "amplitude": float(amplitude),
        "error_power": float(error),
        "sndr_db": float(10 * np.log10(amplitude ** 2 / 2 / error)),
        "hd2_dbc": float(20 * np.log10(harmonic[1] / harmonic[0])),
        "hd3_dbc": float(20 * np.log10(harmonic[2] / harmonic[0])),
    }


def sndr_with_noise(amplitude, error_power, noise_power):
    """SNDR of a record whose in-band error gains an independent noise of noise_power."""
    if not (amplitude > 0 and error_power > 0 and noise_power >= 0):
        raise MeasureError("amplitude and error power must be positive and the added noise power not negative")
    return float(10 * np.log10(amplitude ** 2 / 2 / (error_power + noise_power)))


def spectrum_db(codes, full_scale):
    """Hann-windowed spectrum of a record in dB of a full-scale sine, one value a bin."""
    codes = np.asarray(codes, dtype=float)
    window = np.hanning(len(codes))
    magnitude = np.abs(np.fft.rfft((codes - codes.mean()) * window)) * 2 / window.sum()
    return 20 * np.log10(np.maximum(magnitude, 1e-12) / full_scale)
