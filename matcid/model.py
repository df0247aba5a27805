"""Runs the real-number modulator model (model/matcid_model.sv, built with Verilator) on one parameter file."""

import argparse
import hashlib
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from matcid import MeasureError, report
from matcid import model_params
from matcid.codes import phase_corrected_mean
from matcid.ntf import sqnr_db
from matcid.sndr import POINTS, TONE_BIN, harmonic_dbc, sndr, tone_amplitude

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "matcid_model.sv"
FULL_SCALE = 20e-6
STEPS_PER_CLOCK = 64
NOISE_PER_CLOCK = 8
NOISE_SEED = 20161
SRO_NOISE_SEED = 52411
SETTLE = 512
DC_LEVELS = (-0.9, -0.45, 0.0, 0.45, 0.9)
DC_SKIP, DC_WINDOW = 32, 64
STEP_LEVEL = 0.9
STEP_INSTANTS = 400
STEP_HOLD = 40
STEP_SETTLE = 64
LOW_GAIN, HIGH_GAIN = 0.45, 1.1
COLUMNS = ("clock", "d", "da", "db", "lost", "widest", "phase", "target")
STREAM_DC = 0.1
STREAM_MIN_CLOCKS = 100


def build(folder=ROOT / "build" / "model"):
    """The model binary, compiled once for each version of the source."""
    digest = hashlib.sha1(SOURCE.read_bytes()).hexdigest()[:12]
    binary = Path(folder) / digest / "matcid_model"
    if binary.exists():
        return binary
    if shutil.which("verilator") is None:
        raise MeasureError("verilator is not installed")
    Path(folder).mkdir(parents=True, exist_ok=True)
    scratch = Path(tempfile.mkdtemp(prefix="build-", dir=folder))
    done = subprocess.run(["verilator", "--binary", "-j", "1", "--Mdir", str(scratch), "-o", "matcid_model",
                           str(SOURCE)], capture_output=True, text=True)
    if done.returncode or not (scratch / "matcid_model").exists():
        raise MeasureError(f"verilator failed: {(done.stderr or done.stdout).strip()[-400:]}")

    # several corners may build at once, so the first finished build is kept and the others are dropped
    try:
        os.rename(scratch, binary.parent)
    except OSError:
        shutil.rmtree(scratch, ignore_errors=True)
    if not binary.exists():
        raise MeasureError(f"no model binary at {binary}")
    return binary


def noise_sequence(freq, density, rate, count, seed=NOISE_SEED):
    """Gaussian samples at rate whose one-sided density follows the table (log-log, held flat past its ends)."""
    freq, density = np.asarray(freq, dtype=float), np.asarray(density, dtype=float)
    if freq.size < 2 or freq.shape != density.shape or np.any(density < 0) or np.any(np.diff(freq) <= 0):
        raise MeasureError("the noise table must rise in frequency and hold densities of zero or more")
    length = 1 << int(np.ceil(np.log2(max(count, 2))))
    white = np.random.default_rng(seed).standard_normal(length) * np.sqrt(rate / 2)
    bins = np.fft.rfftfreq(length, 1 / rate)
    shape = np.exp(np.interp(np.log(np.maximum(bins, freq[0])), np.log(freq), np.log(np.maximum(density, 1e-30))))
    shape[0] = 0.0
    return np.fft.irfft(np.fft.rfft(white) * shape, length)[:count]


