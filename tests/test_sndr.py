import numpy as np
import pytest

from matcid import MeasureError
from matcid.sndr import POINTS, band_bins, harmonic_dbc, sndr, tone_amplitude

FS = 160e6
n = np.arange(POINTS)


def tone(amplitude, bin_index, phase=0.3):
    return amplitude * np.sin(2 * np.pi * bin_index * n / POINTS + phase)


def test_white_noise_by_hand():
    amplitude, sigma = 0.9, 2e-3
    noise = sigma * np.random.default_rng(7).standard_normal(POINTS)

    # white noise spreads sigma^2 evenly over POINTS/2 bins; the band keeps bins 3 to 204 less the tone's 7
    kept = band_bins(FS, 2e6) + 1 - 3 - 7
    expected = 10 * np.log10(amplitude ** 2 / 2 / (sigma ** 2 * kept / (POINTS / 2)))
    assert sndr(tone(amplitude, 61) + noise, FS) == pytest.approx(expected, abs=1.0)
    assert sndr(tone(amplitude, 61) + np.sqrt(2) * noise, FS) == pytest.approx(expected - 3.01, abs=1.0)


def test_noise_outside_the_band_does_not_count():
    rng = np.random.default_rng(3)
    inside = sndr(tone(1, 61) + 1e-3 * rng.standard_normal(POINTS), FS)
    far = 0.1 * np.sin(2 * np.pi * 2000 * n / POINTS)
    assert sndr(tone(1, 61) + 1e-3 * rng.standard_normal(POINTS) + far, FS) == pytest.approx(inside, abs=1.0)


def test_third_harmonic():
    record = tone(1.0, 61) + tone(0.01, 183, 1.1) + 1e-7 * np.random.default_rng(1).standard_normal(POINTS)
    assert sndr(record, FS) == pytest.approx(40.0, abs=0.05)
    assert harmonic_dbc(record, 3) == pytest.approx(-40.0, abs=0.05)


def test_dc_is_left_out():
    record = tone(1.0, 61) + tone(0.001, 100)
    assert sndr(record + 0.5, FS) == pytest.approx(sndr(record, FS), abs=0.01)
    assert sndr(record, FS) == pytest.approx(60.0, abs=0.05)


def test_tone_amplitude():
    assert tone_amplitude(tone(0.7, 61)) == pytest.approx(0.7, rel=1e-3)


@pytest.mark.parametrize("record", [np.zeros(POINTS - 1), np.zeros((2, POINTS)), np.zeros(2 * POINTS)])
def test_wrong_length_fails(record):
    with pytest.raises(MeasureError):
        sndr(record, FS)


def test_nan_fails():
    record = tone(1.0, 61)
    record[100] = np.nan
    with pytest.raises(MeasureError):
        sndr(record, FS)


def test_silent_record_fails():
    with pytest.raises(MeasureError):
        sndr(np.zeros(POINTS), FS)


def test_tone_outside_the_band_fails():
    with pytest.raises(MeasureError):
        sndr(tone(1.0, 300), FS, tone_bin=300)
