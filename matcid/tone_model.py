"""The model on the tone of the transistor tone deck, with block parameters and the sro pair's state error
simulated at the same corner, as the model bench takes them."""

import os
import sys
from pathlib import Path

import numpy as np

from matcid import MeasureError, report, tone
from matcid.model import FULL_SCALE, SETTLE, Model, build
from matcid.model_bench import measured_params
from matcid.tone_post import write_codes

# the tone deck's record and tone: bin 7 of 2048 clocks
RECORD = 2048
TONE_BIN = 7
# one record of a short window varies by some dB from window to window, so the model also gives the spread of
# its figure over this many windows that follow
WINDOWS = 8


def tone_frequency(fs):
    return TONE_BIN / RECORD * fs


def record_length():
    """The record's length in clocks, RECORD unless the run sets the deck's parameter clocks."""
    text = os.environ.get("SIGNOFF_CLOCKS", str(RECORD))
    try:
        clocks = int(float(text))
    except ValueError:
        raise MeasureError(f"clocks = {text} is not a number") from None
    if clocks < 256:
        raise MeasureError(f"a tone record of {clocks} clocks is too short")
    return clocks


def run_tone(model, clocks, noise, windows=1, sro_error=True):
    """Codes of each window of clocks after the settling clocks, and the lost edges over them."""
    fs = model.params["fs"]
    name = f"tone_{noise}" if sro_error else f"tone_{noise}_without_sro_error"
    result = model.run(name, SETTLE + windows * clocks, 1.0, noise, sro_error=sro_error,
                       amplitude=FULL_SCALE * 1e6 / np.sqrt(2), tone=tone_frequency(fs))
    records = result["d"][SETTLE:].reshape(windows, clocks)
    return records, int(result["lost"][SETTLE:].sum())


def _run():
    folder = Path(os.environ["SIGNOFF_DIR"])
    clocks = record_length()
    binary = build()
    params, _, error_figures, _ = measured_params(folder, os.environ["SIGNOFF_CORNER"], binary)
    model = Model(params, folder / "model", binary)
    fs = model.params["fs"]

    quiet_windows, lost = run_tone(model, clocks, "off", WINDOWS)
    noisy_windows, lost_noisy = run_tone(model, clocks, "tails", WINDOWS)
    ideal_windows, _ = run_tone(model, clocks, "off", WINDOWS, sro_error=False)
    quiet, noisy = quiet_windows[0], noisy_windows[0]
    write_codes(folder / "codes.txt", quiet_windows.ravel(),
                f"model without noise, {WINDOWS} windows of {clocks} clocks after {SETTLE}")
    write_codes(folder / "codes_noise.txt", noisy_windows.ravel(),
                f"model with the row noise, {WINDOWS} windows of {clocks} clocks after {SETTLE}")
    write_codes(folder / "codes_without_sro_error.txt", ideal_windows.ravel(),
                f"model without noise and without the sro state error, {WINDOWS} windows of {clocks} clocks after "
                f"{SETTLE}")

    found = tone.figures(quiet, fs, tone_frequency(fs))
    with_noise = tone.figures(noisy, fs, tone_frequency(fs))
    spread = [tone.figures(codes, fs, tone_frequency(fs))["sndr_db"] for codes in quiet_windows]
    spread_noise = [tone.figures(codes, fs, tone_frequency(fs))["sndr_db"] for codes in noisy_windows]
    spread_ideal = [tone.figures(codes, fs, tone_frequency(fs))["sndr_db"] for codes in ideal_windows]
    found.update({
        "sndr_noise_db": with_noise["sndr_db"],
        "sndr_windows_min_db": min(spread),
        "sndr_windows_max_db": max(spread),
        "sndr_noise_windows_min_db": min(spread_noise),
        "sndr_noise_windows_max_db": max(spread_noise),
        "sndr_without_sro_error_db": spread_ideal[0],
        "sndr_without_sro_error_windows_min_db": min(spread_ideal),
        "sndr_without_sro_error_windows_max_db": max(spread_ideal),
        "sro_error_rms": error_figures["sro_error_rms"],
        "noise_power": max(with_noise["error_power"] - found["error_power"], 0.0),
        "clocks": clocks,
        "lost_edges": lost + lost_noisy,
        "mean_code": float(np.mean(quiet)),
    })
    return found


def main():
    return report("tone_model", _run)


if __name__ == "__main__":
    sys.exit(main())