class Model:
    def __init__(self, params, folder, binary, steps_per_clock=STEPS_PER_CLOCK, sro_error=True):
        self.params = params
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.binary = binary
        self.steps_per_clock = steps_per_clock
        self.sro_error = sro_error
        self.flat = self.folder / "model.flat"
        self.flat.write_text(model_params.flat_text(params, sro_error))
        self.noise_files = {}

    def noise_file(self, name, density, clocks):
        count = clocks * NOISE_PER_CLOCK + NOISE_PER_CLOCK
        path = self.folder / f"noise_{name}_{clocks}.txt"
        if path not in self.noise_files.values():
            rate = NOISE_PER_CLOCK * self.params["fs"]
            samples = noise_sequence(self.params["noise_freq"], density, rate, count)
            path.write_text(f"{rate:.10e} {count}\n" + "\n".join(f"{value:.6e}" for value in samples) + "\n")
            self.noise_files[(name, clocks)] = path
        return path

    def sro_noise_file(self, clocks):
        """Seeded unit Gaussian draws for the sro state errors, one line a clock, sro a then sro b."""
        path = self.folder / f"sro_noise_{clocks}.txt"
        if path not in self.noise_files.values():
            draws = np.random.default_rng(SRO_NOISE_SEED).standard_normal((clocks, 2))
            path.write_text(f"{clocks}\n" + "\n".join(f"{a:.6f} {b:.6f}" for a, b in draws) + "\n")
            self.noise_files[("sro", clocks)] = path
        return path

    def run(self, name, clocks, kcco_scale=1.0, noise="tails", edges=None, sro_error=None, **settings):
        if noise == "tails":
            density = self.params["noise_density"]
        elif noise == "ring":
            density = np.hypot(self.params["noise_density"], self.params["ring_noise_density"])
        elif noise == "off":
            density = np.zeros_like(self.params["noise_density"])
        else:
            raise MeasureError(f"unknown noise '{noise}'")
        output = self.folder / f"{name}.txt"
        output.unlink(missing_ok=True)
        arguments = [str(self.binary), f"+params={self.flat}", f"+noise={self.noise_file(noise, density, clocks)}",
                     f"+out={output}", f"+clocks={clocks}", f"+steps={self.steps_per_clock}",
                     f"+kcco_scale={kcco_scale:.10g}"]
        arguments += [f"+{key}={value:.10g}" for key, value in settings.items()]
        if edges:
            arguments.append(f"+edges={edges}")
        if sro_error is None:
            sro_error = self.sro_error
        elif sro_error and not self.sro_error:
            raise MeasureError("the model's parameters carry no sro state error")
        arguments += [f"+sro_error={int(sro_error)}", f"+sro_noise={self.sro_noise_file(clocks)}"]
        try:
            done = subprocess.run(arguments, capture_output=True, text=True, timeout=600)
        except subprocess.TimeoutExpired:
            raise MeasureError(f"model run {name} timed out") from None
        log = done.stdout + done.stderr
        (self.folder / f"{name}.log").write_text(log)
        if done.returncode or "lost_edges =" not in log:
            raise MeasureError(f"model run {name} failed: {log.strip()[-300:]}")
        result = read_output(output, clocks)
        for line in log.splitlines():
            if line.startswith("sro_added_std ="):
                result["sro_added_std"] = np.array([float(word) for word in line.split("=")[1].split()])
        return result


