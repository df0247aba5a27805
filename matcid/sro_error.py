"""State error of the SRO pair under the loop's own pulse trains, measured on transistors against the model's SRO."""

import os
import subprocess
from pathlib import Path

import numpy as np

from matcid import MeasureError, blocks, model_params
from matcid.edges import find_edges
from matcid.waves import read_wrdata

TRAIN_CLOCKS = 90
PREROLL = 4
LEAD = 2e-9
EDGE = 50e-12
# switching delays tried under the trains; the one that leaves the least error is the model's
DELAYS = np.arange(0.0, 1.2001e-9, 25e-12)
CORRELATION_LAGS = 2

# cells of the error table: duty bands of the clock (reset pulses alone, narrow and wide pulses) by bands of the
# ring's phase at the clock's first pulse, over two states, the period of a rising and a falling stage
DUTY_EDGES = (0.0, 0.08, 0.25, 1.0)
PHASE_PERIOD = 2.0
PHASE_CELLS = 4
SHRINK = 4.0


def worst(figures, pattern):
    """The larger of a figure of sro a and sro b."""
    return max(figures[pattern.format(side="a")], figures[pattern.format(side="b")])


def read_edges(path):
    """Switching instants of both SROs in the model's edge file, {side: (times, levels)}, time order checked."""
    rows = {"a": [], "b": []}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if line.startswith("#"):
                continue
            words = line.split()
            try:
                side, level, moment = words[0], int(words[1]), float(words[2]) * 1e-9
            except (IndexError, ValueError):
                raise MeasureError(f"{path} line {number}: not an edge line") from None
            if len(words) != 3 or side not in rows or level not in (0, 1) or not np.isfinite(moment):
                raise MeasureError(f"{path} line {number}: not an edge line")
            rows[side].append((moment, level))
    edges = {}
    for side, found in rows.items():
        if len(found) < 4:
            raise MeasureError(f"{path}: sro {side} switches {len(found)} times")
        times, levels = np.array([row[0] for row in found]), np.array([row[1] for row in found])
        if np.any(np.diff(times) < 0) or np.any(levels[1:] == levels[:-1]):
            raise MeasureError(f"{path}: the edges of sro {side} do not alternate in time order")
        edges[side] = (times, levels)
    return edges


