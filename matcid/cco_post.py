"""Centre frequency, P-N mismatch and input-referred offset of the CCO pair from the cco bench's waveforms."""

import os
import sys
from pathlib import Path

from matcid import MeasureError, report
from matcid.frequency import frequency
from matcid.waves import read_params, read_wrdata, require

FS = 160e6
FULL_SCALE = 40e-6
WINDOW = (40e-9, 145e-9)
INPUT_SETTLE = 30e-9


def pair_figures(f_p, f_n, fs=FS):
    """center_fs is the pair's mean over fs; mismatch_pct is 100 (fP - fN) / mean, signed."""
    if f_p <= 0 or f_n <= 0:
        raise MeasureError(f"a ring does not run (fP {f_p:.4g} Hz, fN {f_n:.4g} Hz)")
    mean = (f_p + f_n) / 2
    return {"center_fs": mean / fs, "mismatch_pct": 100 * (f_p - f_n) / mean}


def offset_figures(zero, shifted, iin, full_scale=FULL_SCALE):
    """Offset of the pair in % FS from (fP, fN) at zero input and at Iin = iin.

    More current on inp slows CCO P, so fN - fP rises with Iin at Kpair, and fP - fN at zero input is the
    offset that an input of (fP - fN) / Kpair would cancel."""
    if not iin > 0:
        raise MeasureError(f"the input of the gain run must be positive, not {iin:g} A")
    kpair = ((shifted[1] - shifted[0]) - (zero[1] - zero[0])) / iin
    if not kpair > 0:
        raise MeasureError(f"fN - fP falls as Iin rises ({kpair / 1e12:.4g} MHz/uA), so the input polarity is wrong")
    return {"offset_pct_fs": 100 * (zero[0] - zero[1]) / kpair / full_scale, "kpair_mhz_per_ua": kpair / 1e12}


def pair_frequencies(waves, vddd, window=WINDOW):
    """(fP, fN) of the restored ring outputs ckp and ckn over window."""
    level = vddd / 2
    return tuple(frequency(waves.time, waves[name], level, 0.1 * level, *window, 10) for name in ("ckp", "ckn"))


def measure(folder, vddd):
    folder = Path(folder)
    params = read_params(folder / "cco.par")
    iin, t_input = require(params, ["iin", "t_input"], folder / "cco.par")
    if t_input < WINDOW[1]:
        raise MeasureError(f"the input steps at {t_input:.3g} s, inside the zero-input window {WINDOW}")
    waves = read_wrdata(folder / "cco.dat")

    zero = pair_frequencies(waves, vddd)
    shifted = pair_frequencies(waves, vddd, (t_input + INPUT_SETTLE, waves.time[-1]))
    figures = pair_figures(*zero)
    figures["fp_mhz"], figures["fn_mhz"] = zero[0] / 1e6, zero[1] / 1e6
    figures.update(offset_figures(zero, shifted, iin))
    figures["iin_ua"] = iin * 1e6
    return figures


def main():
    return report("cco_post", lambda: measure(os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDDD"])))


if __name__ == "__main__":
    sys.exit(main())
