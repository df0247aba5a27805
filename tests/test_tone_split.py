import numpy as np
import pytest

from matcid import MeasureError
from matcid.edges import Edges
from matcid.tone_split import cco_error, high_time, pulling, shaped, sro_error

TS = 6.25e-9


def pulses(starts, widths, initial_high=False):
    starts = np.asarray(starts, dtype=float)
    return Edges(starts, starts + np.asarray(widths, dtype=float), initial_high)


def test_high_time_of_known_pulses():
    edges = pulses([1e-9, 7e-9], [2e-9, 4e-9])
    found = high_time(edges, np.array([0.0, 2e-9, 6.25e-9]), np.array([6.25e-9, 12.5e-9, 12.5e-9]))
    assert found == pytest.approx([2e-9, 1e-9 + 4e-9, 4e-9])


def test_high_time_of_a_signal_that_starts_high():
    edges = Edges(np.array([5e-9]), np.array([1e-9, 6e-9]), True)
    assert high_time(edges, np.array([0.0]), np.array([10e-9])) == pytest.approx([1e-9 + 1e-9])


def test_edges_that_do_not_alternate_fail():
    with pytest.raises(MeasureError):
        high_time(Edges(np.array([1e-9, 2e-9, 3e-9]), np.array([1.5e-9]), False), np.array([0.0]), np.array([4e-9]))


def ideal_sro(count, low, span, delay, error, seed=3):
    """States per clock of a two-rate ring fed by random pulses, its phase read exactly at each clock."""
    rng = np.random.default_rng(seed)
    clock_edges = np.arange(count + 1) * TS + 0.1e-9
    starts = clock_edges[:-1] + rng.uniform(0, TS - 4e-9, count) + 1e-9 * (np.arange(count) % 3)
    edges = pulses(starts, rng.uniform(0.1e-9, 4e-9, count))
    high = high_time(edges, clock_edges[:-1] - delay, clock_edges[1:] - delay)
    return clock_edges, edges, low + span * high + error


def test_sro_fit_finds_rates_and_delay():
    error = 0.02 * np.random.default_rng(8).standard_normal(400)
    clock_edges, edges, advance = ideal_sro(400, 1.25, 4e8 * 10, 0.3e-9, error)
    delay, low, span, residual = sro_error(advance, edges, clock_edges)
    assert delay == pytest.approx(0.3e-9, abs=1e-12)
    assert low == pytest.approx(1.25, abs=0.01)
    assert span == pytest.approx(4e9, rel=0.01)
    assert np.std(residual) == pytest.approx(np.std(error), rel=0.05)


def test_sro_fit_with_another_delay():
    clock_edges, edges, advance = ideal_sro(400, 1.0, 2e9, 0.7e-9, np.zeros(400))
    assert sro_error(advance, edges, clock_edges)[0] == pytest.approx(0.7e-9, abs=1e-12)


def test_shaping_of_an_error_after_the_first_integrator():
    # a constant error is cancelled; a single kick leaves 1, then -g, -g(1 - g), ...
    assert shaped(np.ones(50), 0.7)[-1] == pytest.approx(0.0, abs=1e-6)
    kick = shaped(np.r_[1.0, np.zeros(5)], 0.7)
    assert kick == pytest.approx([1.0, -0.7, -0.21, -0.063, -0.0189, -0.00567])
    with pytest.raises(MeasureError):
        shaped(np.ones(4), 2.5)


def test_cco_fit_refers_the_error_to_codes():
    rng = np.random.default_rng(4)
    count = 300
    current = 14e-6 * np.sin(2 * np.pi * np.arange(count) / 97)
    codes = rng.integers(-5, 6, count)
    error = 1e-3 * rng.standard_normal(count)
    # 0.4 cycle per code, split 3:1 between the two clocks after it, and the input at 0.4 cycle per 16 uA
    advance = 0.01 + 0.4 / 16e-6 * current - 0.3 * np.r_[0, codes[:-1]] - 0.1 * np.r_[0, 0, codes[:-2]] + error
    difference = np.r_[0.0, np.cumsum(advance)]
    coefficients, referred = cco_error(difference, current, np.r_[0, codes[:-1]])
    assert coefficients[2:] == pytest.approx([-0.3, -0.1], abs=1e-3)
    # one cycle is worth 1 / 0.4 codes, so the error reads 2.5 times larger in codes, with the sign of the input
    assert np.std(referred[2:]) == pytest.approx(2.5 * np.std(error[2:]), rel=0.05)
    assert np.corrcoef(referred[2:], error[2:])[0, 1] > 0.99


def test_short_inputs_fail():
    with pytest.raises(MeasureError):
        cco_error(np.zeros(5), np.zeros(4), np.zeros(4))
    with pytest.raises(MeasureError):
        sro_error(np.zeros(3), pulses([1e-9], [1e-9]), np.arange(4) * TS)


def test_pulling_is_found_in_the_error():
    rng = np.random.default_rng(6)
    difference = np.cumsum(rng.uniform(-0.3, 0.3, 500))
    angle = np.pi * (difference[:-1] + difference[1:])
    error = 0.01 * rng.standard_normal(499)
    amplitude, left = pulling(difference, error + 0.05 * np.sin(angle + 0.4))
    assert amplitude == pytest.approx(0.05, abs=0.003)
    assert np.std(left) == pytest.approx(np.std(error), rel=0.05)
    assert pulling(difference, error)[0] < 0.003
