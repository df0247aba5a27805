import numpy as np
import pytest

from matcid import MeasureError
from matcid.pulses import peak_phase, pulse_widths

NS = 1e-9
PERIOD = 5 * NS
LEVEL = 0.6
BAND = 0.1


def logic(time, pulses):
    """1.2 V pulses given as (start, width), with 40 ps edges."""
    levels = np.zeros_like(time)
    for start, width in pulses:
        rise = np.clip((time - start) / 40e-12 + 0.5, 0, 1)
        fall = np.clip((time - start - width) / 40e-12 + 0.5, 0, 1)
        levels += rise - fall
    return 1.2 * levels


def traces(up_pulses, dn_pulses, period=PERIOD):
    time = np.arange(0, 200 * NS, 10e-12)
    ckp = logic(time, [(start, period / 2) for start in np.arange(0.3 * NS, 199 * NS, period)])
    ckn = logic(time, [(start, period / 2) for start in np.arange(1.3 * NS, 199 * NS, period)])
    return time, ckp, ckn, logic(time, up_pulses), logic(time, dn_pulses)


def test_widths_of_known_pulses():
    time, _, _, up, _ = traces([(10 * NS, 1 * NS), (30 * NS, 2.5 * NS), (50 * NS, 0.2 * NS)], [])
    starts, widths = pulse_widths(time, up, 20 * NS, LEVEL, BAND)

    np.testing.assert_allclose(starts, [30 * NS, 50 * NS], atol=1e-13)
    np.testing.assert_allclose(widths, [2.5 * NS, 0.2 * NS], atol=1e-13)


def test_widest_up_pulse_after_the_step():
    up = [(20 * NS, 1 * NS), (60 * NS, 3.5 * NS), (80 * NS, 1 * NS)]
    dn = [(21 * NS, 0.15 * NS), (63.35 * NS, 0.15 * NS), (100 * NS, 2 * NS)]
    peak = peak_phase(*traces(up, dn), 50 * NS, LEVEL, BAND)

    assert peak.cycles == pytest.approx(0.7, rel=1e-3)
    assert peak.output == "up"
    assert peak.start == pytest.approx(60 * NS, abs=1e-12)
    assert peak.dn_cycles == pytest.approx(0.4, rel=1e-3)
    assert peak.period == pytest.approx(PERIOD, rel=1e-6)


def test_widest_dn_pulse_after_the_step():
    up = [(21 * NS, 0.15 * NS), (63.35 * NS, 0.15 * NS), (100 * NS, 2 * NS)]
    dn = [(20 * NS, 1 * NS), (60 * NS, 3.5 * NS), (80 * NS, 1 * NS)]
    peak = peak_phase(*traces(up, dn), 50 * NS, LEVEL, BAND)

    assert peak.cycles == pytest.approx(0.7, rel=1e-3)
    assert peak.output == "dn"
    assert peak.up_cycles == pytest.approx(0.4, rel=1e-3)


def test_pulse_before_the_step_is_left_out():
    up = [(20 * NS, 4.6 * NS), (60 * NS, 1 * NS)]
    peak = peak_phase(*traces(up, [(70 * NS, 0.5 * NS)]), 50 * NS, LEVEL, BAND)

    assert peak.cycles == pytest.approx(0.2, rel=1e-3)


def test_period_comes_from_the_rings():
    # the same 2 ns pulse is 0.5 cycle of a 4 ns period
    peak = peak_phase(*traces([(60 * NS, 2 * NS)], [], period=4 * NS), 50 * NS, LEVEL, BAND)

    assert peak.cycles == pytest.approx(0.5, rel=1e-3)


def test_pulse_held_to_the_end_counts_to_the_end():
    time, ckp, ckn, up, dn = traces([(60 * NS, 1 * NS)], [])
    up = up + logic(time, [(197 * NS, 10 * NS)])
    peak = peak_phase(time, ckp, ckn, up, dn, 50 * NS, LEVEL, BAND)

    assert peak.cycles == pytest.approx((time[-1] - 197 * NS) / PERIOD, rel=1e-2)


def test_no_pulse_after_the_step_fails():
    with pytest.raises(MeasureError, match="neither"):
        peak_phase(*traces([(20 * NS, 1 * NS)], []), 50 * NS, LEVEL, BAND)


def test_step_outside_the_trace_fails():
    with pytest.raises(MeasureError):
        peak_phase(*traces([(60 * NS, 1 * NS)], []), 300 * NS, LEVEL, BAND)


def test_missing_trace_fails():
    time, ckp, ckn, up, _ = traces([(60 * NS, 1 * NS)], [])
    with pytest.raises(MeasureError):
        peak_phase(time, ckp, ckn, up, np.empty(0), 50 * NS, LEVEL, BAND)


def test_stopped_ring_fails():
    time, ckp, _, up, dn = traces([(60 * NS, 1 * NS)], [])
    with pytest.raises(MeasureError):
        peak_phase(time, ckp, np.zeros_like(time), up, dn, 50 * NS, LEVEL, BAND, 16)
