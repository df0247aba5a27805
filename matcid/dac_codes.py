"""In-band error of the DAC and its bias line, driven by the model's codes of the tone deck's tone (command bench).

The DAC runs on the real bias cell and CCO pair, with the rings free and the photodiodes carrying the model's own
tone, so the ring nodes and the reference line move as in the loop. The charge that the DAC delivers into each ring
node in each clock is held to a line in the clock's code and the code before it. What the line leaves is an error
at the loop's input, which reaches the output unshaped, and is given in dB below the tone as the tone record gives
its error.
"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from matcid import MeasureError, blocks, model_params, report, tone
from matcid.model import FULL_SCALE, SETTLE, Model, build
from matcid.tone_model import tone_frequency
from matcid.waves import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "dac_codes.sp"
BITS = 5
LEAD = 32
CLOCKS = 1024
# the sampler bank's clock to output, and its edges
BIT_DELAY = 0.3e-9
BIT_EDGE = 40e-12
# a clock's charge is counted from shortly before its bits change
WINDOW_LEAD = 0.1e-9
# the fitted unit current must match the block parameters' unit within this
UNIT_TOLERANCE = 0.05
# the loop deck's maximum time step, unless the run sets the parameter maxstep
MAXSTEP = "100p"


def read_bits(path, first, count):
    """da and db of the model's output file as 0/1 arrays (clock, bit), bit i = da_i, and the code d = cB - cA."""
    bits_a, bits_b, codes = [], [], []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if line.startswith("#"):
                continue
            words = line.split()
            if len(words) < 4:
                raise MeasureError(f"{path} line {number}: not a model output line")
            try:
                clock, code = int(words[0]), int(words[1])
            except ValueError:
                raise MeasureError(f"{path} line {number}: not a model output line") from None
            if clock < first or clock >= first + count:
                continue
            pair = []
            for word in words[2:4]:
                if len(word) != BITS or set(word) - {"0", "1"}:
                    raise MeasureError(f"{path} line {number}: '{word}' is not {BITS} bits")
                # written most significant bit first
                pair.append([int(word[BITS - 1 - bit]) for bit in range(BITS)])
            if code != sum(pair[1]) - sum(pair[0]):
                raise MeasureError(f"{path} line {number}: code {code} is not cB - cA")
            bits_a.append(pair[0])
            bits_b.append(pair[1])
            codes.append(code)
    if len(codes) != count:
        raise MeasureError(f"{path} holds {len(codes)} of the {count} clocks from clock {first}")
    return np.array(bits_a), np.array(bits_b), np.array(codes, dtype=float)


def pwl_points(levels, start, ts, high, delay=BIT_DELAY, edge=BIT_EDGE):
    """PWL time-value pairs of a bit that takes levels[n] from start + n ts + delay."""
    points = [(0.0, levels[0] * high)]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            instant = start + index * ts + delay
            points += [(instant, levels[index - 1] * high), (instant + edge, levels[index] * high)]
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


def bits_text(bits_a, bits_b, start, ts, high):
    lines = []
    for side, bits in (("a", bits_a), ("b", bits_b)):
        for bit in range(BITS):
            levels = bits[:, bit]
            lines.append(f"vd{side}{bit} d{side}{bit} 0 pwl({pwl_points(levels, start, ts, high)})")
            lines.append(f"vd{side}b{bit} d{side}b{bit} 0 pwl({pwl_points(1 - levels, start, ts, high)})")
    return "\n".join(lines)


def clock_charges(time, current, starts):
    """Charge of a current in each window [starts[n], starts[n + 1]), by the trapezoid rule on the samples."""
    time, current, starts = (np.asarray(value, dtype=float) for value in (time, current, starts))
    if time.size < 2 or np.any(np.diff(time) < 0) or time.shape != current.shape:
        raise MeasureError("the current record is empty, unsorted or of unequal length")
    if starts[0] < time[0] or starts[-1] > time[-1]:
        raise MeasureError("the clock windows reach beyond the current record")
    total = np.concatenate(([0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)))
    return np.diff(np.interp(starts, time, total))


def fit_line(currents, codes):
    """Least-squares line of each clock's mean current in its code and the code before; gives weights, residual."""
    currents, codes = np.asarray(currents, dtype=float), np.asarray(codes, dtype=float)
    if currents.shape != codes.shape or currents.size < 16:
        raise MeasureError("the currents and the codes must be records of equal length")
    basis = np.column_stack([codes[1:], codes[:-1], np.ones(codes.size - 1)])
    weights, *_ = np.linalg.lstsq(basis, currents[1:], rcond=None)
    return weights, currents[1:] - basis @ weights


def error_figures(residual, fs, freq, amplitude):
    """In-band power of the residual current, in dB below a tone of the given amplitude at the loop's input."""
    bins = tone.kept_bins(residual.size, fs, freq, 2e6)
    power = tone.band_power(residual, bins)
    if not (power > 0 and amplitude > 0):
        raise MeasureError("the DAC record leaves no in-band error or the tone has no amplitude")
    return float(10 * np.log10(power / (amplitude ** 2 / 2))), float(power)


