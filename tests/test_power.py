import numpy as np
import pytest

from matcid import MeasureError
from matcid.power import mean_current, mean_power_mw

NS = 1e-9


def test_drawn_current_is_positive_power():
    time = np.linspace(0, 10 * NS, 11)

    assert mean_power_mw(time, [(np.full(11, -100e-6), 1.2)], 0, 10 * NS) == pytest.approx(0.12)
    assert mean_power_mw(time, [(np.full(11, 100e-6), 1.2)], 0, 10 * NS) == pytest.approx(-0.12)


def test_supplies_add_each_at_its_own_voltage():
    time = np.linspace(0, 10 * NS, 11)
    analog = np.full(11, -300e-6)
    digital = np.full(11, -100e-6)

    assert mean_power_mw(time, [(analog, 1.2), (digital, 1.0)], 0, 10 * NS) == pytest.approx(0.46)
    assert mean_power_mw(time, [(digital, 1.0), (analog, 1.2)], 0, 10 * NS) == pytest.approx(0.46)


def test_trapezoid_average_with_interpolated_ends():
    time = np.linspace(0, 10 * NS, 11)
    current = -20e-6 * time / NS

    assert mean_current(time, current, 2.5 * NS, 7.5 * NS) == pytest.approx(-100e-6)
    assert mean_current(time, current, 2.5 * NS, 3.5 * NS) == pytest.approx(-60e-6)


def test_window_leaves_out_what_is_outside():
    time = np.linspace(0, 10 * NS, 1001)
    current = np.where((time > 4 * NS) & (time < 6 * NS), -1e-3, -100e-6)

    assert mean_power_mw(time, [(current, 1.2)], 6.5 * NS, 10 * NS) == pytest.approx(0.12)
    # samples 4.01 to 5.99 ns are high, so the pulse is 1.99 ns wide once the ramps are counted
    assert mean_power_mw(time, [(current, 1.2)], 0, 10 * NS) == pytest.approx(0.12 + 0.199 * 0.9 * 1.2)


def test_unequal_sampling_is_weighted_by_time():
    time = np.array([0, 1, 2, 10]) * NS
    current = np.array([-100e-6, -100e-6, -200e-6, -200e-6])

    # 1 ns at 100 uA, 1 ns ramp, 8 ns at 200 uA
    assert mean_current(time, current, 0, 10 * NS) == pytest.approx(-(100 + 150 + 1600) * 1e-6 / 10)


def test_bad_window_or_trace_fails():
    time = np.linspace(0, 10 * NS, 11)
    current = np.full(11, -100e-6)
    with pytest.raises(MeasureError):
        mean_power_mw(time, [(current, 1.2)], 5 * NS, 12 * NS)
    with pytest.raises(MeasureError):
        mean_power_mw(time, [(current, 1.2)], 5 * NS, 5 * NS)
    with pytest.raises(MeasureError):
        mean_power_mw(time, [(current[:-1], 1.2)], 0, 10 * NS)
    with pytest.raises(MeasureError):
        mean_power_mw(time, [(current, np.nan)], 0, 10 * NS)
    with pytest.raises(MeasureError):
        mean_power_mw(time, [], 0, 10 * NS)
