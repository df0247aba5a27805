"""SNDR of the real-number model with block parameters simulated at one corner (command bench)."""

import os
import sys
from pathlib import Path

from matcid import blocks, model_params, report
from matcid.model import Model, build, sndr_figures, step_figures


def _run():
    folder = Path(os.environ["SIGNOFF_DIR"])
    params_path = folder / f"{os.environ['SIGNOFF_CORNER']}.params"
    blocks.write_params(folder, params_path)
    params = model_params.load(params_path)
    model = Model(params, folder / "model", build())
    print("sndr_ring_db is an estimate: the ring phase-noise density is added to the input noise", file=sys.stderr)
    gain = model_params.loop_gain(params)
    figures = sndr_figures(model, gain)

    # slip count over 400 step instants at the corner's own g and delay
    steps = step_figures(model, gain)
    figures.update({key: value for key, value in steps.items() if key != "loop_gain"})
    return figures


def main():
    return report("model", _run)


if __name__ == "__main__":
    sys.exit(main())
