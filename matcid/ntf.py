"""Linear model of the loop: d = (1 - 1/z) (psi + e), psi'' = (g / Ts^2) (x - d delayed), e the SRO quantisation error."""

import numpy as np

from matcid import MeasureError

# each SRO's sampled state is truncated to a whole state, so the error of the difference B - A is the
# difference of two uniform errors of one state
QUANTISATION_VARIANCE = 2 / 12


def _check(gain, delay):
    if not gain > 0:
        raise MeasureError(f"loop gain must be positive, got {gain}")
    if not delay >= 0:
        raise MeasureError(f"loop delay must be zero or positive, got {delay}")


def loop_filter(z, gain, delay):
    """Sampled response of the double integration to one DAC code held one clock, starting delay clocks late."""
    _check(gain, delay)
    whole = int(np.floor(delay))
    alpha = delay - whole
    inverse = 1 / np.asarray(z, dtype=complex)
    ramp = inverse / (1 - inverse) ** 2
    step = inverse / (1 - inverse)
    first = (1 - alpha) ** 2 / 2
    tail = ramp - (0.5 + alpha) * step - (0.5 - alpha) * inverse
    return gain * inverse ** whole * (first * inverse + tail)


def ntf(frequency, fs, gain, delay):
    """Noise transfer function from the SRO quantisation error to d, complex, at frequencies above zero."""
    frequency = np.asarray(frequency, dtype=float)
    if np.any(frequency <= 0) or np.any(frequency >= fs / 2):
        raise MeasureError("NTF frequencies must lie between 0 and fs/2")
    z = np.exp(2j * np.pi * frequency / fs)
    difference = 1 - 1 / z
    return difference / (1 + difference * loop_filter(z, gain, delay))


def ntf_zero_delay(frequency, fs, gain):
    """Closed form without delay: (1 - 1/z)^2 / (1 + (g/2 - 1)/z + (g/2)/z^2)."""
    inverse = np.exp(-2j * np.pi * np.asarray(frequency, dtype=float) / fs)
    return (1 - inverse) ** 2 / (1 + (gain / 2 - 1) * inverse + gain / 2 * inverse ** 2)


def inband_noise(fs, gain, delay, band=2e6, points=4096):
    """Quantisation noise power of d in the band, codes squared."""
    if not 0 < band < fs / 2:
        raise MeasureError(f"band {band:g} Hz is outside 0 to fs/2")
    frequency = (np.arange(points) + 0.5) * band / points
    density = QUANTISATION_VARIANCE / (fs / 2)
    return float(np.sum(np.abs(ntf(frequency, fs, gain, delay)) ** 2) * density * band / points)


def sqnr_db(amplitude, fs, gain, delay, band=2e6):
    """Signal to quantisation noise of a tone of the given peak amplitude in codes."""
    return 10 * np.log10(amplitude ** 2 / 2 / inband_noise(fs, gain, delay, band))


def stable(gain, delay, terms=4096):
    """True when the loop's impulse response from e to d dies away."""
    with np.errstate(over="ignore", invalid="ignore"):
        response = impulse_response(gain, delay, terms)
    return bool(np.all(np.isfinite(response)) and np.max(np.abs(response[-64:])) < 1e-6)


def impulse_response(gain, delay, terms=512):
    """Response of d to one unit of e, by running the loop's difference equation."""
    _check(gain, delay)
    whole = int(np.floor(delay))
    alpha = delay - whole
    taps = np.zeros(terms)
    n = np.arange(2, terms)
    if whole + 1 < terms:
        taps[whole + 1] = gain * (1 - alpha) ** 2 / 2
    taps[n[n + whole < terms] + whole] = gain * (n[n + whole < terms] - 0.5 - alpha)
    error = np.zeros(terms)
    error[0] = 1.0
    code = np.zeros(terms)
    psi = np.zeros(terms)
    for k in range(terms):
        psi[k] = -np.dot(taps[1 : k + 1], code[k - 1 :: -1]) if k else 0.0
        previous = psi[k - 1] + error[k - 1] if k else 0.0
        code[k] = psi[k] + error[k] - previous
    return code