def window_start(target, settle, clocks):
    """First clock of a window of clocks centred on the tone's first rising zero crossing after settle."""
    target = np.asarray(target, dtype=float)
    rising = np.flatnonzero((target[:-1] < 0) & (target[1:] >= 0)) + 1
    rising = rising[(rising - clocks // 2 >= settle) & (rising - clocks // 2 + clocks <= target.size)]
    if not rising.size:
        raise MeasureError("the input tone does not cross zero upwards where a window of clocks fits")
    return int(rising[0]) - clocks // 2


def drive_text(times, levels, start, stop, edge=EDGE):
    """PWL text of a pfd output stage's input, low while sw is high, for sw transitions shifted by start."""
    before = levels[times <= start + edge]
    level = int(before[-1]) if before.size else 0
    inside = (times > start + edge) & (times < stop - edge)
    moments, values = times[inside] - start, levels[inside]
    if np.any(np.diff(moments) <= edge):
        raise MeasureError("two sw transitions lie closer than the driver's edge")
    word = {0: "{vddd}", 1: "0"}
    points = [(0.0, word[level])]
    for moment, value in zip(moments, values):
        points += [(moment - edge / 2, word[level]), (moment + edge / 2, word[int(value)])]
        level = int(value)
    points.append((stop - start, word[level]))
    return " ".join(f"{moment:.6g} {value}" for moment, value in points)


def trains_replacements(edges, first, clocks, ts, switch, preroll=PREROLL, lead=LEAD):
    """Deck replacements that replay the model's trains from clock first - preroll, with model clock k at deck time
    lead + (k - first + preroll) ts. The model's sros switch switch after their sw, so sw is placed that much earlier."""
    start = (first - preroll) * ts - lead
    stop = start + lead + (clocks + preroll + 1.5) * ts
    drives = {side: drive_text(times - switch, levels, start, stop) for side, (times, levels) in edges.items()}
    return {"$DRIVE_A": drives["a"], "$DRIVE_B": drives["b"], "$STOP": f"{stop - start:.6g}",
            "$CLOCK_DELAY": f"{lead - 25e-12:.6g}", "$CLOCK_HIGH": f"{ts / 2 - 50e-12:.6g}",
            "$CLOCK_PERIOD": f"{ts:.6g}"}


def run_deck(folder, name, replacements):
    """Runs one deck of model/blocks in a folder of its own, with nothing kept for a later run."""
    text = blocks.deck_text(name, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], replacements)
    work = Path(folder) / f"run_{name}"
    work.mkdir(parents=True, exist_ok=True)
    (work / f"{name}_run.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "-o", f"{name}.log", f"{name}_run.sp"], cwd=work,
                          stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True)
    log = work / f"{name}.log"
    lines = log.read_text(errors="replace").splitlines() if log.exists() else []
    trouble = [line for line in lines
               if "error" in line.lower() or "too small" in line.lower() or "aborted" in line.lower()]
    if done.returncode or trouble:
        raise MeasureError(f"ngspice failed on the {name} deck: {(trouble or [done.stderr.strip()[:200]])[0]}")
    return work


def pulse_corrections(rises, falls, excess):
    """Instants and sizes of the model's duty corrections, 10 x(D) T at the end of each pulse after the first, with T
    from the previous pulse's end and D the pulse's share of T."""
    if excess is None:
        return np.empty(0), np.empty(0)
    ends = np.flatnonzero(np.isfinite(falls[1:]) & np.isfinite(falls[:-1])) + 1
    periods = falls[ends] - falls[ends - 1]
    duties = (falls[ends] - rises[ends]) / periods
    return falls[ends], 10 * np.interp(duties, *excess) * periods


def clock_errors(time, taps, sw, clock, vdd, vddd, f_low, f_high, delay, excess=None, after=None,
                 phase_period=PHASE_PERIOD):
    """Each clock's state advance of a ring less that of the ideal two-rate sro on the same sw, the part of it that
    the model's duty corrections leave, the clock's duty and the ring's phase at the clock's first pulse (or at its
    start), for the clocks from the first edge after after on.

    The ring's state is known exactly at its tap crossings, so its difference from the model's sro (the two-rate sro
    with the duty correction of excess, a (duty, Hz) table, stepped in at each pulse end) is taken there and
    interpolated to the clock edges, which keeps it free of the one-state steps. A ring that behaves as the model's
    sro then shows no error at all, however its crossings fall about the pulse ends."""
    crossings = blocks.ring_states(time, taps, vdd / 2)
    rises, falls = blocks.high_intervals(time, sw, vddd / 2)
    rises, falls = rises + delay, falls + delay
    edges = find_edges(time, clock, vddd / 2, 0.1 * vddd / 2).rising
    edges = edges[(edges > crossings[0]) & (edges < crossings[-1]) & (edges > (-np.inf if after is None else after))]
    if edges.size < 3:
        raise MeasureError(f"{edges.size} clock edges lie within the ring's crossings")
    start = edges[0]
    moments, sizes = pulse_corrections(rises, falls, excess)

    def model(instants):
        instants = np.asarray(instants, dtype=float)
        added = np.sum(sizes[None, :] * (moments[None, :] <= instants[:, None]), axis=1)
        return blocks.two_rate_states(instants, rises, falls, start, f_low, f_high, 0.0) + added

    left = np.arange(crossings.size) - model(crossings)
    states = model(edges) + np.interp(edges, crossings, left)
    ideal = blocks.two_rate_states(edges, rises, falls, start, f_low, f_high, 0.0)
    correction = np.diff(model(edges) - ideal)
    unexplained = np.diff(states - model(edges))

    duty = np.diff(blocks.high_time(rises, falls, start, edges)) / np.diff(edges)
    phase = np.empty(unexplained.size)
    for k in range(unexplained.size):
        inside = rises[(rises >= edges[k]) & (rises < edges[k + 1])]
        moment = inside[0] if inside.size else edges[k]
        phase[k] = np.mod(model([moment])[0] + np.interp(moment, crossings, left), phase_period)
    return {"error": unexplained + correction, "unexplained": unexplained, "correction": correction, "duty": duty,
            "phase": phase}


def error_table(duty, phase, error, duty_edges=DUTY_EDGES, phase_cells=PHASE_CELLS, shrink=SHRINK,
                phase_period=PHASE_PERIOD):
    """Mean error of each cell of duty band by phase band, pulled toward the mean of all clocks with the weight of
    shrink clocks, and each clock's residual against its own cell's mean taken without that clock.

    The residuals left out this way are what the table fails to predict, so the seeded noise drawn from their rms is
    not made smaller by a table that has learned the noise of its own clocks."""
    duty, phase, error = (np.asarray(values, dtype=float) for values in (duty, phase, error))
    if not duty.size == phase.size == error.size or error.size < 2 * shrink:
        raise MeasureError("the error table needs equal and long enough columns of duty, phase and error")
    if not np.all(np.isfinite(duty) & np.isfinite(phase) & np.isfinite(error)):
        raise MeasureError("the error table's inputs are not finite")
    if np.any((duty < 0) | (duty > 1)) or np.any((phase < 0) | (phase >= phase_period)):
        raise MeasureError("a clock's duty or phase lies outside its range")
    row = np.clip(np.searchsorted(duty_edges, duty, side="right") - 1, 0, len(duty_edges) - 2)
    phase_edges = np.linspace(0.0, phase_period, phase_cells + 1)
    column = np.clip(np.searchsorted(phase_edges, phase, side="right") - 1, 0, phase_cells - 1)
    cell = row * phase_cells + column
    cells = (len(duty_edges) - 1) * phase_cells
    overall = float(np.mean(error))
    sums = np.bincount(cell, error, cells)
    counts = np.bincount(cell, None, cells)
    table = (sums + shrink * overall) / (counts + shrink)
    others = (sums[cell] - error + shrink * overall) / (counts[cell] - 1 + shrink)
    return table.reshape(len(duty_edges) - 1, phase_cells), error - others


def low_frequency_factor(values, lags=CORRELATION_LAGS):
    """Power of a sequence near zero frequency against that of white draws of the same rms, 1 + 2 (r1 + .. + rn)
    from its correlations at lags 1 to n, and never below 1."""
    values = np.asarray(values, dtype=float)
    if values.size <= 4 * lags or not np.all(np.isfinite(values)):
        raise MeasureError("too few or unusable values for their correlations")
    centred = values - values.mean()
    power = np.mean(centred ** 2)
    if power == 0:
        raise MeasureError("the values do not vary")
    return max(1.0, 1.0 + 2.0 * sum(np.mean(centred[lag:] * centred[:-lag]) / power for lag in range(1, lags + 1)))


def trains_delay(columns_at, delays=DELAYS):
    """Switching delay that leaves the least unexplained error, from a parabola through the best of delays and its
    neighbours; columns_at(delay) gives the unexplained errors of both sros at that delay."""
    spread = np.array([np.mean(np.concatenate(columns_at(delay)) ** 2) for delay in delays])
    best = int(np.argmin(spread))
    if best == 0 or best == delays.size - 1:
        raise MeasureError(f"the error is least at the end of the delays tried ({delays[best] * 1e12:.0f} ps)")
    low, middle, high = spread[best - 1:best + 2]
    step = delays[1] - delays[0]
    return float(delays[best] + 0.5 * step * (low - high) / (low - 2 * middle + high))


def measure_pair(folder, params, switch, edges, target, settle, vdd, vddd, clocks=TRAIN_CLOCKS, preroll=PREROLL):
    """Runs the sro pair on the model's trains for clocks clocks about the tone's rising zero crossing and returns
    the switching delay under the trains, the sro error parameters of the model and the figures of the run.

    The model's trains switch the sros switch after sw, so the deck's sw is placed that much ahead of them."""
    ts = 1.0 / params["fs"]
    first = window_start(target, settle, clocks)
    work = run_deck(folder, "sro_trains", trains_replacements(edges, first, clocks, ts, switch, preroll))
    waves = read_wrdata(work / "sro_trains.dat")
    after = LEAD + (preroll - 0.5) * ts

    def errors(delay):
        found = {}
        for side, sw in (("a", "up"), ("b", "dn")):
            duty, freq = params[f"sro_{side}_duty"], params[f"sro_{side}_freq"]
            f_low, f_high, excess = model_params.sro_excess(duty, freq)
            taps = [waves[f"ph{side}{k}"] for k in range(5)]
            found[side] = clock_errors(waves.time, taps, waves[sw], waves["clk"], vdd, vddd, f_low, f_high, delay,
                                       (duty, excess), after)
            if found[side]["error"].size < clocks:
                raise MeasureError(f"sro {side} gives {found[side]['error'].size} clocks of error, {clocks} expected")
            found[side] = {key: values[:clocks] for key, values in found[side].items()}
        return found

    delay = trains_delay(lambda tried: [found["unexplained"] for found in errors(tried).values()])
    found = errors(delay)
    figures = {"sro_trains_first_clock": first, "sro_switch_step_s": switch, "sro_switch_trains_s": delay}
    for side in "ab":
        figures[f"sro_{side}_error_rms"] = float(np.std(found[side]["error"]))
        figures[f"sro_{side}_error_mean"] = float(np.mean(found[side]["error"]))
        figures[f"sro_{side}_unexplained_rms"] = float(np.std(found[side]["unexplained"]))

    # one table for both sros, which are the same cell on the same bias
    duty, phase, error = (np.concatenate([found[side][key] for side in "ab"]) for key in ("duty", "phase",
                                                                                         "unexplained"))
    table, residual = error_table(duty, phase, error)
    sides = np.repeat(["a", "b"], clocks)
    result = {"sro_error_duty": np.array(DUTY_EDGES), "sro_error_phase": np.linspace(0, PHASE_PERIOD, PHASE_CELLS + 1),
              "sro_error_table": table.ravel()}
    # the model draws the residual white, so its rms is raised until the draws carry the residual's own power in
    # band, which the band's width (fs / 80) leaves near zero frequency
    for side in "ab":
        rms = float(np.sqrt(np.mean(residual[sides == side] ** 2)))
        factor = low_frequency_factor(residual[sides == side])
        result[f"sro_{side}_error_residual"] = rms * np.sqrt(factor)
        figures[f"sro_{side}_residual_rms"] = rms
        figures[f"sro_{side}_residual_factor"] = factor
    figures["sro_error_rms"] = worst(figures, "sro_{side}_error_rms")
    figures["sro_table_rms"] = float(np.std(error - residual))
    return delay, result, figures
