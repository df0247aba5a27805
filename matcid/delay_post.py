"""Whole-loop delay by stage: restorer, PFD, SRO switching, SRO buffer, clock to da, and DAC to CCO."""

import os
import sys
from pathlib import Path

import numpy as np

from matcid import MeasureError, report
from matcid.edges import find_edges, rising
from matcid.waves import read_wrdata

TAPS = ("outp", "xcco.p2", "xcco.p3", "xcco.p4", "xcco.p5")
EDGE_WINDOW = (40e-9, 130e-9)
FIT = (5e-9, 30e-9)
SRO_FIT = (0.0, 80e-9)
SAMPLE_WINDOW = (20e-9, 130e-9)


def follow_delays(time, cause, effect, level_cause, level_effect, window, limit=2e-9, senses=("rising", "rising"), lead=0.0):
    """Median time from each edge of cause in the window to the next edge of effect, if within limit.

    senses names the edge of cause and the edge of effect, each rising or falling. An effect may come up to lead
    before its cause, as where a restorer trips above the level at which its input is timed."""
    for sense in senses:
        if sense not in ("rising", "falling"):
            raise MeasureError(f"an edge is rising or falling, not {sense}")
    starts = getattr(find_edges(time, cause, level_cause, 0.1 * level_cause), senses[0])
    starts = starts[(starts >= window[0]) & (starts <= window[1])]
    ends = getattr(find_edges(time, effect, level_effect, 0.1 * level_effect), senses[1])
    delays = []
    for start in starts:
        later = ends[ends > start - lead]
        if later.size and later[0] - start < limit:
            delays.append(later[0] - start)
    if len(delays) < 3:
        raise MeasureError(f"only {len(delays)} edges were followed within {limit:g} s")
    return float(np.median(delays))


def ring_phase(time, taps, level):
    """Phase of a five-stage ring in cycles: each crossing of any stage output is a tenth of a cycle."""
    crossings = []
    for values in taps:
        edges = find_edges(time, values, level, 0.1 * level)
        crossings += [*edges.rising, *edges.falling]
    crossings = np.sort(np.asarray(crossings))
    if crossings.size < 20:
        raise MeasureError("the ring made fewer than two periods")
    return crossings, np.arange(crossings.size) / 10.0


def phase_lag(flipped, held, t_edge, fit=FIT):
    """Lag of the phase change after a rate step at t_edge, from the straight line fitted to the phase difference.

    flipped and held are (crossing times, phases) of the same ring with and without the step."""
    for crossings, _ in (flipped, held):
        if crossings[0] > t_edge + fit[0] or crossings[-1] < t_edge + fit[1]:
            raise MeasureError("the ring's crossings do not cover the fit window")
    grid = np.linspace(t_edge + fit[0], t_edge + fit[1], 200)
    difference = np.interp(grid, *flipped) - np.interp(grid, *held)
    slope, offset = np.polyfit(grid - t_edge, difference, 1)
    if abs(slope) * (fit[1] - fit[0]) < 0.05:
        raise MeasureError("the step did not move the ring's phase")
    return float(-offset / slope), float(slope)


def sequence_differences(flipped, held, level, t_edge, fit):
    """Phase difference in cycles between two runs of a ring at each edge of the flipped run in the fit window.

    flipped and held are lists of the stage outputs' (time, values) with and without the change at t_edge. Each
    rising or falling sequence of one output is compared with its own sequence in the held run, whose rate is
    constant, so that unequal spacing of the stages or of the two edges cancels."""
    if len(flipped) != len(held) or not flipped:
        raise MeasureError("flipped and held runs need the same stage outputs")
    times, differences = [], []
    for (time_f, values_f), (time_h, values_h) in zip(flipped, held):
        edges_f, edges_h = find_edges(time_f, values_f, level, 0.1 * level), find_edges(time_h, values_h, level, 0.1 * level)
        for sense in ("rising", "falling"):
            marks_f, marks_h = getattr(edges_f, sense), getattr(edges_h, sense)
            if np.sum(marks_f < t_edge) != np.sum(marks_h < t_edge):
                raise MeasureError("the runs part before the change")
            reference = marks_h >= t_edge - 0.5 * (fit[1] - fit[0])
            if np.sum(reference) < 2:
                raise MeasureError("the held run has fewer than two edges of a sequence about the fit window")
            line = np.polyfit(marks_h[reference], np.flatnonzero(reference), 1)
            chosen = np.flatnonzero((marks_f >= t_edge + fit[0]) & (marks_f <= t_edge + fit[1]))
            times += list(marks_f[chosen])
            differences += list(chosen - np.polyval(line, marks_f[chosen]))
    if len(times) < 10:
        raise MeasureError(f"only {len(times)} edges in the fit window")
    order = np.argsort(times)
    return np.asarray(times)[order], np.asarray(differences)[order]


def train_delays(times, differences, starts, ends, grid_start, grid_end):
    """Delays of the start and the end of each sw interval that best explain the phase difference.

    The model is a ring that changes rate by a fitted step for exactly the sw intervals [starts + d1, ends + d2],
    with d1 taken from grid_start and d2 from grid_end. Returns d1, d2 and the rate step in cycles per second."""
    starts, ends = np.asarray(starts, dtype=float), np.asarray(ends, dtype=float)
    if starts.size < 3 or starts.size != ends.size or np.any(ends <= starts):
        raise MeasureError("sw intervals must be at least three, each ending after it starts")
    best = None
    for first in grid_start:
        for second in grid_end:
            begin, finish = starts + first, ends + second
            overlap = np.clip(times[:, None] - begin[None, :], 0, (finish - begin)[None, :]).sum(axis=1)
            scale = overlap @ overlap
            if scale == 0:
                continue
            rate = (overlap @ differences) / scale
            error = np.sum((differences - rate * overlap) ** 2)
            if best is None or error < best[0]:
                best = (error, first, second, rate)
    if best is None or abs(best[3]) * (ends - starts).sum() < 0.05:
        raise MeasureError("the sw intervals did not move the ring's phase")
    if best[1] in (grid_start[0], grid_start[-1]) or best[2] in (grid_end[0], grid_end[-1]):
        raise MeasureError("a fitted delay lies on the edge of the candidate grid")
    return float(best[1]), float(best[2]), float(best[3])


