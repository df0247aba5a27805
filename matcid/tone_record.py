"""Records the transistor tone run beside the model's in doc/results/tone.md, and draws both spectra."""

import argparse
import sys
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from matcid import MeasureError, tone  # noqa: E402
from matcid.tone_model import WINDOWS  # noqa: E402
from matcid.tone_post import read_codes  # noqa: E402
from matcid.waves import read_params, require  # noqa: E402

BAND = 2e6
AGREEMENT_DB = 2.0
ROW_DB = 58.0


def compare(transistor_folder, model_folder):
    """Figures of the transistor record and the model's, by one window and FFT, with the model's row noise added."""
    params_path = Path(transistor_folder) / "tone.par"
    ts, ftone, clocks = require(read_params(params_path), ["ts", "ftone", "clocks"], params_path)
    clocks, fs = int(round(clocks)), 1 / ts
    # the model's files hold WINDOWS records one after the other, and the first stands beside the transistor's
    quiet = read_codes(Path(model_folder) / "codes.txt", WINDOWS * clocks).reshape(WINDOWS, clocks)
    noisy = read_codes(Path(model_folder) / "codes_noise.txt", WINDOWS * clocks).reshape(WINDOWS, clocks)
    ideal = read_codes(Path(model_folder) / "codes_without_sro_error.txt", WINDOWS * clocks).reshape(WINDOWS, clocks)
    records = {"transistor": read_codes(Path(transistor_folder) / "codes.txt", clocks), "model": quiet[0],
               "model_noise": noisy[0], "model_ideal_sro": ideal[0]}
    found = {name: tone.figures(codes, fs, ftone, BAND) for name, codes in records.items()}
    found["model_windows"] = [tone.figures(codes, fs, ftone, BAND)["sndr_db"] for codes in quiet]
    found["model_noise_windows"] = [tone.figures(codes, fs, ftone, BAND)["sndr_db"] for codes in noisy]
    noise = max(found["model_noise"]["error_power"] - found["model"]["error_power"], 0.0)
    transistor = found["transistor"]
    found["transistor_noise"] = {"sndr_db": tone.sndr_with_noise(transistor["amplitude"], transistor["error_power"],
                                                                 noise)}
    return found, records, fs, ftone, clocks


def table(found, fs, ftone, clocks, command):
    rows = [("transistor loop, no device noise", found["transistor"]), ("model, no noise", found["model"]),
            ("model, row noise", found["model_noise"]),
            ("model, no noise, ideal two-rate SROs", found["model_ideal_sro"])]
    difference = found["model"]["sndr_db"] - found["transistor"]["sndr_db"]
    with_noise = found["transistor_noise"]["sndr_db"]
    lines = [
        "# Tone through the transistor loop and the model",
        "",
        f"Made by `{command}`. A -3 dBFS tone at {ftone / 1e3:.3f} kHz, {clocks} clocks at {fs / 1e6:g} MHz after the "
        "lead-in, typical corner. The transistor loop runs with the drawn core extracted and the other cells as "
        "schematics, in ngspice, whose devices make no noise in a transient. The model runs on the block parameters "
        "that its bench simulates at the same corner, with the SRO state error that the bench measures on the "
        "transistor SROs under the model's own pulse trains; the last row leaves that error out. Both records are "
        "fitted with a sine, and the residual's Hann-windowed FFT gives the error in the 2 MHz band.",
        "",
        "| Record | SNDR (dB) | HD2 (dBc) | HD3 (dBc) | Tone amplitude (codes) |",
        "|---|---|---|---|---|",
    ]
    lines += [f"| {name} | {item['sndr_db']:.1f} | {item['hd2_dbc']:.1f} | {item['hd3_dbc']:.1f} | "
              f"{item['amplitude']:.3f} |" for name, item in rows]
    lines += [
        "",
        f"The model is {difference:+.1f} dB from the transistor loop (target: within {AGREEMENT_DB:g} dB), "
        f"{'met' if abs(difference) <= AGREEMENT_DB else 'missed'}. With the model's row noise added to its in-band "
        f"error, the transistor loop gives {with_noise:.1f} dB (target: at least {ROW_DB:g} dB), "
        f"{'met' if with_noise >= ROW_DB else 'missed'}.",
        "",
        f"One record of {clocks} clocks is short for a figure of this size. Over the {WINDOWS} windows of {clocks} "
        f"clocks that follow one another in the model's run, the model gives {min(found['model_windows']):.1f} to "
        f"{max(found['model_windows']):.1f} dB without noise and {min(found['model_noise_windows']):.1f} to "
        f"{max(found['model_noise_windows']):.1f} dB with the row noise. The first window is the one in the table.",
        "",
    ]
    return "\n".join(lines)


def plot(records, found, fs, path):
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    for name, label in (("transistor", "transistor loop"), ("model", "model, no noise")):
        codes = records[name]
        level = tone.spectrum_db(codes, found[name]["amplitude"])
        frequency = np.arange(level.size) * fs / len(codes)
        axes.semilogx(frequency[1:], level[1:], label=f"{label}, SNDR {found[name]['sndr_db']:.1f} dB", linewidth=0.8)
    axes.axvline(BAND, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("dBc")
    axes.set_title("-3 dBFS tone, typical, Hann window")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m matcid.tone_record")
    parser.add_argument("transistor", help="run folder of the tone deck")
    parser.add_argument("model", help="run folder of the tone_model bench")
    parser.add_argument("--record", help="markdown file to write")
    parser.add_argument("--plot", help="PNG file to write")
    parser.add_argument("--command", default="make tone", help="command named in the record")
    options = parser.parse_args(argv)
    try:
        found, records, fs, ftone, clocks = compare(options.transistor, options.model)
    except (MeasureError, OSError, ValueError) as error:
        print(f"tone_record: {error}", file=sys.stderr)
        return 1
    text = table(found, fs, ftone, clocks, options.command)
    if options.record:
        Path(options.record).write_text(text)
    if options.plot:
        plot(records, found, fs, options.plot)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
