"""Delays of the loop's first half: ring restorer, PFD, and the lag from a DAC unit edge to the CCO phase."""

import os
import sys
from pathlib import Path

import numpy as np

from matcid import MeasureError, report
from matcid.edges import find_edges, rising
from matcid.waves import read_wrdata

TAPS = ("outp", "xcco.p2", "xcco.p3", "xcco.p4", "xcco.p5")
EDGE_WINDOW = (40e-9, 145e-9)
FIT = (5e-9, 30e-9)


def follow_delays(time, cause, effect, level_cause, level_effect, window, limit=2e-9):
    """Median time from each rising edge of cause in the window to the next rising edge of effect, if within limit."""
    starts = rising(time, cause, level_cause, 0.1 * level_cause)
    starts = starts[(starts >= window[0]) & (starts <= window[1])]
    ends = rising(time, effect, level_effect, 0.1 * level_effect)
    delays = []
    for start in starts:
        later = ends[ends > start]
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
    """Lag of the phase change after a current step at t_edge, from the straight line fitted to the phase difference.

    flipped and held are (crossing times, phases) of the same ring with and without the step."""
    grid = np.linspace(t_edge + fit[0], t_edge + fit[1], 200)
    difference = np.interp(grid, *flipped) - np.interp(grid, *held)
    slope, offset = np.polyfit(grid - t_edge, difference, 1)
    if slope == 0:
        raise MeasureError("the step did not move the ring's phase")
    return float(-offset / slope), float(slope)


def measure(folder, vddd):
    folder = Path(folder)
    flip, hold = read_wrdata(folder / "delay_flip.dat"), read_wrdata(folder / "delay_hold.dat")
    tap_level = 0.5 * float(np.mean(hold["ringp"][(hold.time > EDGE_WINDOW[0]) & (hold.time < EDGE_WINDOW[1])]))
    level = vddd / 2
    restore = follow_delays(hold.time, hold["outp"], hold["ckp"], tap_level, level, EDGE_WINDOW)
    pfd = follow_delays(hold.time, hold["ckp"], hold["up"], level, level, EDGE_WINDOW)
    t_edge = rising(flip.time, flip["sel"], level, 0.1 * level)
    if t_edge.size != 1:
        raise MeasureError(f"sel rose {t_edge.size} times, once expected")
    phases = [ring_phase(waves.time, [waves[name] for name in TAPS], tap_level) for waves in (flip, hold)]
    lag, slope = phase_lag(*phases, t_edge[0])
    return {"restore_ps": restore * 1e12, "pfd_ps": pfd * 1e12, "dac_to_cco_ps": lag * 1e12, "step_slope_mhz": slope / 1e6}


def main():
    return report("delay_post", lambda: measure(os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDDD"])))


if __name__ == "__main__":
    sys.exit(main())
