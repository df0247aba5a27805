import numpy as np
import pytest

from matcid import MeasureError
from matcid.slips import count_slips

NS = 1e-9
VDD = 1.2
LEVEL = VDD / 2
BAND = 0.1 * VDD
PFD_DELAY = 0.5 * NS


def logic(time, transitions, initial=0, edge=30e-12):
    times, levels = [time[0]], [initial]
    level = initial
    for instant, new in sorted(transitions):
        times += [instant - edge / 2, instant + edge / 2]
        levels += [level, new]
        level = new
    times.append(time[-1])
    levels.append(level)
    return VDD * np.interp(time, times, levels)


def clock(time, rises, high=1 * NS):
    rises = sorted(rises)
    transitions = []
    for index, rise in enumerate(rises):
        gap = rises[index + 1] - rise if index + 1 < len(rises) else np.inf
        transitions += [(rise, 1), (rise + min(high, gap / 2), 0)]
    return logic(time, transitions)


def pfd(ckp_rises, ckn_rises, clock_to_q=100e-12, reset=150e-12, release=100e-12):
    """Tri-state PFD, event by event: both outputs high starts a reset, which ignores inputs until released."""
    events = sorted([(t, "p") for t in ckp_rises] + [(t, "n") for t in ckn_rises])
    high = {"p": False, "n": False}
    moves = {"p": [], "n": []}
    reset_until = -np.inf
    for instant, side in events:
        if instant < reset_until or high[side]:
            continue
        high[side] = True
        moves[side].append((instant + clock_to_q, 1))
        if high["p"] and high["n"]:
            fall = instant + clock_to_q + reset
            for name in "pn":
                moves[name].append((fall, 0))
                high[name] = False
            reset_until = fall + release
    return moves["p"], moves["n"]


def run(ckp_rises, ckn_rises, t0, end, up_moves=None, dn_moves=None):
    time = np.arange(0, end, 5e-12)
    model_up, model_dn = pfd(ckp_rises, ckn_rises)
    up = logic(time, model_up if up_moves is None else up_moves)
    dn = logic(time, model_dn if dn_moves is None else dn_moves)
    traces = (time, clock(time, ckp_rises), clock(time, ckn_rises), up, dn)
    return count_slips(*traces, t0, LEVEL, BAND, PFD_DELAY), traces


def test_dn_asserted_at_step_then_up_pulses():
    # N leads before t0, then P takes the lead
    ckp = [2.0 * NS, 6.0 * NS, 10.0 * NS, 14.0 * NS]
    ckn = [1.0 * NS, 6.6 * NS, 10.6 * NS, 14.6 * NS]
    slips, (time, _, _, up, dn) = run(ckp, ckn, 1.5 * NS, 16 * NS)

    assert np.interp(1.5 * NS, time, dn) == VDD
    assert slips.count == 0
    assert slips.times.size == 0


def test_up_asserted_at_step_then_dn_pulses():
    ckn = [2.0 * NS, 6.0 * NS, 10.0 * NS, 14.0 * NS]
    ckp = [1.0 * NS, 6.6 * NS, 10.6 * NS, 14.6 * NS]
    slips, (time, _, _, up, dn) = run(ckp, ckn, 1.5 * NS, 16 * NS)

    assert np.interp(1.5 * NS, time, up) == VDD
    assert slips.count == 0


def test_one_slip_on_the_p_side():
    # the second P edge comes while UP is still asserted
    ckp = [2.0 * NS, 5.0 * NS, 9.0 * NS, 13.0 * NS]
    ckn = [6.0 * NS, 9.5 * NS, 13.5 * NS]
    slips, _ = run(ckp, ckn, 1.0 * NS, 15 * NS)

    assert slips.count == 1
    np.testing.assert_allclose(slips.times, [5.0 * NS], atol=1e-12)


def test_one_slip_on_the_n_side():
    ckn = [2.0 * NS, 5.0 * NS, 9.0 * NS, 13.0 * NS]
    ckp = [6.0 * NS, 9.5 * NS, 13.5 * NS]
    slips, _ = run(ckp, ckn, 1.0 * NS, 15 * NS)

    assert slips.count == 1
    np.testing.assert_allclose(slips.times, [5.0 * NS], atol=1e-12)


def test_slip_before_t0_is_not_counted():
    ckp = [2.0 * NS, 5.0 * NS, 9.0 * NS, 13.0 * NS]
    ckn = [6.0 * NS, 9.5 * NS, 13.5 * NS]

    assert run(ckp, ckn, 5.5 * NS, 15 * NS)[0].count == 0
    assert run(ckp, ckn, 0.0, 15 * NS)[0].count == 1


def test_edge_lost_in_the_reset_pulse():
    # outputs fall at 3.25 ns but the reset holds until 3.35 ns, so the P edge at 3.3 ns is lost
    ckp = [2.0 * NS, 3.3 * NS, 6.0 * NS, 10.0 * NS]
    ckn = [3.0 * NS, 5.0 * NS, 9.0 * NS]
    slips, (time, _, _, up, dn) = run(ckp, ckn, 1.0 * NS, 12 * NS)

    assert np.interp(3.3 * NS, time, up) == 0
    assert np.interp(3.3 * NS, time, dn) == 0
    assert slips.count == 1
    np.testing.assert_allclose(slips.times, [3.3 * NS], atol=1e-12)


