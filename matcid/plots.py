"""Datasheet plots of the modulator: model spectrum, NTF at the corners, transistor step, CCO and SRO tables."""

import argparse
import sys
import tempfile
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from matcid import MeasureError, model, model_params  # noqa: E402
from matcid.codes import sample_codes  # noqa: E402
from matcid.ntf import QUANTISATION_VARIANCE, ntf  # noqa: E402
from matcid.sndr import POINTS, sndr  # noqa: E402
from matcid.waves import read_params, read_wrdata, require  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TYPICAL = ROOT / "tests" / "cases" / "model" / "typical.params"
BAND = 2e6
FULL_SCALE = 20e-6
SIZE = (8, 5)
DPI = 100
MEAN_CLOCKS = 8
SAMPLE_DELAY = 0.6
THRESHOLD_BAND = 0.1
BITS = 5
SRO_LIMITS = (0.06, 0.47)
NTF_POINTS = 2000


def loop_delay(params):
    return (params["delay_cco_sro"] + params["delay_clk_dac"]) * params["fs"]


def full_scale_codes(params):
    """Peak code amplitude of a full-scale sine."""
    return FULL_SCALE / (2 * model_params.unit_current(params))


def spectrum_data(codes, params, gain=None):
    """Hann-windowed spectrum of one record in dBFS, and the linear NTF's quantisation noise in the same bins."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size != POINTS:
        raise MeasureError(f"the spectrum needs {POINTS} codes, got {codes.size}")
    if not np.all(np.isfinite(codes)):
        raise MeasureError("the code record holds a value that is not finite")
    fs = params["fs"]
    gain = model_params.loop_gain(params) if gain is None else gain
    window = np.hanning(POINTS)
    reference = full_scale_codes(params)

    # a bin-centred sine of amplitude A peaks at A sum(w) / 2, so that bin reads its own amplitude in dBFS
    magnitude = np.abs(np.fft.rfft(codes * window)) * 2 / window.sum()
    bins = np.arange(1, POINTS // 2)
    frequency = bins * fs / POINTS
    with np.errstate(divide="ignore"):
        level = 20 * np.log10(magnitude[bins] / reference)
    noise = np.abs(ntf(frequency, fs, gain, loop_delay(params))) ** 2 * QUANTISATION_VARIANCE * np.sum(window ** 2)
    noise_level = 10 * np.log10(noise * (2 / window.sum()) ** 2 / reference ** 2)
    return frequency, level, noise_level


def model_codes(params, folder):
    """Codes of one -3 dBFS model run at the file's own loop gain, after settling."""
    runner = model.Model(params, folder, model.build())
    result = runner.run("sndr", model.SETTLE + POINTS, 1.0, "tails", **model.tone_settings(params["fs"]))
    return result["d"][model.SETTLE:]


def step_data(path):
    """Code per clock of a loop bench waveform, with the step instant and ideal code from loop.par beside it."""
    path = Path(path)
    par = path.parent / "loop.par"
    values = read_params(par)
    step, iu, vddd, t_step, ts = require(values, ["step", "iu", "vddd", "t_step", "ts"], par)
    if not ts > 0 or not iu > 0 or not vddd > 0:
        raise MeasureError(f"{par}: ts, iu and vddd must be positive")
    waves = read_wrdata(path)
    codes = sample_codes(waves.time, waves["v(clk)"], [waves[f"v(da{bit})"] for bit in range(BITS)],
                         [waves[f"v(db{bit})"] for bit in range(BITS)], vddd / 2, THRESHOLD_BAND * vddd,
                         SAMPLE_DELAY * ts)
    if not codes.clock_edges[0] <= t_step <= codes.clock_edges[-1]:
        raise MeasureError(f"{path}: the step at {t_step:g} s is outside the sampled clocks")
    if codes.d.size < MEAN_CLOCKS:
        raise MeasureError(f"{path}: {codes.d.size} clocks, fewer than the {MEAN_CLOCKS} of the running mean")
    mean = np.convolve(codes.d, np.ones(MEAN_CLOCKS) / MEAN_CLOCKS, mode="valid")
    return {"time": codes.clock_edges, "d": codes.d, "mean_time": codes.clock_edges[MEAN_CLOCKS - 1:],
            "mean": mean, "t_step": t_step, "ideal": step * FULL_SCALE / (2 * iu)}


