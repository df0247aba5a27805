import numpy as np
import pytest

from matcid import MeasureError
from matcid.sndr import sndr
from matcid.tone import band_power, figures, kept_bins, sndr_with_noise, spectrum_db

FS = 160e6
TONE = 546.875e3


def record(points, amplitude=2.0, freq=TONE, phase=0.4, harmonics=(), sigma=0.0, seed=5):
    n = np.arange(points)
    values = 0.3 + amplitude * np.sin(2 * np.pi * freq / FS * n + phase)
    for order, size in harmonics:
        values += size * amplitude * np.sin(2 * np.pi * order * freq / FS * n + 0.7 * order)
    return values + sigma * np.random.default_rng(seed).standard_normal(points)


def test_white_noise_by_hand():
    points, sigma = 16384, 0.01
    # bins 3 to 204 less the tone's seven around bin 56
    kept = int(2e6 / FS * points) + 1 - 3 - 7
    assert kept_bins(points, FS, TONE, 2e6).size == kept
    expected = 10 * np.log10(2.0 ** 2 / 2 / (sigma ** 2 * 2 * kept / points))
    assert figures(record(points, sigma=sigma), FS, TONE)["sndr_db"] == pytest.approx(expected, abs=0.5)
    assert figures(record(points, amplitude=4.0, sigma=sigma), FS, TONE)["sndr_db"] == pytest.approx(expected + 6.02,
                                                                                                    abs=0.5)


def test_tone_off_a_bin_in_a_short_record():
    # 546.875 kHz is bin 3.5 of 1024 clocks
    found = figures(record(1024, harmonics=((3, 10 ** (-60 / 20)),)), FS, TONE)
    assert found["amplitude"] == pytest.approx(2.0, rel=1e-4)
    assert found["hd3_dbc"] == pytest.approx(-60.0, abs=0.01)
    assert found["sndr_db"] == pytest.approx(60.0, abs=0.3)


def test_harmonics_in_both_orders():
    first = figures(record(2048, harmonics=((2, 10 ** (-50 / 20)), (3, 10 ** (-40 / 20)))), FS, TONE)
    second = figures(record(2048, harmonics=((2, 10 ** (-40 / 20)), (3, 10 ** (-50 / 20)))), FS, TONE)
    assert (first["hd2_dbc"], first["hd3_dbc"]) == pytest.approx((-50.0, -40.0), abs=0.01)
    assert (second["hd2_dbc"], second["hd3_dbc"]) == pytest.approx((-40.0, -50.0), abs=0.01)


def test_error_outside_the_band_does_not_count():
    inside = figures(record(4096, sigma=0.01), FS, TONE)["sndr_db"]
    far = record(4096, sigma=0.01) + 0.5 * np.sin(2 * np.pi * 20e6 / FS * np.arange(4096))
    assert figures(far, FS, TONE)["sndr_db"] == pytest.approx(inside, abs=0.3)


def test_band_power_of_a_known_tone():
    # a sine of amplitude a inside the band carries a^2 / 2
    n = np.arange(4096)
    bins = kept_bins(4096, FS, TONE, 2e6)
    assert band_power(0.1 * np.sin(2 * np.pi * 1e6 / FS * n), bins) == pytest.approx(0.005, rel=0.01)
    assert band_power(0.1 * np.sin(2 * np.pi * 30e6 / FS * n), bins) < 1e-9


def test_dc_and_tone_bins_are_left_out():
    assert list(kept_bins(2048, FS, TONE, 2e6)) == [3] + list(range(11, 26))
    # bin 3.5 of 1024 clocks keeps bins 7 to 12
    assert list(kept_bins(1024, FS, TONE, 2e6)) == list(range(7, 13))


def test_same_figure_as_the_row_measure_on_a_coherent_record():
    record_ = record(2048, phase=0.0, sigma=0.003) - 0.3
    assert figures(record_, FS, TONE)["sndr_db"] == pytest.approx(sndr(record_, FS, tone_bin=7, points=2048), abs=0.3)


def test_added_noise():
    assert sndr_with_noise(2.0, 2e-6, 0.0) == pytest.approx(60.0, abs=1e-9)
    assert sndr_with_noise(2.0, 1e-6, 1e-6) == pytest.approx(60.0, abs=1e-9)
    with pytest.raises(MeasureError):
        sndr_with_noise(2.0, 1e-6, -1e-6)


def test_spectrum_of_a_full_scale_sine():
    n = np.arange(2048)
    spectrum = spectrum_db(5 * np.sin(2 * np.pi * 7 / 2048 * n), 5)
    assert spectrum[7] == pytest.approx(0.0, abs=0.01)
    assert spectrum.argmax() == 7


@pytest.mark.parametrize("codes, freq", [
    (np.full(2048, np.nan), TONE),
    (record(100), TONE),
    (record(2048), 3e6),
    (record(2048), 40e3),
    (np.zeros(2048), TONE),
    (record(2048)[:, None], TONE),
])
def test_unusable_records_fail(codes, freq):
    with pytest.raises(MeasureError):
        figures(codes, FS, freq)