def clock_to_outputs(time, clock, outputs, level, window, limit):
    """Median time from a rising clock edge to each edge of the outputs that follows it within limit.

    Also returns the median clock period."""
    clocks = rising(time, clock, level, 0.1 * level)
    if clocks.size < 3:
        raise MeasureError("fewer than three clock edges")
    delays = []
    for values in outputs:
        edges = find_edges(time, values, level, 0.1 * level)
        for edge in np.concatenate([edges.rising, edges.falling]):
            if not window[0] <= edge <= window[1]:
                continue
            before = clocks[clocks < edge]
            if before.size and edge - before[-1] < limit:
                delays.append(edge - before[-1])
    if len(delays) < 5:
        raise MeasureError(f"only {len(delays)} output edges followed a clock edge within {limit:g} s")
    return float(np.median(delays)), float(np.median(np.diff(clocks)))


def sro_delays(flip, hold, side, level, held_high):
    """Mean delay of the sw edges to the ring nodes and to the buffered phases of one SRO under an sw pulse train.

    In the held run sw stays low (or high, if held_high); in the flipped run it pulses from the first edge on."""
    edges = find_edges(flip.time, flip[f"sw{side}"], level, 0.1 * level)
    rises, falls = edges.rising, edges.falling
    if rises.size < 3 or falls.size < 3:
        raise MeasureError(f"sw{side} made fewer than three pulses")
    if held_high:
        starts, ends = falls, rises[rises > falls[0]]
    else:
        starts, ends = rises, falls[falls > rises[0]]
    count = min(starts.size, ends.size)
    starts, ends = starts[:count], ends[:count]
    t_edge = starts[0]
    coarse = np.arange(-400e-12, 1500e-12, 20e-12)
    delays = {}
    for name, taps in (("ring", [f"x{side}.n{k}" for k in range(5)]), ("phase", [f"ph{side}{k}" for k in range(5)])):
        flipped = [(flip.time, flip[tap]) for tap in taps]
        held = [(hold.time, hold[tap]) for tap in taps]
        times, differences = sequence_differences(flipped, held, level, t_edge, SRO_FIT)
        first, second, _ = train_delays(times, differences, starts, ends, coarse, coarse)
        fine = np.arange(-30e-12, 31e-12, 2e-12)
        first, second, _ = train_delays(times, differences, starts, ends, first + fine, second + fine)
        delays[name] = 0.5 * (first + second)
    return delays


def measure(folder, vdd, vddd):
    folder = Path(folder)
    flip, hold = read_wrdata(folder / "delay_flip.dat"), read_wrdata(folder / "delay_hold.dat")
    tap_level = 0.5 * float(np.mean(hold["ringp"][(hold.time > EDGE_WINDOW[0]) & (hold.time < EDGE_WINDOW[1])]))
    level = vddd / 2
    figures = {}

    # ring restorer, whose output rises with the falling tap, and pfd
    restore = follow_delays(hold.time, hold["outp"], hold["ckp"], tap_level, level, EDGE_WINDOW, senses=("falling", "rising"),
                            lead=0.5e-9)
    figures["restore_ps"] = restore * 1e12
    figures["pfd_ps"] = follow_delays(hold.time, hold["ckp"], hold["up"], level, level, EDGE_WINDOW) * 1e12

    # sro a pulses up from fL, sro b pulses down from fH
    low, high = sro_delays(flip, hold, "a", vdd / 2, False), sro_delays(flip, hold, "b", vdd / 2, True)
    figures["sro_switch_ps"] = 0.5 * (low["ring"] + high["ring"]) * 1e12
    figures["sro_buffer_ps"] = 0.5 * (low["phase"] - low["ring"] + high["phase"] - high["ring"]) * 1e12

    # samplers and xors, from the clock at the flip-flops, the instant at which the sro phase is sampled
    outputs = [hold[f"d{side}{k}"] for side in "ab" for k in range(5)]
    clk_to_da, period = clock_to_outputs(hold.time, hold["clk"], outputs, level, SAMPLE_WINDOW, 2e-9)
    figures["clk_to_da_ps"] = clk_to_da * 1e12

    # dac unit to cco phase
    t_edge = rising(flip.time, flip["sel"], level, 0.1 * level)
    if t_edge.size != 1:
        raise MeasureError(f"sel rose {t_edge.size} times, once expected")
    phases = [ring_phase(waves.time, [waves[name] for name in TAPS], tap_level) for waves in (flip, hold)]
    lag, slope = phase_lag(*phases, t_edge[0])
    figures["dac_to_cco_ps"] = lag * 1e12
    figures["step_slope_mhz"] = slope / 1e6

    # sums
    cco_to_sro = figures["restore_ps"] + figures["pfd_ps"] + figures["sro_switch_ps"] + figures["sro_buffer_ps"]
    figures["cco_to_sro_ps"] = cco_to_sro
    figures["loop_delay_ts"] = (cco_to_sro + figures["clk_to_da_ps"] + figures["dac_to_cco_ps"]) * 1e-12 / period
    return figures


def main():
    def compute():
        return measure(os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDD"]))

    return report("delay_post", compute)


if __name__ == "__main__":
    sys.exit(main())