def read_output(path, clocks):
    """Columns of the model's output file, with da and db as unit counts; refuses a short or garbled file."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if line.startswith("#"):
                continue
            words = line.split()
            if len(words) != len(COLUMNS):
                raise MeasureError(f"{path} line {number}: {len(words)} columns, {len(COLUMNS)} expected")
            try:
                rows.append([int(words[0]), int(words[1]), words[2].count("1"), words[3].count("1"), int(words[4]),
                             float(words[5]), float(words[6]), float(words[7])])
            except ValueError:
                raise MeasureError(f"{path} line {number}: not a model output line") from None
    if len(rows) < clocks:
        raise MeasureError(f"{path} holds {len(rows)} clocks, {clocks} expected")
    table = np.array(rows)
    result = {name: table[:, index] for index, name in enumerate(COLUMNS)}
    if np.any(result["d"] != result["db"] - result["da"]) or np.any(np.abs(result["d"]) > 5):
        raise MeasureError(f"{path}: code d is not cB - cA within -5 to 5")
    return result


def tone_settings(fs):
    return {"amplitude": FULL_SCALE * 1e6 / np.sqrt(2), "tone": TONE_BIN / POINTS * fs}


def sndr_figures(model, loop_gain):
    params = model.params
    fs = params["fs"]
    measured = model_params.loop_gain(params)
    scale = loop_gain / measured
    clocks = SETTLE + POINTS
    codes_per_ua = 1e-6 / (2 * model_params.unit_current(params))
    delay = (params["delay_cco_sro"] + params["delay_clk_dac"]) * fs

    figures = {"loop_gain": loop_gain, "loop_gain_measured": measured, "loop_delay_ts": delay}
    for suffix, gain, noise in (("", loop_gain, "tails"), ("_g045", LOW_GAIN, "tails"),
                                ("_g110", HIGH_GAIN, "tails"), ("_ring", loop_gain, "ring")):
        result = model.run(f"sndr{suffix}", clocks, gain / measured, noise, **tone_settings(fs))
        codes = result["d"][SETTLE:]
        figures[f"sndr{suffix}_db"] = sndr(codes, fs)
        figures[f"lost_edges{suffix}"] = int(result["lost"].sum())
        if not suffix:
            amplitude = tone_amplitude(codes)
            figures["signal_dbfs"] = 20 * np.log10(amplitude / (FULL_SCALE * 1e6 * codes_per_ua))
            figures["hd3_dbc"] = harmonic_dbc(codes, 3)
            figures["sqnr_linear_db"] = sqnr_db(amplitude, fs, loop_gain, delay)
            figures["widest_pfd_cycles"] = float(result["widest"][SETTLE:].max())
            # the model's own sro error per clock beyond the two-rate sro: duty corrections, table and draws
            figures["sro_model_error_rms"] = float(np.max(result["sro_added_std"]))
    figures["kcco_scale"] = scale
    return figures


def dc_figures(model, loop_gain):
    params = model.params
    scale = loop_gain / model_params.loop_gain(params)
    per_cycle = model_params.codes_per_cycle(params, scale)
    iu = model_params.unit_current(params)
    clocks = DC_SKIP + DC_WINDOW + 4
    figures = {"codes_per_cycle": per_cycle}
    for level in DC_LEVELS:
        name = f"dc_{'m' if level < 0 else 'p'}{abs(level) * 100:03.0f}"
        result = model.run(name, clocks, scale, dc=level * FULL_SCALE * 1e6)
        # the model's phase column is ring N less ring P, at the instant each code reaches the rings
        end = DC_SKIP + DC_WINDOW
        plain = float(np.mean(result["d"][DC_SKIP:end]))
        corrected = phase_corrected_mean(result["d"][DC_SKIP:end], -result["phase"][DC_SKIP], -result["phase"][end],
                                         per_cycle)
        ideal = level * FULL_SCALE / (2 * iu)
        full_scale_codes = 2 * FULL_SCALE / (2 * iu)
        figures[f"{name}_mean"] = plain
        figures[f"{name}_corrected"] = corrected
        figures[f"{name}_ideal"] = ideal
        figures[f"{name}_error_pct"] = 100 * (plain - ideal) / full_scale_codes
        figures[f"{name}_corrected_error_pct"] = 100 * (corrected - ideal) / full_scale_codes
        figures[f"{name}_lost_edges"] = int(result["lost"].sum())
    return figures


def step_figures(model, loop_gain, instants=STEP_INSTANTS, hold=STEP_HOLD):
    """Lost edges and widest PFD pulse after steps of the input from 0 to +-0.9 FS and back."""
    params = model.params
    scale = loop_gain / model_params.loop_gain(params)
    clocks = STEP_SETTLE + 2 * instants * hold + 2
    result = model.run("steps", clocks, scale, step_count=instants, step_hold=hold, step_settle=STEP_SETTLE,
                       step_level=STEP_LEVEL * FULL_SCALE * 1e6)

    # step j lands inside clock STEP_SETTLE + j * hold, away from zero for even j and back for odd j
    starts = STEP_SETTLE + hold * np.arange(2 * instants)
    levels = np.where(np.arange(2 * instants) % 2, 0.0, np.where(np.arange(2 * instants) % 4 == 0, 1, -1) * STEP_LEVEL)
    settled = result["target"][starts + 2] / (FULL_SCALE * 1e6)
    if np.any(np.abs(settled - levels) > 1e-3) or np.any(result["target"][:STEP_SETTLE] != 0):
        raise MeasureError("the model's input steps are not where the step schedule puts them")
    bounds = np.append(starts, clocks)
    away, back = [], []
    for index, start in enumerate(starts):
        window = slice(start, bounds[index + 1])
        (away if index % 2 == 0 else back).append((result["lost"][window].sum(), result["widest"][window].max()))
    away, back = np.array(away), np.array(back)
    return {
        "loop_gain": loop_gain,
        "step_instants": instants,
        "lost_edges_steps": int(away[:, 0].sum()),
        "steps_with_lost_edges": int(np.count_nonzero(away[:, 0])),
        "widest_pfd_cycles_steps": float(away[:, 1].max()),
        "lost_edges_returns": int(back[:, 0].sum()),
        "widest_pfd_cycles_returns": float(back[:, 1].max()),
        "lost_edges_before_steps": int(result["lost"][:STEP_SETTLE].sum()),
    }


def write_stream(output, path):
    """da and db of every clock of a model output file, as two 5-bit words a line for the decimator testbench."""
    lines = []
    with open(output) as handle:
        for number, line in enumerate(handle, 1):
            if line.startswith("#"):
                continue
            words = line.split()
            if len(words) != len(COLUMNS) or any(len(word) != 5 or set(word) - set("01") for word in words[2:4]):
                raise MeasureError(f"{output} line {number}: no 5-bit da and db")
            lines.append(f"{words[2]} {words[3]}")
    Path(path).write_text("# da db, one clock a line, from the model\n" + "\n".join(lines) + "\n")
    return len(lines)


def stream_figures(model, loop_gain, clocks):
    """The model's da and db bits at a -3 dBFS tone on a DC part of 0.1 FS, written to bits.txt in the run folder."""
    if clocks < STREAM_MIN_CLOCKS:
        raise MeasureError(f"a code stream needs at least {STREAM_MIN_CLOCKS} clocks")
    scale = loop_gain / model_params.loop_gain(model.params)
    result = model.run("codes", clocks, scale, dc=STREAM_DC * FULL_SCALE * 1e6, **tone_settings(model.params["fs"]))
    written = write_stream(model.folder / "codes.txt", model.folder / "bits.txt")
    if written != clocks:
        raise MeasureError(f"the model wrote {written} clocks, {clocks} expected")
    return {"clocks": written, "lost_edges": int(result["lost"].sum()), "mean_code": float(np.mean(result["d"]))}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m matcid.model")
    parser.add_argument("params", help="parameter file of one corner")
    parser.add_argument("--mode", choices=("sndr", "dc", "steps", "codes"), default="sndr")
    parser.add_argument("--loop-gain", type=float, help="loop gain set by scaling Kcco (default: the file's own)")
    parser.add_argument("--out", help="run folder (default build/model/CORNER)")
    parser.add_argument("--steps-per-clock", type=int, default=STEPS_PER_CLOCK)
    parser.add_argument("--clocks", type=int, default=3000, help="length of the code stream (--mode codes)")
    options = parser.parse_args(argv)

    def compute():
        params = model_params.load(options.params)
        folder = options.out or ROOT / "build" / "model" / params["corner"]
        model = Model(params, folder, build(), options.steps_per_clock)
        gain = options.loop_gain or model_params.loop_gain(params)
        if options.mode == "sndr":
            print("sndr_ring_db is an estimate: the ring phase-noise density is added to the input noise",
                  file=sys.stderr)
            return sndr_figures(model, gain)
        if options.mode == "dc":
            return dc_figures(model, gain)
        if options.mode == "codes":
            return stream_figures(model, gain, options.clocks)
        return step_figures(model, gain)

    return report("model", compute)


if __name__ == "__main__":
    sys.exit(main())
