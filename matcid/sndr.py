import numpy as np

from matcid import MeasureError

POINTS = 16384
TONE_BIN = 61
SIGNAL_HALF_WIDTH = 3
DC_BINS = 3


def spectrum(codes, points=POINTS):
    """Power in each bin of the Hann-windowed FFT of one record of codes."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size != points:
        raise MeasureError(f"the FFT needs {points} samples, got {codes.size}")
    if not np.all(np.isfinite(codes)):
        raise MeasureError("the code record holds a value that is not finite")
    return np.abs(np.fft.rfft(codes * np.hanning(points))) ** 2


def band_bins(fs, band, points=POINTS):
    last = int(np.floor(band / fs * points))
    if not DC_BINS < last < points // 2:
        raise MeasureError(f"a band of {band:g} Hz at fs = {fs:g} Hz holds no bins")
    return last


def sndr(codes, fs, band=2e6, tone_bin=TONE_BIN, points=POINTS):
    """SNDR in dB: tone bins against every other bin of the band, DC bins left out."""
    power = spectrum(codes, points)
    last = band_bins(fs, band, points)
    if not DC_BINS + SIGNAL_HALF_WIDTH <= tone_bin <= last - SIGNAL_HALF_WIDTH:
        raise MeasureError(f"tone bin {tone_bin} is not inside the band (bins {DC_BINS} to {last})")

    signal_bins = slice(tone_bin - SIGNAL_HALF_WIDTH, tone_bin + SIGNAL_HALF_WIDTH + 1)
    signal = power[signal_bins].sum()
    band_power = power[DC_BINS : last + 1].sum()
    noise = band_power - signal
    if not signal > 0:
        raise MeasureError("no tone in the record")
    if not noise > 0:
        raise MeasureError("no noise in the band, the record is not a modulator output")
    return 10 * np.log10(signal / noise)


def tone_amplitude(codes, tone_bin=TONE_BIN, points=POINTS):
    """Peak amplitude of the tone in codes, from the power of its bins."""
    power = spectrum(codes, points)
    window = np.hanning(points)
    signal = power[tone_bin - SIGNAL_HALF_WIDTH : tone_bin + SIGNAL_HALF_WIDTH + 1].sum()
    return float(np.sqrt(signal * 4 / (points * np.sum(window ** 2))))


def harmonic_dbc(codes, harmonic, tone_bin=TONE_BIN, points=POINTS):
    power = spectrum(codes, points)
    around = lambda center: power[center - 1 : center + 2].sum()
    center = harmonic * tone_bin
    if center + 1 >= power.size:
        raise MeasureError(f"harmonic {harmonic} of bin {tone_bin} is beyond the record's band")
    return 10 * np.log10(around(center) / around(tone_bin))
