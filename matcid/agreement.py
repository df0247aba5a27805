"""DC transfer of the transistor loop against the real-number model at the same corner (command bench)."""

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from matcid import MeasureError, blocks, model_params, report
from matcid.codes import FULL_SCALE, phase_corrected_mean, sample_codes, window
from matcid.edges import cycle_phase, rising
from matcid.model import Model, build
from matcid.waves import read_wrdata

INPUTS = (-0.9, -0.45, 0.0, 0.45, 0.9)
TS = 6.25e-9
LEAD = 4
CLOCKS = 64
SAMPLE_DELAY = 0.6
BAND = 0.1
BITS = 5


def tag(dc):
    return f"{'m' if dc < 0 else 'p'}{abs(dc) * 100:03.0f}"


def transistor_mean(path, vddd, delay, codes_per_cycle, lead=LEAD, clocks=CLOCKS):
    """Phase-corrected mean code of one run over clocks lead .. lead + clocks - 1, and the mean DAC unit current.

    The window of CCO phase is the window of clocks moved by the clock-to-DAC delay, since each code acts on
    the rings that much after its clock edge."""
    waves = read_wrdata(path)
    time = waves.time
    level, band = vddd / 2, BAND * vddd
    codes = sample_codes(time, waves["clk"], [waves[f"v(da{bit})"] for bit in range(BITS)],
                         [waves[f"v(db{bit})"] for bit in range(BITS)], level, band, SAMPLE_DELAY * TS)
    chosen = window(codes.clock_edges, 0.0, lead, lead + clocks - 1)
    start = codes.clock_edges[chosen[0]] + delay
    stop = codes.clock_edges[chosen[-1]] + TS + delay
    if stop > time[-1]:
        raise MeasureError(f"{path}: the phase window ends at {stop:.4g} s, after the trace")
    instants = [start, stop]
    phase = (cycle_phase(rising(time, waves["ckp"], level, band), instants)
             - cycle_phase(rising(time, waves["ckn"], level, band), instants))
    inside = (time >= start) & (time <= stop)
    iu = float(np.mean(waves["iu"][inside]))
    if not iu > 0:
        raise MeasureError(f"{path}: no DAC unit current")
    return phase_corrected_mean(codes.d[chosen], phase[0], phase[1], codes_per_cycle), iu


def worst_error_pct(transistor, model, iu, full_scale=FULL_SCALE):
    """Largest |model - transistors| of the mean codes, in % of full scale at the transistors' Iu."""
    if len(transistor) != len(model) or not transistor:
        raise MeasureError("need one model mean for every transistor mean")
    gaps = [abs(m - t) for t, m in zip(transistor, model)]
    if not all(np.isfinite(gaps)):
        raise MeasureError("a mean is not finite")
    return max(gaps) * 2 * iu / full_scale * 100


def _simulate(folder, root, dc):
    name = tag(dc)
    body = (root / "benches" / "agreement.sp").read_text().replace("$ROOT", str(root))
    body = body.replace(".param dc=0 ", f".param dc={dc} ").replace("agreement.dat", f"agreement_{name}.dat")
    deck = folder / f"agreement_{name}.sp"
    deck.write_text(f"agreement, dc {dc}\n"
                    f".include {os.environ['SIGNOFF_HEADER']}\n"
                    f".include {os.environ['SIGNOFF_NETLIST']}\n"
                    f"{body}\n.end\n")
    log = folder / f"agreement_{name}.log"
    done = subprocess.run(["ngspice", "-b", "-o", log.name, deck.name], cwd=folder, capture_output=True, text=True)
    text = log.read_text(errors="replace") if log.exists() else ""
    trouble = [line for line in text.splitlines() if "error" in line.lower() or "too small" in line.lower()]
    if done.returncode or trouble:
        raise MeasureError(f"ngspice failed at dc {dc}: {(trouble or [done.stderr.strip()[:200]])[0]}")
    return folder / f"agreement_{name}.dat"


def model_means(model, inputs=INPUTS, lead=LEAD, clocks=CLOCKS):
    """Phase-corrected mean code of the model at each dc input, over the same clocks as the transistor runs."""
    params = model.params
    per_cycle = model_params.codes_per_cycle(params)
    means = []
    for dc in inputs:
        result = model.run(f"dc_{tag(dc)}", lead + clocks + 4, dc=dc * FULL_SCALE / 2 * 1e6)
        if result["lost"].sum():
            raise MeasureError(f"the model lost PFD edges at dc {dc}")
        end = lead + clocks
        # the model's phase column is ring N less ring P at the instant each code reaches the rings
        means.append(phase_corrected_mean(result["d"][lead:end], -result["phase"][lead], -result["phase"][end],
                                          per_cycle))
    return means


def _run():
    folder = Path(os.environ["SIGNOFF_DIR"])
    root = Path.cwd()
    vddd = float(os.environ["SIGNOFF_VDDD"])
    params_path = folder / f"{os.environ['SIGNOFF_CORNER']}.params"

    # the five loop runs and the block runs side by side, one thread each
    with ThreadPoolExecutor(max_workers=len(INPUTS) + 1) as pool:
        parameters = pool.submit(blocks.write_params, folder, params_path)
        runs = [pool.submit(_simulate, folder, root, dc) for dc in INPUTS]
        paths = [run.result() for run in runs]
        parameters.result()

    params = model_params.load(params_path, model_params.BLOCK_KEYS)
    per_cycle = model_params.codes_per_cycle(params)
    measured = [transistor_mean(path, vddd, params["delay_clk_dac"], per_cycle) for path in paths]
    transistor = [mean for mean, _ in measured]
    iu = float(np.mean([current for _, current in measured]))
    # the dc means run without the sro's per-clock state error, which this bench does not simulate
    model = model_means(Model(params, folder / "model", build(), sro_error=False))

    figures = {"dc_error_pct": worst_error_pct(transistor, model, iu), "iu_ua": iu * 1e6,
               "codes_per_cycle": per_cycle}
    for dc, mean_t, mean_m in zip(INPUTS, transistor, model):
        figures[f"transistor_{tag(dc)}"] = mean_t
        figures[f"model_{tag(dc)}"] = mean_m
    return figures


def main():
    return report("agreement", _run)


if __name__ == "__main__":
    sys.exit(main())
