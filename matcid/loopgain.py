"""Loop gain of the modulator from the block simulations at one corner (command bench)."""

import os
import sys
from pathlib import Path

import numpy as np

from matcid import blocks, model_params, report


def figures(params):
    """Kcco at mid code, fL and fH of the SROs' duty lines, the mean DAC unit and g, from a parameter set."""
    f_low, f_high = np.mean(model_params.sro_lines(params), axis=0)
    return {
        "kcco_mhz_per_ua": model_params.kcco(params) / 1e12,
        "fl_fs": f_low / params["fs"],
        "fh_fs": f_high / params["fs"],
        "iu_ua": model_params.unit_current(params) * 1e6,
        "ghts2": model_params.loop_gain(params),
    }


def _run():
    folder = Path(os.environ["SIGNOFF_DIR"])
    path = folder / f"{os.environ['SIGNOFF_CORNER']}.params"
    blocks.write_params(folder, path)
    return figures(model_params.load(path, model_params.BLOCK_KEYS))


def main():
    return report("loopgain", _run)


if __name__ == "__main__":
    sys.exit(main())
