from collections import namedtuple

import numpy as np

from matcid import MeasureError
from matcid.edges import rising
from matcid.waves import check_trace

FULL_SCALE = 40e-6

Codes = namedtuple("Codes", "clock_edges d")


def sample_counts(time, clock, da, db, level, band, delay):
    """Clock edges and the number of high da and db bits, sampled delay after every rising clock edge."""
    da, db = list(da), list(db)
    if not da or len(da) != len(db):
        raise MeasureError(f"need as many db bits as da bits, got {len(da)} and {len(db)}")
    time, signals = check_trace(time, clock, *da, *db)
    clock, bits = signals[0], signals[1:]
    if not delay > 0:
        raise MeasureError("sampling delay must be positive")

    edges = rising(time, clock, level, band)
    edges = edges[edges + delay <= time[-1]]
    if edges.size == 0:
        raise MeasureError("no clock edge to sample on")
    instants = edges + delay

    counts = []
    for side, group in (("da", bits[: len(da)]), ("db", bits[len(da) :])):
        total = np.zeros(edges.size, dtype=int)
        for index, signal in enumerate(group):
            sampled = np.interp(instants, time, signal)
            unsettled = np.abs(sampled - level) <= band
            if np.any(unsettled):
                clock_index = int(np.argmax(unsettled))
                raise MeasureError(
                    f"{side}{index} is {sampled[clock_index]:.3f} V at the sample of clock {clock_index} "
                    f"(t = {instants[clock_index]:.4g} s), inside the band around {level:g} V"
                )
            total += sampled > level
        counts.append(total)
    return edges, counts[0], counts[1]


def sample_codes(time, clock, da, db, level, band, delay):
    """Output code d = sum(db) - sum(da), sampled delay after every rising clock edge."""
    edges, count_a, count_b = sample_counts(time, clock, da, db, level, band, delay)
    return Codes(edges, count_b - count_a)


def window(clock_edges, t_step, first, last):
    """Indices of clocks first..last, counted from the first clock edge at or after t_step."""
    if not 0 <= first <= last:
        raise MeasureError(f"bad clock window {first}..{last}")
    start = int(np.searchsorted(clock_edges, t_step, side="left"))
    if start + last >= len(clock_edges):
        raise MeasureError(
            f"clock {last} after the step is not in the trace ({len(clock_edges) - start} clocks after it)"
        )
    return np.arange(start + first, start + last + 1)


def mean_code(codes, t_step, first, last):
    return float(np.mean(codes.d[window(codes.clock_edges, t_step, first, last)]))


def ideal_code(iin, iu):
    if not iu > 0:
        raise MeasureError(f"DAC unit current must be positive, got {iu:g} A")
    return iin / (2 * iu)


def code_error_pct(mean, iin, iu, full_scale=FULL_SCALE):
    """Distance of the mean code from ideal, in % of full scale."""
    return abs(mean - ideal_code(iin, iu)) * 2 * iu / full_scale * 100


def phase_corrected_mean(d, phase_start, phase_end, codes_per_cycle):
    """Mean code less the part that went into moving the CCO phase over the record.

    The phase is CCO P less CCO N, in cycles, and each cycle of it is worth codes_per_cycle counts.
    """
    d = np.asarray(d, dtype=float)
    if d.ndim != 1 or d.size == 0:
        raise MeasureError("no codes to average")
    if not np.all(np.isfinite(d)):
        raise MeasureError("codes hold non-finite values")
    return float(np.mean(d) - (phase_end - phase_start) * codes_per_cycle / d.size)
