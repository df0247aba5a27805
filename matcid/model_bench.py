"""SNDR of the real-number model with block parameters simulated at one corner (command bench)."""

import os
import sys
from pathlib import Path

import numpy as np

from matcid import blocks, model_params, report, sro_error
from matcid.model import SETTLE, Model, build, sndr_figures, step_figures, tone_settings
from matcid.sndr import POINTS, sndr


def measured_params(folder, corner, binary):
    """Block parameters of a corner with the sro pair's state error on the model's own trains; gives the
    parameters, the block figures, the error figures and the measured loop gain."""
    blocks_path = folder / f"{corner}.blocks"
    params, block_figures = blocks.write_params(folder, blocks_path)
    params = model_params.load(blocks_path, model_params.BLOCK_KEYS)
    gain = model_params.loop_gain(params)

    # the model on the duty tables alone gives the pulse trains that the sro pair then runs on transistors
    plain = Model(params, folder / "model_plain", binary, sro_error=False)
    edges = plain.folder / "edges.txt"
    clocks = SETTLE + POINTS
    result = plain.run("sndr", clocks, 1.0, edges=edges, **tone_settings(params["fs"]))
    switch = (block_figures["sro_delay_rise_s"] + block_figures["sro_delay_fall_s"]) / 2
    delay, error, error_figures = sro_error.measure_pair(folder, params, switch, sro_error.read_edges(edges),
                                                         result["target"], SETTLE, float(os.environ["SIGNOFF_VDD"]),
                                                         float(os.environ["SIGNOFF_VDDD"]))

    # the model's sros switch with the delay that the trains show rather than that of a single static step
    params = params | error | {"delay_cco_sro": params["delay_cco_sro"] - switch + delay}
    params_path = folder / f"{corner}.params"
    blocks.write_param_file(params_path, params, model_params.KEYS,
                            title="block simulations of model/blocks and the sro pair on the model's trains at "
                                  "corner {corner}, written by matcid.model_bench")
    return model_params.load(params_path), block_figures, error_figures, gain


def _run():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    binary = build()
    params, block_figures, error_figures, gain = measured_params(folder, corner, binary)
    clocks = SETTLE + POINTS

    model = Model(params, folder / "model", binary)
    print("sndr_ring_db is an estimate: the ring phase-noise density is added to the input noise", file=sys.stderr)
    figures = sndr_figures(model, gain)
    without = model.run("sndr_without_sro_error", clocks, 1.0, sro_error=False, **tone_settings(params["fs"]))
    figures["sndr_without_sro_error_db"] = sndr(without["d"][SETTLE:], params["fs"])
    figures.update(error_figures)
    figures["sro_nonlinearity_pct"] = sro_error.worst(block_figures, "sro_{side}_nonlinearity_pct")
    for side in "ab":
        low, high, excess = model_params.sro_excess(params[f"sro_{side}_duty"], params[f"sro_{side}_freq"])
        figures[f"sro_{side}_model_nonlinearity_pct"] = 100 * float(np.max(np.abs(excess))) / (high - low)
    figures["sro_model_nonlinearity_pct"] = sro_error.worst(figures, "sro_{side}_model_nonlinearity_pct")

    # slip count over 400 step instants at the corner's own g and delay
    steps = step_figures(model, gain)
    figures.update({key: value for key, value in steps.items() if key != "loop_gain"})
    return figures


def main():
    return report("model", _run)


if __name__ == "__main__":
    sys.exit(main())
