import numpy as np
import pytest

from matcid import MeasureError
from matcid.delay_post import follow_delays, phase_lag, ring_phase

NS = 1e-9


def _ring(time, frequency_of):
    """Five stage outputs of an ideal ring whose frequency follows frequency_of(time)."""
    phase = np.cumsum(frequency_of(time)) * (time[1] - time[0])
    taps = []
    for stage in range(5):
        shifted = np.mod(phase + stage * 0.4, 1.0)
        taps.append(np.where(shifted < 0.5, 0.5, 0.0))
    return taps


def test_follow_delay_of_a_shifted_copy():
    time = np.arange(0, 100 * NS, 5e-12)
    cause = np.where(np.mod(time, 5 * NS) < 2.5 * NS, 1.2, 0.0)
    effect = np.where(np.mod(time - 0.3 * NS, 5 * NS) < 2.5 * NS, 1.2, 0.0)
    assert follow_delays(time, cause, effect, 0.6, 0.6, (10 * NS, 90 * NS)) == pytest.approx(0.3 * NS, abs=1e-11)


def test_follow_delay_is_not_read_backwards():
    time = np.arange(0, 100 * NS, 5e-12)
    cause = np.where(np.mod(time - 0.3 * NS, 5 * NS) < 2.5 * NS, 1.2, 0.0)
    effect = np.where(np.mod(time, 5 * NS) < 2.5 * NS, 1.2, 0.0)
    assert follow_delays(time, cause, effect, 0.6, 0.6, (10 * NS, 90 * NS), limit=6 * NS) == pytest.approx(4.7 * NS, abs=1e-11)


def test_unfollowed_edges_fail():
    time = np.arange(0, 100 * NS, 5e-12)
    cause = np.where(np.mod(time, 5 * NS) < 2.5 * NS, 1.2, 0.0)
    with pytest.raises(MeasureError):
        follow_delays(time, cause, np.zeros_like(time), 0.6, 0.6, (10 * NS, 90 * NS))


def test_phase_counts_ten_crossings_a_cycle():
    time = np.arange(0, 100 * NS, 2e-12)
    crossings, phases = ring_phase(time, _ring(time, lambda t: np.full(t.size, 200e6)), 0.25)
    slope = np.polyfit(crossings, phases, 1)[0]
    assert slope == pytest.approx(200e6, rel=2e-3)


def test_known_lag_of_a_frequency_step():
    time = np.arange(0, 120 * NS, 2e-12)
    lag = 0.8 * NS

    def stepped(t):
        return 200e6 - 20e6 * (1 - np.exp(-np.clip(t - 50 * NS, 0, None) / lag)) * (t > 50 * NS)

    flipped = ring_phase(time, _ring(time, stepped), 0.25)
    held = ring_phase(time, _ring(time, lambda t: np.full(t.size, 200e6)), 0.25)
    found, slope = phase_lag(flipped, held, 50 * NS)
    assert found == pytest.approx(lag, abs=0.1 * NS)
    assert slope == pytest.approx(-20e6, rel=0.02)


def test_no_step_fails():
    time = np.arange(0, 120 * NS, 2e-12)
    held = ring_phase(time, _ring(time, lambda t: np.full(t.size, 200e6)), 0.25)
    with pytest.raises(MeasureError):
        phase_lag(held, held, 50 * NS)
