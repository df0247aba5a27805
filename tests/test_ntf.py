import numpy as np
import pytest

from matcid import MeasureError
from matcid.ntf import impulse_response, inband_noise, ntf, ntf_zero_delay, sqnr_db, stable

FS = 160e6
FREQ = np.linspace(50e3, 79e6, 400)


@pytest.mark.parametrize("gain", [0.45, 0.7, 1.1])
def test_zero_delay_against_closed_form(gain):
    assert np.allclose(ntf(FREQ, FS, gain, 0.0), ntf_zero_delay(FREQ, FS, gain), atol=1e-12)


def test_low_frequency_slope():
    # second order: (2 pi f / fs)^2 / g well inside the band
    f = 20e3
    assert abs(ntf(f, FS, 0.7, 0.3)) == pytest.approx((2 * np.pi * f / FS) ** 2 / 0.7, rel=0.01)
    assert abs(ntf(2 * f, FS, 0.7, 0.3)) / abs(ntf(f, FS, 0.7, 0.3)) == pytest.approx(4, rel=0.01)


@pytest.mark.parametrize("delay", [0.0, 0.3, 0.8])
def test_against_the_difference_equation(delay):
    response = impulse_response(0.7, delay, 1024)
    bins = np.arange(1, 512)
    assert np.allclose(np.fft.rfft(response)[1:512], ntf(bins / 1024 * FS, FS, 0.7, delay), atol=1e-6)


def test_delay_raises_the_peak_and_the_band_noise():
    peaks = [np.max(np.abs(ntf(FREQ, FS, 0.7, delay))) for delay in (0.0, 0.3, 0.6)]
    assert peaks[0] < peaks[1] < peaks[2]
    assert inband_noise(FS, 0.7, 0.0) < inband_noise(FS, 0.7, 0.3) < inband_noise(FS, 0.7, 0.6)


def test_gain_lowers_the_band_noise():
    assert inband_noise(FS, 1.1, 0.3) < inband_noise(FS, 0.45, 0.3)
    # band noise goes as 1/g^2, so halving g costs 6 dB
    assert sqnr_db(1.0, FS, 0.7, 0.3) - sqnr_db(1.0, FS, 0.35, 0.3) == pytest.approx(6.0, abs=0.3)


def test_stability():
    assert stable(0.7, 0.3)
    assert not stable(3.0, 0.3)


@pytest.mark.parametrize("gain, delay", [(0.0, 0.3), (0.7, -0.1), (-1.0, 0.0)])
def test_bad_loop_fails(gain, delay):
    with pytest.raises(MeasureError):
        ntf(FREQ, FS, gain, delay)


def test_frequency_outside_fails():
    with pytest.raises(MeasureError):
        ntf([0.0, 1e6], FS, 0.7, 0.3)
