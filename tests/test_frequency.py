import numpy as np
import pytest

from matcid import MeasureError
from matcid.frequency import frequency

NS = 1e-9


def square(time, period, duty=0.5, delay=0.0, edge=30e-12):
    phase = np.mod(time - delay, period)
    ramp_up = np.clip(phase / edge, 0, 1)
    ramp_down = np.clip((phase - duty * period) / edge, 0, 1)
    return 1.2 * (ramp_up - ramp_down)


def test_known_frequency():
    time = np.arange(0, 100 * NS, 5e-12)
    values = square(time, 5 * NS, delay=0.3 * NS)

    assert frequency(time, values, 0.6, 0.1, 10 * NS, 90 * NS, 10) == pytest.approx(200e6, rel=1e-9)


def test_duty_does_not_move_the_answer():
    time = np.arange(0, 100 * NS, 5e-12)
    values = square(time, 5 * NS, duty=0.2, delay=0.3 * NS)

    assert frequency(time, values, 0.6, 0.1, 10 * NS, 90 * NS, 10) == pytest.approx(200e6, rel=1e-9)


def test_window_picks_its_own_part():
    # 100 MHz up to 50 ns, 250 MHz after
    time = np.arange(0, 100 * NS, 5e-12)
    values = np.where(time < 50 * NS, square(time, 10 * NS, delay=0.3 * NS), square(time, 4 * NS, delay=0.3 * NS))

    assert frequency(time, values, 0.6, 0.1, 1 * NS, 49 * NS, 3) == pytest.approx(100e6, rel=1e-9)
    assert frequency(time, values, 0.6, 0.1, 51 * NS, 99 * NS, 3) == pytest.approx(250e6, rel=1e-9)


def test_too_few_periods_fail():
    time = np.arange(0, 100 * NS, 5e-12)
    values = square(time, 20 * NS, delay=0.3 * NS)

    assert frequency(time, values, 0.6, 0.1, 0, 100 * NS, 4) == pytest.approx(50e6, rel=1e-9)
    with pytest.raises(MeasureError, match="4 whole periods in the window, 5 needed"):
        frequency(time, values, 0.6, 0.1, 0, 100 * NS, 5)


def test_stopped_oscillator_fails():
    time = np.arange(0, 100 * NS, 5e-12)
    with pytest.raises(MeasureError, match="0 whole periods"):
        frequency(time, np.full(time.size, 0.6), 0.6, 0.1, 0, 100 * NS, 1)


def test_level_outside_the_swing_fails():
    time = np.arange(0, 100 * NS, 5e-12)
    ring = 0.525 + 0.105 * np.sin(2 * np.pi * 200e6 * time)

    assert frequency(time, ring, 0.525, 0.05, 0, 100 * NS, 10) == pytest.approx(200e6, rel=1e-6)
    with pytest.raises(MeasureError):
        frequency(time, ring, 0.6, 0.06, 0, 100 * NS, 10)


def test_window_outside_the_trace_fails():
    time = np.arange(0, 100 * NS, 5e-12)
    values = square(time, 5 * NS)
    with pytest.raises(MeasureError, match="not inside the trace"):
        frequency(time, values, 0.6, 0.1, 10 * NS, 120 * NS, 10)
    with pytest.raises(MeasureError, match="bad window"):
        frequency(time, values, 0.6, 0.1, 50 * NS, 40 * NS, 10)


def test_garbled_trace_fails():
    time = np.arange(0, 100 * NS, 5e-12)
    values = square(time, 5 * NS)
    values[10] = np.inf
    with pytest.raises(MeasureError):
        frequency(time, values, 0.6, 0.1, 10 * NS, 90 * NS, 10)
