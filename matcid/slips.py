from collections import namedtuple

import numpy as np

from matcid import MeasureError
from matcid.edges import find_edges, is_high
from matcid.waves import check_trace

Slips = namedtuple("Slips", "count times")


def count_slips(time, ckp, ckn, up, dn, t0, level, band, pfd_delay, min_edges=2):
    """Cycle slips of the tri-state PFD from t0 on.

    An input edge is lost when it arrives while its own output is already asserted, or when within
    pfd_delay neither its own output rises nor the other output is reset. An edge that lands in the
    reset pulse leaves neither output high at that instant and moves neither. An edge that meets the
    other output asserted is taken by the reset it starts, even where its own output only makes a runt
    below the band. An edge lost both ways counts once.
    """
    time, (ckp, ckn, up, dn) = check_trace(time, ckp, ckn, up, dn)
    if not time[0] <= t0 < time[-1]:
        raise MeasureError(f"t0 = {t0:g} s is outside the trace")
    if not pfd_delay > 0:
        raise MeasureError("pfd_delay must be positive")

    lost = []
    outputs = {"up": find_edges(time, up, level, band), "dn": find_edges(time, dn, level, band)}
    for name, clock, own, other in (("ckp", ckp, "up", "dn"), ("ckn", ckn, "dn", "up")):
        clock_edges = find_edges(time, clock, level, band).rising
        clock_edges = clock_edges[clock_edges >= t0]
        if clock_edges.size < min_edges:
            raise MeasureError(f"{name} has {clock_edges.size} rising edges after t0, {min_edges} needed")
        lost.append(_lost_edges(clock_edges, outputs[own], outputs[other], pfd_delay, time[-1]))

    times = np.sort(np.concatenate(lost))
    return Slips(int(times.size), times)


def _next(moments, after):
    return np.append(moments, np.inf)[np.searchsorted(moments, after, side="right")]


def _lost_edges(clock_edges, own, other, pfd_delay, end):
    already_high = is_high(own, clock_edges)

    # the answer to an edge closer than pfd_delay to the end of the trace is not seen
    judged = clock_edges + pfd_delay <= end
    answer = np.minimum(_next(own.rising, clock_edges), _next(other.falling, clock_edges))
    unanswered = judged & (answer > clock_edges + pfd_delay)

    return clock_edges[already_high | unanswered]