def start_deck(work, replacements):
    text = DECK.read_text()
    title, _, body = text.partition("\n")
    for key, value in {"$ROOT": str(ROOT), **replacements}.items():
        body = body.replace(key, value)
    work.mkdir(parents=True, exist_ok=True)
    deck = f"{title}\n.include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n{body}"
    (work / "dac_codes_run.sp").write_text(deck)
    return subprocess.Popen(["ngspice", "-b", "-o", "dac_codes.log", "dac_codes_run.sp"], cwd=work,
                            stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True)


def finish_deck(work, process):
    _, error = process.communicate()
    log = work / "dac_codes.log"
    lines = log.read_text(errors="replace").splitlines() if log.exists() else []
    trouble = [line for line in lines
               if "error" in line.lower() or "too small" in line.lower() or "aborted" in line.lower()]
    if process.returncode or trouble:
        raise MeasureError(f"ngspice failed on the dac_codes deck in {work.name}: "
                           f"{(trouble or [error.strip()[:200]])[0]}")
    return read_wrdata(work / "dac_codes.dat")


def line_figures(waves, codes, starts, ts, fs, freq, amplitude, expected, prefix):
    difference = waves["i(vmp)"] - waves["i(vmn)"]
    currents = clock_charges(waves.time, difference, starts) / ts
    weights, residual = fit_line(currents, codes)
    error_dbc, power = error_figures(residual, fs, freq, amplitude)
    (fundamental,), _ = tone.fit(residual, fs, freq)

    # one unit moves the current into P by its own value and that into N by the same the other way
    unit = (weights[0] + weights[1]) / 2
    if abs(unit / expected - 1) > UNIT_TOLERANCE:
        raise MeasureError(f"the fitted DAC unit of {unit * 1e6:.3f} uA ({prefix}) is not the block parameters' "
                           f"{expected * 1e6:.3f} uA")
    return {
        f"{prefix}_error_dbc": error_dbc,
        f"{prefix}_inband_error_na": float(np.sqrt(power) * 1e9),
        f"{prefix}_error_at_tone_na": float(fundamental * 1e9),
        f"{prefix}_error_rms_na": float(np.std(residual) * 1e9),
        f"{prefix}_unit_ua": float(unit * 1e6),
        f"{prefix}_first_clock_share": float(weights[0] / (weights[0] + weights[1])),
    }


def _run():
    folder = Path(os.environ["SIGNOFF_DIR"])
    params_path = folder / f"{os.environ['SIGNOFF_CORNER']}.params"
    blocks.write_params(folder, params_path)
    params = model_params.load(params_path, model_params.BLOCK_KEYS)
    fs = params["fs"]
    ts = 1 / fs
    freq = tone_frequency(fs)
    amplitude = FULL_SCALE / np.sqrt(2)

    # the model's codes of the tone, from the clock at which the deck's lead-in ends
    model = Model(params, folder / "model", build(), sro_error=False)
    first = SETTLE - LEAD
    model.run("tone", SETTLE + CLOCKS, 1.0, "off", amplitude=amplitude * 1e6, tone=freq)
    bits_a, bits_b, codes = read_bits(model.folder / "tone.txt", first, LEAD + CLOCKS)

    # deck time 0 is model clock `first`, and the model's differential input is 2 A sin(2 pi f k ts)
    vddd = float(os.environ["SIGNOFF_VDDD"])
    expected = float(np.mean(np.concatenate([params["dac_a"], params["dac_b"]])))
    phase = (360 * freq * first * ts) % 360
    common = {"$BITS": bits_text(bits_a, bits_b, 0.0, ts, vddd), "$AMPLITUDE": f"{amplitude / 2:.6g}",
              "$FREQ": f"{freq:.8g}", "$PHASE": f"{phase:.6g}", "$STOP": f"{(LEAD + CLOCKS + 1) * ts:.6g}",
              "$MAXSTEP": os.environ.get("SIGNOFF_MAXSTEP", MAXSTEP)}

    # the dac into the free ring nodes as in the loop, then into nodes held at the mean that the first run gives
    # them, with the dac's mean current given to the rings in its place
    waves = {"dac": finish_deck(folder / "run_dac", start_deck(folder / "run_dac", common | {
        "$LOADS": "vmp dacp ringp 0\nvmn dacn ringn 0"}))}
    ring_p, ring_n = (float(np.mean(waves["dac"][f"v({name})"])) for name in ("ringp", "ringn"))
    held = (f"vmp dacp 0 dc {ring_p:.6g}\nvmn dacn 0 dc {ring_n:.6g}\n"
            f"ihp 0 ringp {BITS * expected:.6g}\nihn 0 ringn {BITS * expected:.6g}")
    waves["dac_held"] = finish_deck(folder / "run_dac_held", start_deck(folder / "run_dac_held",
                                                                        common | {"$LOADS": held}))

    starts = (np.arange(LEAD, LEAD + CLOCKS + 1)) * ts + BIT_DELAY - WINDOW_LEAD
    figures = {}
    for name, record in waves.items():
        figures.update(line_figures(record, codes[LEAD:], starts, ts, fs, freq, amplitude, expected, name))
    iref = waves["dac"]["v(iref)"][waves["dac"].time >= starts[0]]
    figures.update({
        "unit_expected_ua": expected * 1e6,
        "ring_held_p_v": ring_p,
        "ring_held_n_v": ring_n,
        "iref_ripple_mv": float((iref.max() - iref.min()) * 1e3),
        "clocks": CLOCKS,
    })
    return figures


def main():
    return report("dac_codes", _run)


if __name__ == "__main__":
    sys.exit(main())
