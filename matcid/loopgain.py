"""Loop gain of the modulator from the block simulations at one corner (command bench)."""

import os
import sys
from pathlib import Path

import numpy as np

from matcid import blocks, model_params, report

FS = 160e6


def loop_gain(kcco, iu, f_low, f_high, ts=1 / FS):
    """g = Kcco * 2 Iu * 10 (fH - fL) * Ts^2, with Kcco in Hz/A of one ring and 10 states a period."""
    return kcco * 2 * iu * 10 * (f_high - f_low) * ts ** 2


def figures(params):
    """Kcco at mid code, fL and fH of the SROs' duty lines, the mean DAC unit and g, from a parameter set."""
    lines = [model_params.sro_line(params[f"sro_{side}_duty"], params[f"sro_{side}_freq"]) for side in "ab"]
    f_low, f_high = np.mean(lines, axis=0)
    kcco = model_params.kcco(params)
    iu = model_params.unit_current(params)
    return {
        "kcco_mhz_per_ua": kcco / 1e12,
        "fl_fs": f_low / params["fs"],
        "fh_fs": f_high / params["fs"],
        "iu_ua": iu * 1e6,
        "ghts2": loop_gain(kcco, iu, f_low, f_high, 1 / params["fs"]),
    }


def _run():
    folder = Path(os.environ["SIGNOFF_DIR"])
    path = folder / f"{os.environ['SIGNOFF_CORNER']}.params"
    blocks.write_params(folder, path)
    return figures(model_params.load(path))


def main():
    return report("loopgain", _run)


if __name__ == "__main__":
    sys.exit(main())
