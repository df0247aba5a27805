"""Third harmonic of the input stage's differential output current."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from matcid import MeasureError, report
from matcid.waves import read_wrdata

TONE = 595.703125e3
PERIODS = 3
SETTLE = 0.2e-6


def harmonics(time, values, tone, start, periods, orders=(1, 2, 3)):
    """Amplitudes of the tone's harmonics over whole periods from start, by correlation on a uniform grid."""
    stop = start + periods / tone
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"the trace covers {time[0]:.3g} to {time[-1]:.3g} s, not {start:.3g} to {stop:.3g} s")
    grid = np.linspace(start, stop, 4096 * periods, endpoint=False)
    sampled = np.interp(grid, time, values)
    return {order: 2 * abs(np.mean(sampled * np.exp(-2j * math.pi * order * tone * grid))) for order in orders}


def hd3_dbc(amplitudes):
    if amplitudes[1] <= 0:
        raise MeasureError("no tone at the fundamental")
    return 20 * math.log10(max(amplitudes[3], 1e-30) / amplitudes[1])


def measure(folder):
    waves = read_wrdata(Path(folder) / "hd3.dat")
    difference = waves["ip"] - waves["in"]
    amplitudes = harmonics(waves.time, difference, TONE, SETTLE, PERIODS)
    return {"hd3_dbc": hd3_dbc(amplitudes), "fundamental_ua": amplitudes[1] * 1e6}


def main():
    return report("hd3_post", lambda: measure(os.environ["SIGNOFF_DIR"]))


if __name__ == "__main__":
    sys.exit(main())
