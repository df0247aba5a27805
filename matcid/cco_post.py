"""Centre frequency and P-N mismatch of the CCO pair from the cco bench's waveforms."""

import os
import sys
from pathlib import Path

from matcid import MeasureError, report
from matcid.frequency import frequency
from matcid.waves import read_wrdata

FS = 160e6
WINDOW = (35e-9, 100e-9)


def pair_figures(f_p, f_n, fs=FS):
    """center_fs is the pair's mean over fs; mismatch_pct is 100 (fP - fN) / mean, signed."""
    if f_p <= 0 or f_n <= 0:
        raise MeasureError(f"a ring does not run (fP {f_p:.4g} Hz, fN {f_n:.4g} Hz)")
    mean = (f_p + f_n) / 2
    return {"center_fs": mean / fs, "mismatch_pct": 100 * (f_p - f_n) / mean}


def pair_frequencies(waves, vddd, window=WINDOW):
    """(fP, fN) of the restored ring outputs ckp and ckn over window."""
    level = vddd / 2
    return tuple(frequency(waves.time, waves[name], level, 0.1 * level, *window, 10) for name in ("ckp", "ckn"))


def measure(folder, vddd):
    zero = pair_frequencies(read_wrdata(Path(folder) / "cco.dat"), vddd)
    figures = pair_figures(*zero)
    figures["fp_mhz"], figures["fn_mhz"] = zero[0] / 1e6, zero[1] / 1e6
    return figures


def main():
    return report("cco_post", lambda: measure(os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDDD"])))


if __name__ == "__main__":
    sys.exit(main())
