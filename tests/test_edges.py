import numpy as np
import pytest

from matcid import MeasureError
from matcid.edges import falling, find_edges, is_high, rising

NS = 1e-9


def triangle(time, period, rise, low=0.0, high=1.2):
    # rises for `rise`, falls for the rest of the period
    phase = np.mod(time, period)
    fall = period - rise
    up = low + (high - low) * phase / rise
    down = high - (high - low) * (phase - rise) / fall
    return np.where(phase < rise, up, down)


def test_crossings_of_a_lopsided_triangle():
    time = np.arange(0, 20 * NS, 7e-12)
    values = triangle(time, 4 * NS, 1 * NS)

    # half way up is 0.5 ns into each period, half way down 2.5 ns in
    np.testing.assert_allclose(rising(time, values, 0.6, 0.1), 0.5 * NS + 4 * NS * np.arange(5), atol=1e-15)
    np.testing.assert_allclose(falling(time, values, 0.6, 0.1), 2.5 * NS + 4 * NS * np.arange(5), atol=1e-15)


def test_crossing_follows_the_level():
    time = np.arange(0, 4 * NS, 7e-12)
    values = triangle(time, 4 * NS, 1 * NS)

    # 0.3 V is a quarter of the way up
    np.testing.assert_allclose(rising(time, values, 0.3, 0.05), [0.25 * NS], atol=1e-15)
    np.testing.assert_allclose(falling(time, values, 0.3, 0.05), [3.25 * NS], atol=1e-15)


def test_noise_inside_the_band_makes_one_edge():
    time = np.arange(0, 10 * NS, 5e-12)
    ramp = np.clip((time - 2 * NS) / (6 * NS), 0, 1) * 1.2
    noisy = ramp + 0.04 * np.sin(2 * np.pi * time / (0.1 * NS))

    assert rising(time, noisy, 0.6, 0.0).size > 1
    edges = find_edges(time, noisy, 0.6, 0.1)
    assert edges.rising.size == 1
    assert edges.falling.size == 0
    assert abs(edges.rising[0] - 5 * NS) < 0.3 * NS


def test_start_above_the_level_is_no_edge():
    time = np.linspace(0, 10 * NS, 1001)
    values = np.where(time < 5 * NS, 1.2, 0.0)

    edges = find_edges(time, values, 0.6, 0.1)
    assert edges.initial_high is True
    assert edges.rising.size == 0
    assert edges.falling.size == 1


def test_flat_signal_has_no_edges():
    time = np.linspace(0, 10 * NS, 101)
    edges = find_edges(time, np.full(time.size, 0.6), 0.6, 0.1)

    assert edges.rising.size == 0 and edges.falling.size == 0
    assert edges.initial_high is None


def test_state_before_an_instant():
    time = np.arange(0, 12 * NS, 10e-12)
    values = triangle(time, 4 * NS, 1 * NS)
    edges = find_edges(time, values, 0.6, 0.1)

    # rising at 0.5, 4.5, 8.5 ns and falling at 2.5, 6.5, 10.5 ns
    instants = np.array([0.1, 1.0, 3.0, 4.4, 5.0, 11.0]) * NS
    np.testing.assert_array_equal(is_high(edges, instants), [False, True, False, False, True, False])


@pytest.mark.parametrize("level, band", [(np.nan, 0.1), (0.6, -0.1), (0.6, np.inf)])
def test_bad_level_or_band_fails(level, band):
    time = np.linspace(0, 1 * NS, 11)
    with pytest.raises(MeasureError):
        find_edges(time, time * 1e9, level, band)


def test_garbled_signal_fails():
    time = np.linspace(0, 1 * NS, 11)
    with pytest.raises(MeasureError):
        rising(time, np.ones(10), 0.6, 0.1)
    with pytest.raises(MeasureError):
        rising(time[::-1], np.ones(11), 0.6, 0.1)