def test_edge_taken_by_the_reset_with_a_runt_output():
    # the P edge at 2.5 ns meets DN high; UP only makes a runt, and DN is reset 0.2 ns later
    ckp = [2.5 * NS, 6.5 * NS, 10.0 * NS]
    ckn = [2.0 * NS, 6.0 * NS, 9.5 * NS]
    up = []
    dn = [(2.1 * NS, 1), (2.7 * NS, 0), (6.1 * NS, 1), (6.7 * NS, 0), (9.6 * NS, 1), (10.2 * NS, 0)]
    slips, _ = run(ckp, ckn, 1.0 * NS, 12 * NS, up_moves=up, dn_moves=dn)

    assert slips.count == 0


def test_runt_output_with_no_reset_is_a_slip():
    # as above, but DN stays high past the P edge at 6.5 ns, so that edge was not taken
    ckp = [2.5 * NS, 6.5 * NS, 10.0 * NS]
    ckn = [2.0 * NS, 6.0 * NS, 9.5 * NS]
    dn = [(2.1 * NS, 1), (2.7 * NS, 0), (6.1 * NS, 1), (7.2 * NS, 0), (9.6 * NS, 1), (10.2 * NS, 0)]
    slips, _ = run(ckp, ckn, 1.0 * NS, 12 * NS, up_moves=[], dn_moves=dn)

    np.testing.assert_allclose(slips.times, [6.5 * NS], atol=1e-12)


def test_slips_on_both_sides_are_added():
    ckp = [2.0 * NS, 5.0 * NS, 9.0 * NS, 13.0 * NS, 21.0 * NS, 25.0 * NS]
    ckn = [6.0 * NS, 9.5 * NS, 13.5 * NS, 17.0 * NS, 20.0 * NS, 25.5 * NS]
    slips, _ = run(ckp, ckn, 1.0 * NS, 27 * NS)

    assert slips.count == 2
    np.testing.assert_allclose(slips.times, [5.0 * NS, 20.0 * NS], atol=1e-12)


def test_edge_while_asserted_counts_even_if_up_rises_again_soon():
    # UP drops and rises again within the PFD delay, so only the asserted-output rule sees the slip
    ckp = [2.0 * NS, 5.0 * NS, 9.0 * NS]
    ckn = [5.1 * NS, 9.5 * NS]
    up = [(2.1 * NS, 1), (5.2 * NS, 0), (5.4 * NS, 1), (5.55 * NS, 0), (9.1 * NS, 1), (9.75 * NS, 0)]
    dn = [(5.2 * NS, 1), (5.55 * NS, 0), (9.6 * NS, 1), (9.75 * NS, 0)]
    slips, _ = run(ckp, ckn, 1.0 * NS, 11 * NS, up_moves=up, dn_moves=dn)

    np.testing.assert_allclose(slips.times, [5.0 * NS], atol=1e-12)


def test_stuck_output_makes_every_edge_a_slip():
    ckp = [2.0 * NS, 6.0 * NS, 10.0 * NS]
    ckn = [2.5 * NS, 6.5 * NS, 10.5 * NS]
    slips, _ = run(ckp, ckn, 1.0 * NS, 12 * NS, up_moves=[])

    assert slips.count == 3


def test_late_output_is_a_slip():
    # UP answers 0.6 ns after its edge, later than the PFD delay allows
    ckp = [2.0 * NS, 6.0 * NS]
    ckn = [2.5 * NS, 6.5 * NS]
    up = [(2.6 * NS, 1), (2.75 * NS, 0), (6.1 * NS, 1), (6.75 * NS, 0)]
    dn = [(2.6 * NS, 1), (2.75 * NS, 0), (6.6 * NS, 1), (6.75 * NS, 0)]
    slips, _ = run(ckp, ckn, 1.0 * NS, 8 * NS, up_moves=up, dn_moves=dn)

    np.testing.assert_allclose(slips.times, [2.0 * NS], atol=1e-12)


def test_edge_too_close_to_the_end_is_not_judged():
    ckp = [2.0 * NS, 6.0 * NS, 7.8 * NS]
    ckn = [2.5 * NS, 6.5 * NS]
    up = [(2.1 * NS, 1), (2.75 * NS, 0), (6.1 * NS, 1), (6.75 * NS, 0)]
    slips, _ = run(ckp, ckn, 1.0 * NS, 8 * NS, up_moves=up)

    assert slips.count == 0


def test_empty_trace_fails():
    empty = np.empty(0)
    with pytest.raises(MeasureError):
        count_slips(empty, empty, empty, empty, empty, 0.0, LEVEL, BAND, PFD_DELAY)


def test_garbled_trace_fails():
    time = np.arange(0, 10 * NS, 5e-12)
    good = clock(time, [2 * NS, 6 * NS])
    with pytest.raises(MeasureError):
        count_slips(time, good, good[:-1], good, good, 0.0, LEVEL, BAND, PFD_DELAY)

    garbled = good.copy()
    garbled[100] = np.nan
    with pytest.raises(MeasureError):
        count_slips(time, good, good, garbled, good, 0.0, LEVEL, BAND, PFD_DELAY)

    with pytest.raises(MeasureError):
        count_slips(time[::-1], good, good, good, good, 0.0, LEVEL, BAND, PFD_DELAY)


def test_dead_oscillator_fails():
    time = np.arange(0, 10 * NS, 5e-12)
    running = clock(time, [2 * NS, 6 * NS])
    stopped = np.zeros(time.size)

    with pytest.raises(MeasureError, match="ckn has 0 rising edges"):
        count_slips(time, running, stopped, stopped, stopped, 0.0, LEVEL, BAND, PFD_DELAY)


def test_t0_outside_the_trace_fails():
    time = np.arange(0, 10 * NS, 5e-12)
    running = clock(time, [2 * NS, 6 * NS])

    with pytest.raises(MeasureError, match="outside the trace"):
        count_slips(time, running, running, running, running, 12 * NS, LEVEL, BAND, PFD_DELAY)