def load_corners(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasureError(f"no corner folder {folder}")
    files = sorted(folder.glob("*.params"))
    if not files:
        raise MeasureError(f"{folder} holds no CORNER.params file")
    return {path.stem: model_params.load(path) for path in files}


def new_axes():
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.grid(True, which="major", alpha=0.3)
    return figure, axes


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def draw_spectrum(path, codes, params):
    frequency, level, noise_level = spectrum_data(codes, params)
    figure, axes = new_axes()
    axes.axvspan(frequency[0], BAND, color="tab:green", alpha=0.08, label="2 MHz band")
    axes.semilogx(frequency, level, color="tab:blue", linewidth=0.6,
                  label=f"model, SNDR {sndr(codes, params['fs']):.1f} dB")
    axes.semilogx(frequency, noise_level, color="tab:red", linewidth=1.2, label="linear NTF, quantisation noise")
    axes.set_xlim(frequency[0], params["fs"] / 2)
    axes.set_ylim(max(-160.0, np.floor(np.min(level[np.isfinite(level)]) / 10) * 10), 10)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Level (dBFS, Hann, 16384 points)")
    axes.legend(loc="upper left")
    save(figure, path)


def draw_ntf(path, corners):
    figure, axes = new_axes()
    fs = next(iter(corners.values()))["fs"]
    frequency = np.logspace(np.log10(fs / POINTS), np.log10(fs / 2), NTF_POINTS)[:-1]
    axes.axvspan(frequency[0], BAND, color="tab:green", alpha=0.08, label="2 MHz band")
    for name, params in corners.items():
        if params["fs"] != fs:
            raise MeasureError(f"corner {name} has fs {params['fs']:g} Hz, the others {fs:g} Hz")
        gain, delay = model_params.loop_gain(params), loop_delay(params)
        response = 20 * np.log10(np.abs(ntf(frequency, fs, gain, delay)))
        axes.semilogx(frequency, response, label=f"{name}: g {gain:.3f}, delay {delay:.3f} Ts")
    axes.set_xlim(frequency[0], fs / 2)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("|NTF| (dB)")
    axes.legend(loc="lower right")
    save(figure, path)


def draw_step(path, data):
    figure, axes = new_axes()
    axes.step(data["time"] * 1e9, data["d"], where="post", color="tab:blue", linewidth=0.8, label="code d")
    axes.plot(data["mean_time"] * 1e9, data["mean"], color="tab:red", linewidth=1.5,
              label=f"mean of the last {MEAN_CLOCKS} clocks")
    axes.axhline(data["ideal"], color="black", linestyle=":", linewidth=1, label="ideal code after the step")
    axes.axvline(data["t_step"] * 1e9, color="tab:green", linestyle="--", linewidth=1, label="input step")
    axes.set_xlabel("Time (ns)")
    axes.set_ylabel("Output code d")
    axes.set_ylim(-5.5, 5.5)
    axes.legend(loc="lower right")
    save(figure, path)


def draw_cco(path, params):
    figure, axes = new_axes()
    for side, style in (("p", "o-"), ("n", "s--")):
        axes.plot(params[f"cco_{side}_current"] * 1e6, params[f"cco_{side}_freq"] / 1e6, style, markersize=4,
                  label=f"CCO {side.upper()}")
    axes.set_xlabel("Ring-node current from mid code (uA)")
    axes.set_ylabel("Frequency (MHz)")
    axes.legend(loc="upper left")
    save(figure, path)


def draw_sro(path, params):
    figure, axes = new_axes()
    for side, style in (("a", "o-"), ("b", "s--")):
        axes.plot(params[f"sro_{side}_duty"], params[f"sro_{side}_freq"] / 1e6, style, markersize=4,
                  label=f"SRO {side.upper()}")
    for fraction in SRO_LIMITS:
        axes.axhline(fraction * params["fs"] / 1e6, color="grey", linestyle=":", linewidth=1)
    axes.text(0.01, SRO_LIMITS[0] * params["fs"] / 1e6, f" least fL ({SRO_LIMITS[0]} fs)", va="bottom", color="grey")
    axes.text(0.01, SRO_LIMITS[1] * params["fs"] / 1e6, f" greatest fH ({SRO_LIMITS[1]} fs)", va="top",
              color="grey")
    axes.set_xlim(0, 1)
    axes.set_xlabel("Switch duty (UP for SRO A, DN for SRO B)")
    axes.set_ylabel("Frequency (MHz)")
    axes.legend(loc="lower right")
    save(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m matcid.plots")
    parser.add_argument("outdir", help="folder for the PNG files")
    parser.add_argument("--params", default=str(TYPICAL), help="parameter file of the model run and the tables")
    parser.add_argument("--loop", help="loop bench waveform (wrdata) with loop.par beside it")
    parser.add_argument("--corners", help="folder of CORNER.params files for the NTF plot")
    options = parser.parse_args(argv)

    # every input is read before the first file is written, so a bad one leaves no partial set
    try:
        params = model_params.load(options.params)
        corners = load_corners(options.corners) if options.corners else {params["corner"]: params}
        step = step_data(options.loop) if options.loop else None
        with tempfile.TemporaryDirectory(prefix="plots-") as folder:
            codes = model_codes(params, folder)

        outdir = Path(options.outdir)
        outdir.mkdir(parents=True, exist_ok=True)
        drawn = []
        for name, draw, data in (("spectrum", draw_spectrum, (codes, params)), ("ntf", draw_ntf, (corners,)),
                                 ("step", draw_step, (step,)), ("cco", draw_cco, (params,)),
                                 ("sro", draw_sro, (params,))):
            if name == "step" and step is None:
                print("plots: no --loop waveform, step.png not drawn", file=sys.stderr)
                continue
            draw(outdir / f"{name}.png", *data)
            drawn.append(name)
    except (MeasureError, OSError, KeyError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    for name in drawn:
        print(f"{name} = {outdir / (name + '.png')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
