from collections import namedtuple

import numpy as np

from matcid import MeasureError
from matcid.edges import find_edges
from matcid.frequency import frequency
from matcid.waves import check_trace

Peak = namedtuple("Peak", "cycles up_cycles dn_cycles output start period")


def pulse_widths(time, values, t0, level, band):
    """(start, width) of every pulse that rises at or after t0.

    A pulse still high at the end of the trace is taken to the end, which is a lower bound of its width."""
    time, (values,) = check_trace(time, values)
    edges = find_edges(time, values, level, band)
    starts = edges.rising[edges.rising >= t0]
    following = np.searchsorted(edges.falling, starts, side="right")
    ends = np.append(edges.falling, time[-1])[following]
    return starts, ends - starts


def peak_phase(time, ckp, ckn, up, dn, t0, level, band, min_edges=2):
    """Widest UP or DN pulse from t0 on, in periods of the CCO pair over the same span."""
    time, (ckp, ckn, up, dn) = check_trace(time, ckp, ckn, up, dn)
    if not time[0] <= t0 < time[-1]:
        raise MeasureError(f"t0 = {t0:g} s is outside the trace")

    rates = [frequency(time, clock, level, band, t0, time[-1], min_edges) for clock in (ckp, ckn)]
    period = 2 / sum(rates)

    widest = {}
    for name, output in (("up", up), ("dn", dn)):
        starts, widths = pulse_widths(time, output, t0, level, band)
        widest[name] = (widths.max(), starts[widths.argmax()]) if widths.size else (0.0, np.nan)
    if widest["up"][0] == 0 and widest["dn"][0] == 0:
        raise MeasureError("neither UP nor DN pulses after t0")

    output = max(widest, key=lambda name: widest[name][0])
    return Peak(
        widest[output][0] / period,
        widest["up"][0] / period,
        widest["dn"][0] / period,
        output,
        widest[output][1],
        period,
    )
