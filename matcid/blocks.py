"""Block simulations at one corner for the real-number model, and its parameter file."""

import fcntl
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from matcid import MeasureError, model_params
from matcid.delay_post import clock_to_outputs, follow_delays
from matcid.edges import find_edges
from matcid.noise_post import DEVICE, ROW_DEVICES, SINK_DEVICES, cco_labels, read_noise, ring_limit, thermal_current
from matcid.waves import read_wrdata

ROOT = Path(__file__).resolve().parent.parent
# this file and the modules it measures with, whose change must void the stored block runs
MEASUREMENTS = ("__init__.py", "blocks.py", "cco_post.py", "delay_post.py", "edges.py", "frequency.py",
                "model_params.py", "noise_post.py", "waves.py")
DECKS = ROOT / "model" / "blocks"
FS = 160e6
ICM = 12e-6
CPD = 5e-12
RPD = 100e6
PULSE_PERIOD = 5e-9
UNITS = 5

# staircase of extra ring-node current into p (n gets the opposite): level, length, measuring window at its end.
# The zero level comes twice, at start-up and on the way up, and the two must agree. A window of zero marks the
# segment in which dac unit a0 moves from ring node p to n at its start and back at its end. The steps settle for
# 45 ns because at slow_cold a ring-node step settles with a time constant of about 15 ns.
CCO_STEPS = (
    (0.0, 45e-9, 15e-9),
    (0.0, 40e-9, 0.0),
    (-50e-6, 115e-9, 80e-9),
    (-37.5e-6, 75e-9, 30e-9),
    (-25e-6, 60e-9, 15e-9),
    (-12.5e-6, 60e-9, 15e-9),
    (0.0, 60e-9, 15e-9),
    (12.5e-6, 60e-9, 15e-9),
    (25e-6, 60e-9, 15e-9),
    (37.5e-6, 75e-9, 30e-9),
    (50e-6, 115e-9, 80e-9),
)
FLIP_BEFORE = 15e-9
CCO_RELTOL = ("5e-4", "2e-4")
FLIP_AFTER = (5e-9, 35e-9)
DELAY_SPAN = 25e-9
STEP_EDGE = 0.2e-9
ZERO_REPEAT_TOLERANCE = 0.01
SOURCE_TOLERANCE = 0.1e-6

# duty schedule of the sro pair at the pfd rate: duty of sro a, duty of sro b, segment length and the measuring
# window at its end, in pfd periods. Each period's pulses end together, as the pfd's reset ends them. The first
# segment settles the pair, the step into the second gives the switching delays (a rises, b falls), and then each
# sro visits seven inner duties.
SRO_SCHEDULE = (
    (0.0, 1.0, 14, 9),
    (1.0, 0.0, 10, 9),
    (0.04, 0.96, 7, 6),
    (0.2, 0.8, 7, 6),
    (0.35, 0.65, 7, 6),
    (0.5, 0.5, 7, 6),
    (0.65, 0.35, 7, 6),
    (0.8, 0.2, 7, 6),
    (0.96, 0.04, 7, 6),
)
SRO_TAIL = 2e-9
SRO_EDGE = 50e-12
# a pulse train of one period locks the ring at a phase of its own (doc/notes/sro-duty-locking.md), so the inner
# duties spread their periods, as the loop's trains do
SRO_DITHER = 0.3
SRO_DITHER_SEED = 8117
SRO_REPEAT_TOLERANCE = 0.005
DUTY_TOLERANCE = 0.01
CLOCK_WINDOW = (10e-9, 45e-9)

PFD_CASES = (("half", 0.5), ("lag92", 0.92), ("lag94", 0.94), ("lag96", 0.96), ("lag98", 0.98))
PFD_FIRST_EDGE = 1e-9
PFD_PERIODS = (3, 9)

INPUT_CURRENT = np.arange(0, 24.001e-6, 2e-6)
NOISE_FREQS = np.logspace(4, 8, 21)
NOISE_TOLERANCE = 0.05
DAC_TOLERANCE = 0.005
CLOCK_TOLERANCE = 0.005

# loose bounds of a working block at any corner, so that a broken bench cannot pass a wild figure to the model
RANGES = {
    "delay_cco_sro": (0.1e-9, 3e-9),
    "delay_clk_dac": (0.1e-9, 3e-9),
    "pfd_reset": (30e-12, 600e-12),
    "pfd_range": (0.8, 1.0),
    "input_gm": (1e-5, 1e-2),
    "input_gain": (0.5, 1.05),
    "cco_p_freq": (1e6, 1e9),
    "cco_n_freq": (1e6, 1e9),
    "sro_a_freq": (5e6, 150e6),
    "sro_b_freq": (5e6, 150e6),
    "dac_a": (4e-6, 16e-6),
    "dac_b": (4e-6, 16e-6),
    "noise_density": (1e-13, 1e-9),
    "ring_noise_density": (1e-13, 1e-9),
}


# parameter file

def format_params(params, keys=model_params.BLOCK_KEYS,
                  title="block simulations of model/blocks at corner {corner}, written by matcid.blocks"):
    lines = ["# " + title.format(corner=params.get("corner"))]
    for key in keys:
        if key not in params:
            raise MeasureError(f"no value for {key}")
        value = params[key]
        if key == "corner":
            lines.append(f"corner = {value}")
        else:
            # adding zero turns -0 into 0
            lines.append(f"{key} = " + " ".join(f"{number + 0.0:.6g}" for number in np.atleast_1d(value)))
    unknown = sorted(set(params) - set(keys))
    if unknown:
        raise MeasureError(f"unknown keys {', '.join(unknown)}")
    return "\n".join(lines) + "\n"


def check_ranges(params, ranges=RANGES):
    for key, (low, high) in ranges.items():
        values = np.atleast_1d(params[key])
        if np.any(values < low) or np.any(values > high):
            raise MeasureError(f"{key} = {' '.join(f'{v:.4g}' for v in values)} lies outside {low:g} to {high:g}")


def write_param_file(path, params, keys=model_params.BLOCK_KEYS, **title):
    text = format_params(params, keys, **title)
    check_ranges(model_params.parse(text, str(path), keys))
    Path(path).write_text(text)


def read_param_file(path, keys=model_params.BLOCK_KEYS):
    return model_params.load(path, keys)


# stimuli

def staircase(steps, edge=STEP_EDGE, sign=1.0):
    """PWL text of a current staircase from (level, length, window) steps, each level reached edge after its start."""
    points, start = [], 0.0
    for index, (level, length, _) in enumerate(steps):
        points += [(start + edge if index else 0.0, level), (start + length, level)]
        start += length
    return " ".join(f"{moment:.6g} {sign * level:.6g}" for moment, level in points)


def step_windows(steps):
    """(level, start, stop) of each step's measuring window."""
    windows, start = [], 0.0
    for level, length, window in steps:
        if not 0 <= window < length:
            raise MeasureError(f"a window of {window:g} s does not fit a step of {length:g} s")
        if window:
            windows.append((level, start + length - window, start + length))
        start += length
    return windows


def flip_segment(steps):
    """Start and end of the segment without a window, in which a dac unit is moved."""
    start = 0.0
    for _, length, window in steps:
        if not window:
            return start, start + length
        start += length
    raise MeasureError("the staircase has no segment for the dac unit")


def select_pwl(begin, end, edge=40e-12):
    return f"0 0 {begin:.6g} 0 {begin + edge:.6g} {{vddd}} {end:.6g} {{vddd}} {end + edge:.6g} 0"


def sro_periods(schedule, period, dither=SRO_DITHER, seed=SRO_DITHER_SEED):
    """Length of every pulse period of each segment. A segment with pulses draws its periods from a seeded uniform
    spread of +-dither about the pfd period, with their sum held at the segment's length."""
    if period <= 0:
        raise MeasureError("the pulse period must be positive")
    draws = np.random.default_rng(seed)
    lengths = []
    for segment in schedule:
        if not all(0 <= duty <= 1 for duty in segment[:2]) or not 0 < segment[3] <= segment[2]:
            raise MeasureError(f"sro segment {segment} has no valid duty or window")
        spread = np.zeros(segment[2])
        if any(0 < duty < 1 for duty in segment[:2]):
            spread = draws.uniform(-1.0, 1.0, segment[2])
            spread -= spread.mean()
        lengths.append(period * (1 + dither * spread))
    return lengths


def sro_drives(schedule, period, edge=SRO_EDGE, **spread):
    """PWL texts of the two pfd output stages' inputs, low while sw is high. In every period the pulses of both
    sros end at the period's end, each starting its duty times the period earlier; each edge is centred on its
    instant."""
    lengths = sro_periods(schedule, period, **spread)
    texts = []
    for side in range(2):
        changes, start = [], 0.0
        for segment, periods in zip(schedule, lengths):
            duty = segment[side]
            for length in periods:
                if 0 < duty < 1:
                    changes += [(start, "{vddd}"), (start + (1 - duty) * length, "0")]
                else:
                    changes.append((start, "0" if duty else "{vddd}"))
                start += length
        level = changes[0][1]
        points = [(0.0, level)]
        for moment, new in changes[1:]:
            if new != level:
                points += [(moment - edge / 2, level), (moment + edge / 2, new)]
                level = new
        points.append((start, level))
        texts.append(" ".join(f"{moment:.6g} {value}" for moment, value in points))
    return texts[0], texts[1]


# measurements

def ring_crossings(time, taps, level):
    """Sorted crossings of every tap of a five-stage ring; ten make one period."""
    crossings = []
    for values in taps:
        edges = find_edges(time, values, level, 0.1 * level)
        crossings += [*edges.rising, *edges.falling]
    return np.sort(np.asarray(crossings, dtype=float))


def ring_frequency(time, taps, level, start, stop):
    """Frequency of a ring from its tap crossings in start..stop, averaged over every whole period found there."""
    crossings = ring_crossings(time, taps, level)
    crossings = crossings[(crossings >= start) & (crossings <= stop)]
    if crossings.size < 11:
        raise MeasureError(f"{crossings.size} ring crossings in {start:g}..{stop:g} s, at least 11 needed")
    return float(1 / np.mean(crossings[10:] - crossings[:-10]))


def mean_over(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.sum(inside) < 2:
        raise MeasureError(f"no samples in {start:g}..{stop:g} s")
    time, values = time[inside], values[inside]
    area = np.sum((values[1:] + values[:-1]) * np.diff(time)) / 2
    return float(area / (time[-1] - time[0]))


def check_rising(name, abscissa, values):
    if np.any(np.diff(abscissa) <= 0):
        raise MeasureError(f"{name}: the abscissa does not rise")
    if np.any(np.diff(values) <= 0):
        raise MeasureError(f"{name}: does not rise at every point ({' '.join(f'{v:.4g}' for v in values)})")


def cco_tables(waves, steps):
    """Frequency tables of both rings against their extra ring-node current, and the figures that check them."""
    figures, rows = {}, {"p": [], "n": []}
    for index, (level, start, stop) in enumerate(step_windows(steps)):
        for side, sign in (("p", 1.0), ("n", -1.0)):
            forced = mean_over(waves.time, waves[f"@iext{side}[current]"], start, stop)
            if abs(forced - sign * level) > SOURCE_TOLERANCE:
                raise MeasureError(f"step {index}: the source into ring {side} carries {forced:.4g} A, "
                                   f"{sign * level:.4g} A programmed")
            ring = mean_over(waves.time, waves[f"ring{side}"], start, stop)
            taps = [waves[f"out{side}"]] + [waves[f"xcco.{side}{k}"] for k in range(2, 6)]
            rows[side].append((sign * level, ring_frequency(waves.time, taps, ring / 2, start, stop), ring))

    tables = {}
    for side in "pn":
        levels = np.array([row[0] for row in rows[side]])
        zeros = np.flatnonzero(levels == 0)
        if zeros.size != 2:
            raise MeasureError("the staircase must visit zero twice")
        first, again = (rows[side][k][1] for k in zeros)
        figures[f"cco_{side}_zero_first_hz"] = first
        figures[f"cco_{side}_zero_again_hz"] = again
        if abs(again / first - 1) > ZERO_REPEAT_TOLERANCE:
            raise MeasureError(f"ring {side} runs at {first:.5g} Hz at start-up and {again:.5g} Hz at the repeated "
                               f"zero step, more than {ZERO_REPEAT_TOLERANCE:.0%} apart")
        kept = sorted(row for k, row in enumerate(rows[side]) if k != zeros[0])
        current = np.array([row[0] for row in kept])
        freq = np.array([row[1] for row in kept])
        check_rising(f"cco {side} frequency against current", current, freq)
        tables[side] = (current, freq)
        figures[f"ring_{side}_volts"] = rows[side][zeros[1]][2]
    return tables, figures


def slope_at_zero(current, freq):
    """Central difference about the table's zero point, in Hz/A."""
    middle = int(np.flatnonzero(current == 0)[0])
    if middle == 0 or middle == current.size - 1:
        raise MeasureError("the table has no points on both sides of zero")
    return float((freq[middle + 1] - freq[middle - 1]) / (current[middle + 1] - current[middle - 1]))


def ring_phase_at(time, taps, level, instants):
    crossings = ring_crossings(time, taps, level)
    if crossings.size < 20:
        raise MeasureError("the ring made fewer than two periods")
    instants = np.asarray(instants, dtype=float)
    if instants.min() < crossings[0] or instants.max() > crossings[-1]:
        raise MeasureError("an instant lies outside the ring's crossings")
    return np.interp(instants, crossings, np.arange(crossings.size) / 10.0)


def ring_states(time, taps, level):
    """Crossing times of a five-stage ring's taps in time order, one state each.

    Each crossing must come from the tap after the previous one in the ring's own direction and in the other sense,
    so a missed, doubled or misordered crossing is refused rather than counted as a state."""
    times, taps_found, senses = [], [], []
    for index, values in enumerate(taps):
        edges = find_edges(time, values, level, 0.1 * level)
        for sense, crossings in ((1, edges.rising), (-1, edges.falling)):
            times += list(crossings)
            taps_found += [index] * crossings.size
            senses += [sense] * crossings.size
    order = np.argsort(times, kind="stable")
    times = np.asarray(times, dtype=float)[order]
    taps_found = np.asarray(taps_found)[order]
    senses = np.asarray(senses)[order]
    if times.size < 3:
        raise MeasureError(f"the ring crossed its taps {times.size} times")
    steps = np.mod(np.diff(taps_found), 5)
    if steps[0] not in (1, 4) or np.any(steps != steps[0]) or np.any(senses[1:] == senses[:-1]):
        where = times[1:][(steps != steps[0]) | (senses[1:] == senses[:-1])]
        raise MeasureError(f"the ring's taps cross out of order near {where[0] if where.size else times[0]:.4g} s")
    return times


def high_intervals(time, values, level):
    """Start and end of each high interval of a logic signal; an interval open at either end runs to infinity."""
    edges = find_edges(time, values, level, 0.1 * level)
    rises, falls = list(edges.rising), list(edges.falling)
    if edges.initial_high:
        rises.insert(0, -np.inf)
    if len(falls) < len(rises):
        falls.append(np.inf)
    rises, falls = np.asarray(rises, dtype=float), np.asarray(falls, dtype=float)
    if rises.size != falls.size or np.any(falls <= rises) or np.any(rises[1:] <= falls[:-1]):
        raise MeasureError("the logic signal's edges do not alternate")
    return rises, falls


def high_time(rises, falls, start, instants):
    """Time spent high between start and each instant."""
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    begin = np.maximum(rises[None, :], start)
    end = np.minimum(falls[None, :], instants[:, None])
    return np.sum(np.clip(end - begin, 0.0, None), axis=1)


def two_rate_states(instants, rises, falls, start, f_low, f_high, rise_delay, fall_delay=None):
    """States advanced since start by an ideal two-rate sro, which runs at f_high from rise_delay after each rise of
    sw to fall_delay after the fall that follows (fall_delay defaults to rise_delay)."""
    instants = np.asarray(instants, dtype=float)
    fall_delay = rise_delay if fall_delay is None else fall_delay
    high = high_time(rises + rise_delay, falls + fall_delay, start, instants)
    return 10.0 * (f_low * (instants - start) + (f_high - f_low) * high)


def state_rate(crossings, reference, start, stop):
    """Slope in states per second of a ring's states less a reference, fitted over its crossings in start..stop."""
    inside = (crossings >= start) & (crossings <= stop)
    if np.count_nonzero(inside) < 4:
        raise MeasureError(f"{np.count_nonzero(inside)} ring crossings in {start:g}..{stop:g} s, at least 4 needed")
    excess = np.flatnonzero(inside) - reference[inside]
    return float(np.polyfit(crossings[inside], excess, 1)[0])


def line_at(crossings, start, stop, instant):
    """Ring state at instant from the line through its crossings in start..stop."""
    inside = (crossings >= start) & (crossings <= stop)
    if np.count_nonzero(inside) < 4:
        raise MeasureError(f"{np.count_nonzero(inside)} ring crossings in {start:g}..{stop:g} s, at least 4 needed")
    slope, offset = np.polyfit(crossings[inside] - instant, np.flatnonzero(inside), 1)
    return float(offset), float(slope)


def schedule_windows(schedule, period, **spread):
    """(segment start, window start, segment end) of each segment of an sro schedule; a window starts at the
    beginning of a pulse period."""
    rows, start = [], 0.0
    for segment, periods in zip(schedule, sro_periods(schedule, period, **spread)):
        end = start + periods.sum()
        rows.append((start, end - periods[segment[2] - segment[3]:].sum(), end))
        start = end
    return rows


def sro_tables(waves, vdd, vddd, period, schedule=SRO_SCHEDULE):
    """Mean frequency against sw duty of sros a and b, their switching delays and the checks of the schedule.

    The static segments give fL and fH from the slope of the ring's states. An inner duty's mean frequency is that of
    an ideal two-rate sro on the measured sw plus the slope of the ring's states less the ideal's, which leaves out
    the ripple of the pulses and so needs no whole ring periods."""
    if [segment[:2] for segment in schedule[:2]] != [(0.0, 1.0), (1.0, 0.0)]:
        raise MeasureError("the sro schedule must begin with duties 0 and 1, then 1 and 0")
    rows = schedule_windows(schedule, period)
    step = rows[1][0]
    figures, tables, found = {}, {}, {}
    for side, sw_name in (("a", "up"), ("b", "dn")):
        crossings = ring_states(waves.time, [waves[f"ph{side}{k}"] for k in range(5)], vdd / 2)
        rises, falls = high_intervals(waves.time, waves[sw_name], vddd / 2)
        first, second = (line_at(crossings, begin, end, begin)[1] for _, begin, end in rows[:2])
        found[side] = {"crossings": crossings, "rises": rises, "falls": falls, "first": first, "second": second}

        # the step from the first segment into the second, from the lines before and after it
        near = rises if side == "a" else falls
        instant = near[(near > step - 0.5 * period) & (near < step + 0.5 * period)]
        if instant.size != 1:
            raise MeasureError(f"sw of sro {side} does not switch once at the rate step")
        before = line_at(crossings, rows[0][1], rows[0][2], instant[0])
        after = line_at(crossings, rows[1][1], rows[1][2], instant[0])
        delay = (after[0] - before[0]) / (before[1] - after[1])
        figures[f"sro_delay_{'rise' if side == 'a' else 'fall'}_s"] = delay

    # a settled pair gives each sro the other's rate at the same duty
    for name, a_rate, b_rate in (("low", found["a"]["first"], found["b"]["second"]),
                                 ("high", found["a"]["second"], found["b"]["first"])):
        figures[f"sro_a_{name}_hz"], figures[f"sro_b_{name}_hz"] = a_rate / 10, b_rate / 10
        if abs(a_rate / b_rate - 1) > SRO_REPEAT_TOLERANCE:
            raise MeasureError(f"sro a and b run at {a_rate / 10:.5g} and {b_rate / 10:.5g} Hz at the same static duty")
    delays = figures["sro_delay_rise_s"], figures["sro_delay_fall_s"]

    for side, column in (("a", 0), ("b", 1)):
        data = found[side]
        f_low, f_high = (data["first"], data["second"]) if side == "a" else (data["second"], data["first"])
        f_low, f_high = f_low / 10, f_high / 10
        duties, freqs = [0.0, 1.0], [f_low, f_high]
        for segment, (_, begin, end) in zip(schedule[2:], rows[2:]):
            programmed = segment[column]
            duty = float(high_time(data["rises"], data["falls"], begin, end)[0] / (end - begin))
            if abs(duty - programmed) > DUTY_TOLERANCE:
                raise MeasureError(f"sw of sro {side} is high {duty:.4f} of the time where {programmed} is programmed")
            reference = two_rate_states(data["crossings"], data["rises"], data["falls"], begin, f_low, f_high, *delays)
            ideal = two_rate_states([end], data["rises"], data["falls"], begin, f_low, f_high, *delays)[0]
            rate = ideal / (end - begin) + state_rate(data["crossings"], reference, begin, end)
            duties.append(duty)
            freqs.append(rate / 10)
            figures[f"sro_{side}_duty_{round(100 * programmed)}"] = duty
        order = np.argsort(duties)
        duty, freq = np.asarray(duties)[order], np.asarray(freqs)[order]
        check_rising(f"sro {side} frequency against duty", duty, freq)
        tables[side] = (duty, freq)
        figures[f"sro_{side}_nonlinearity_pct"] = 100 * float(np.max(np.abs(end_point_departure(duty, freq))))
    return tables, figures


def end_point_departure(duty, freq):
    """Departure of a frequency table from the line through its ends, as a share of the span."""
    return (freq - freq[0] - (freq[-1] - freq[0]) * (duty - duty[0]) / (duty[-1] - duty[0])) / (freq[-1] - freq[0])


def pair_phase_difference(waves, grid):
    """Phase of ring p less that of ring n in cycles on grid, each from its tap crossings at half its ring node."""
    phases = []
    for side in "pn":
        taps = [waves[f"out{side}"]] + [waves[f"xcco.{side}{k}"] for k in range(2, 6)]
        level = mean_over(waves.time, waves[f"ring{side}"], grid[0], grid[-1]) / 2
        phases.append(ring_phase_at(waves.time, taps, level, grid))
    return phases[0] - phases[1]


def dac_lag(waves, vddd, steps=CCO_STEPS):
    """Lag from the sel edge of unit a0 to the change of the pair's phase difference, from lines fitted before and
    after the edge."""
    begin, end = flip_segment(steps)
    edges = find_edges(waves.time, waves["sel"], vddd / 2, 0.1 * vddd / 2)
    rises = edges.rising[(edges.rising > begin - 1e-9) & (edges.rising < begin + 1e-9)]
    if rises.size != 1:
        raise MeasureError(f"sel rose {rises.size} times at the flip, once expected")
    edge = rises[0]
    before = np.linspace(edge - FLIP_BEFORE, edge, 300)
    after = np.linspace(edge + FLIP_AFTER[0], min(edge + FLIP_AFTER[1], end), 300)
    slope_before, offset_before = np.polyfit(before - edge, pair_phase_difference(waves, before), 1)
    slope_after, offset_after = np.polyfit(after - edge, pair_phase_difference(waves, after), 1)
    if abs(slope_after - slope_before) * (FLIP_AFTER[1] - FLIP_AFTER[0]) < 0.05:
        raise MeasureError("the dac unit did not move the pair's phase")
    if slope_after >= slope_before:
        raise MeasureError("moving a unit from ring node p to n did not slow p against n")
    return float((offset_before - offset_after) / (slope_after - slope_before)), float(slope_after - slope_before)


def restore_and_pfd(waves, vddd, steps=CCO_STEPS, span=DELAY_SPAN):
    """Restorer and pfd delays of ring p over the end of the first zero step, where the two rings run together."""
    window = (steps[0][1] - span, steps[0][1])
    if steps[0][0] != 0 or window[0] <= 0:
        raise MeasureError("the staircase must begin with a zero step longer than the delay window")
    tap_level = mean_over(waves.time, waves["ringp"], *window) / 2
    restore = follow_delays(waves.time, waves["outp"], waves["ckp"], tap_level, vddd / 2, window,
                            senses=("falling", "rising"), lead=0.5e-9)
    pfd = follow_delays(waves.time, waves["ckp"], waves["up"], vddd / 2, vddd / 2, window)
    return restore, pfd


def clock_to_da(waves, vddd, window=CLOCK_WINDOW):
    outputs = [waves[f"d{side}{k}"] for side in "ab" for k in range(5)]
    delay, period = clock_to_outputs(waves.time, waves["clk"], outputs, vddd / 2, window, 2e-9)
    if abs(period * FS - 1) > CLOCK_TOLERANCE:
        raise MeasureError(f"the clock runs at {1 / period:.5g} Hz")
    return delay


def pfd_duty(time, up, down, vddd, first_edge=PFD_FIRST_EDGE, periods=PFD_PERIODS, period=PULSE_PERIOD):
    start, stop = first_edge + periods[0] * period, first_edge + periods[1] * period
    return mean_over(time, (up - down) / vddd, start, stop)


def pulse_width(time, values, level, start, stop):
    """Median width of the high pulses that start in start..stop."""
    edges = find_edges(time, values, level, 0.1 * level)
    widths = []
    for rise in edges.rising[(edges.rising >= start) & (edges.rising <= stop)]:
        later = edges.falling[edges.falling > rise]
        if later.size:
            widths.append(later[0] - rise)
    if len(widths) < 3:
        raise MeasureError(f"{len(widths)} pulses in the window, at least 3 needed")
    return float(np.median(widths))


def pfd_range(offsets, duties, reset, period=PULSE_PERIOD):
    """Largest offset below which the duty never falls short of the offset by more than the reset's share.

    A pulse may be compressed by the reset but not lost, so a shortfall beyond reset / period marks a lost edge."""
    order = np.argsort(offsets)
    offsets, duties = np.asarray(offsets)[order], np.asarray(duties)[order]
    allowance = reset / period
    reached = None
    for offset, duty in zip(offsets, duties):
        if offset - duty > allowance or duty - offset > allowance:
            break
        reached = offset
    if reached is None:
        raise MeasureError(f"the pfd loses an edge at {offsets[0]:.2f} cycle already")
    return float(reached)


def pfd_figures(waves, vddd):
    level = vddd / 2
    start = PFD_FIRST_EDGE + PFD_PERIODS[0] * PULSE_PERIOD
    stop = PFD_FIRST_EDGE + PFD_PERIODS[1] * PULSE_PERIOD
    reset = pulse_width(waves.time, waves["up_zero"], level, start, stop)
    duties = {name: pfd_duty(waves.time, waves[f"up_{name}"], waves[f"dn_{name}"], vddd) for name, _ in PFD_CASES}
    if abs(duties["half"] - 0.5) > DUTY_TOLERANCE:
        raise MeasureError(f"the pfd gives a duty of {duties['half']:.4f} at half a period of lag")
    lags = [case for case in PFD_CASES if case[0] != "half"]
    reach = pfd_range([offset for _, offset in lags], [duties[name] for name, _ in lags], reset)
    return reset, reach, duties["half"]


def input_stage(current, node_volts, held_current, rpd=RPD):
    """Conductance into the input node (less the photodiode's resistor) and ring-node current gain of one side.

    held_current is the current of the source that holds the ring node: more photocurrent pulls it down."""
    current, node_volts, held_current = (np.asarray(values, dtype=float) for values in (current, node_volts, held_current))
    if not (current.size == node_volts.size == held_current.size) or current.size < 3:
        raise MeasureError("the input sweep needs three or more points of equal tables")
    check_rising("photodiode current", current, current)
    gm = -1 / np.gradient(node_volts, current) - 1 / rpd
    gain = -np.gradient(held_current, current)
    if np.any(gm <= 0):
        raise MeasureError("the input node rises with photocurrent")
    if np.any((gain < 0.5) | (gain > 1.05)):
        raise MeasureError(f"input gain {' '.join(f'{g:.4g}' for g in gain)} lies outside 0.5 to 1.05")
    return gm, gain


def read_print(path):
    """Values of an ngspice print of single values, as {name: value}."""
    values = {}
    for line in Path(path).read_text().splitlines():
        name, equals, text = line.rpartition(" = ")
        if not equals:
            continue
        try:
            values[name.strip().lower()] = float(text)
        except ValueError:
            raise MeasureError(f"{path}: '{text}' is not a number") from None
    if not values:
        raise MeasureError(f"{path}: no values")
    return values


def dac_units(values):
    """Unit currents of sides a and b, checked against the sources that hold the two outputs."""
    units = {}
    for side in "ab":
        units[side] = np.array([abs(values[f"@n.xdac.x{side}{k}.xm1.nsg13_lv_pmos[ids]"]) for k in range(UNITS)])
    for side, source in (("a", "i(vdacp)"), ("b", "i(vdacn)")):
        held = abs(values[source])
        if abs(units[side].sum() / held - 1) > DAC_TOLERANCE:
            raise MeasureError(f"side {side} units sum to {units[side].sum():.5g} A, its output carries {held:.5g} A")
    return units["a"], units["b"]


def read_table(path):
    """A wrdata file of any scale (frequency, sweep): {name: column}."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data")
    names = [name.lower() for name in lines[0]]
    if any(len(row) != len(names) for row in lines[1:]):
        raise MeasureError(f"{path}: ragged rows")
    try:
        table = np.array(lines[1:], dtype=float)
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    return {name: table[:, k] for k, name in enumerate(names)}


def noise_points(folder, freqs=NOISE_FREQS):
    """Columns of the one-point noise runs, one file and one row per frequency."""
    rows = [read_noise(Path(folder) / f"noise_{value:.6g}.txt") for value in freqs]
    names = set(rows[0])
    if any(set(row) != names for row in rows):
        raise MeasureError("the noise points do not list the same sources")
    columns = {name: np.array([row[name] for row in rows]) for name in names}
    if "frequency" in columns and not np.allclose(columns["frequency"], freqs, rtol=1e-4):
        raise MeasureError("the noise points ran at other frequencies than asked")
    columns["frequency"] = np.asarray(freqs, dtype=float)
    return columns


def noise_spectra(columns, labels, kelvin, rpd):
    """Input-referred density of the tails and dac, of the input sinks, and the photodiode resistor's check."""
    freq = columns.get("frequency")
    if freq is None:
        raise MeasureError("the noise table has no frequency column")
    gain = columns["onoise_spectrum"] / columns["inoise_spectrum"]

    def referred(pattern):
        chosen = [values for name, values in columns.items()
                  if (match := DEVICE.fullmatch(name)) and pattern.match(labels.get(match[1], match[1]))]
        if not chosen:
            raise MeasureError(f"no device matching {pattern.pattern} in the noise table")
        return np.sqrt(np.sum(np.square(chosen), axis=0)) / gain

    if "onoise_rpdp" not in columns:
        raise MeasureError("no onoise_rpdp in the noise table (noisedetail must be set)")
    resistor = columns["onoise_rpdp"] / gain
    expected = thermal_current(rpd, kelvin)
    worst = float(np.max(np.abs(resistor / expected - 1)))
    if worst > NOISE_TOLERANCE:
        raise MeasureError(f"rpdp refers to {resistor.min():.4g}..{resistor.max():.4g} A/rtHz against {expected:.4g} "
                           "from 4kT/R, so the referral to Iin is wrong")
    return freq, referred(ROW_DEVICES), referred(SINK_DEVICES), float(np.median(resistor)), expected


# runs

def deck_text(name, header, netlist, replacements):
    body = (DECKS / f"{name}.sp").read_text()
    title, _, rest = body.partition("\n")
    for key, value in {"$ROOT": str(ROOT), **replacements}.items():
        rest = rest.replace(key, value)
    return f"{title}\n.include {header}\n.include {netlist}\n{rest}"


def start_deck(folder, name, replacements=None, cache=None):
    """Starts one deck in a folder of its own, or copies its outputs from an earlier run of the same inputs."""
    text = deck_text(name, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], replacements or {})
    key = deck_key(text)
    stored = Path(cache or ROOT / "build" / "blocks" / "decks") / f"{name}-{key}"
    if stored.is_dir():
        for path in stored.iterdir():
            shutil.copy2(path, folder / path.name)
        return None
    stall = stored.with_name(stored.name + ".stalled")
    if stall.exists():
        return f"ngspice failed on the {name} deck: {stall.read_text().strip()} (a run of the same inputs)"
    work = folder / f"run_{name}_{key}"
    work.mkdir(parents=True, exist_ok=True)
    (work / f"{name}_run.sp").write_text(text)
    process = subprocess.Popen(["ngspice", "-b", "-o", f"{name}.log", f"{name}_run.sp"], cwd=work,
                               stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True)
    return process, work, stored


def finish_deck(folder, name, started):
    if started is None:
        return
    if isinstance(started, str):
        raise MeasureError(started)
    process, work, stored = started
    _, error = process.communicate()
    log = work / f"{name}.log"
    text = log.read_text(errors="replace") if log.exists() else ""
    trouble = [line for line in text.splitlines()
               if "error" in line.lower() or "too small" in line.lower() or "aborted" in line.lower()]
    if process.returncode or trouble:
        stalls = [line for line in trouble if "too small" in line.lower()]
        if stalls:
            stored.parent.mkdir(parents=True, exist_ok=True)
            stored.with_name(stored.name + ".stalled").write_text(stalls[0] + "\n")
        raise MeasureError(f"ngspice failed on the {name} deck: {(trouble or [error.strip()[:200]])[0]}")
    for path in work.iterdir():
        shutil.copy2(path, folder / path.name)
    scratch = stored.with_name(stored.name + f".{os.getpid()}")
    shutil.copytree(work, scratch, dirs_exist_ok=True)
    try:
        os.replace(scratch, stored)
    except OSError:
        shutil.rmtree(scratch, ignore_errors=True)


SUBCKT = re.compile(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", re.M | re.S | re.I)


def deck_key(text):
    """Digest of what a deck simulates: its own lines, the included files outside their subcircuits, and the
    subcircuits that its instances reach, so that a change in a cell it does not use keeps its key."""
    digest = hashlib.sha256()
    definitions, lines = {}, []
    for line in text.splitlines():
        if line.lower().startswith(".include"):
            content = Path(line.split(None, 1)[1].strip().strip('"')).read_text()
            definitions.update({match[1].lower(): _code(match[0]) for match in SUBCKT.finditer(content)})
            digest.update(_code(SUBCKT.sub("", content)).encode())
        else:
            lines.append(line)
    body = "\n".join(lines)
    digest.update(body.encode())
    reached, waiting = set(), [body]
    while waiting:
        for name in _instances(waiting.pop()):
            if name in definitions and name not in reached:
                reached.add(name)
                waiting.append(definitions[name])
    for name in sorted(reached):
        digest.update(definitions[name].encode())
    return digest.hexdigest()[:16]


def _code(text):
    return "\n".join(line for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*"))


def _instances(text):
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        words = line.split()
        if words and words[0][0] in "xX":
            names = [word.lower() for word in words[1:] if "=" not in word]
            if names:
                yield names[-1]


def run_decks(folder, batch):
    """Runs (name, replacements) decks side by side and waits for all of them."""
    started = [(name, start_deck(folder, name, replacements)) for name, replacements in batch]
    failures = []
    for name, process in started:
        try:
            finish_deck(folder, name, process)
        except MeasureError as error:
            failures.append(str(error))
    if failures:
        raise MeasureError("; ".join(failures))


def simulate(folder):
    folder = Path(folder)
    begin, end = flip_segment(CCO_STEPS)
    cco = {"$STAIR_P": staircase(CCO_STEPS), "$STAIR_N": staircase(CCO_STEPS, sign=-1.0),
           "$STOP": f"{sum(step[1] for step in CCO_STEPS):.6g}", "$MAXSTEP": "100p", "$SELECT": select_pwl(begin, end)}
    process = start_deck(folder, "cco", cco | {"$RELTOL": CCO_RELTOL[0]})
    try:
        noise = {"$NOISE_FREQS": " ".join(f"{value:.6g}" for value in NOISE_FREQS)}
        for name, replacements in (("clock", {}), ("pfd", {}), ("noise", noise)):
            run_decks(folder, [(name, replacements)])
    finally:
        try:
            finish_deck(folder, "cco", process)
        except MeasureError as error:
            # the time step can stall at the bias lines at one corner and not the next
            # (doc/notes/blocks-cco-timestep.md), so a stall is run once more at the tighter tolerance
            if "too small" not in str(error).lower():
                raise
            # the sign-off tool reads ngspice's own words in a bench's output as a failure, so they stay in the log
            print(f"blocks: the cco deck stalled at reltol {CCO_RELTOL[0]} and runs again at {CCO_RELTOL[1]}",
                  file=sys.stderr)
            run_decks(folder, [("cco", cco | {"$RELTOL": CCO_RELTOL[1]})])

    # the dc deck holds the ring nodes where they ran at zero input and mid code
    waves = read_wrdata(folder / "cco_steps.dat")
    _, start, stop = step_windows(CCO_STEPS)[0]
    held = {"$VRINGP": f"{mean_over(waves.time, waves['ringp'], start, stop):.6g}",
            "$VRINGN": f"{mean_over(waves.time, waves['ringn'], start, stop):.6g}"}
    run_decks(folder, [("dc", held)])

    # the sro pair is driven at the rings' own rate, so it waits for the cco deck
    run_decks(folder, [("sro", sro_replacements(pfd_period(cco_tables(waves, CCO_STEPS)[1])))])


def pfd_period(cco_figures):
    """Period of the pfd's pulses at zero input: the rings' mean period at their repeated zero step."""
    return 2.0 / (cco_figures["cco_p_zero_again_hz"] + cco_figures["cco_n_zero_again_hz"])


def sro_replacements(period, schedule=SRO_SCHEDULE):
    drive_a, drive_b = sro_drives(schedule, period)
    stop = sum(segment[2] for segment in schedule) * period + SRO_TAIL
    return {"$DRIVE_A": drive_a, "$DRIVE_B": drive_b, "$STOP": f"{stop:.6g}"}


def measure(folder, corner, vdd, vddd, celsius, netlist):
    folder = Path(folder)
    figures = {}
    kelvin = celsius + 273.15

    cco = read_wrdata(folder / "cco_steps.dat")
    tables, cco_figures = cco_tables(cco, CCO_STEPS)
    figures.update(cco_figures)
    restore, pfd_delay = restore_and_pfd(cco, vddd)
    lag, step = dac_lag(cco, vddd)
    figures.update({"restore_s": restore, "pfd_s": pfd_delay, "dac_to_cco_s": lag, "dac_step_hz": step})

    period = pfd_period(cco_figures)
    sro, sro_found = sro_tables(read_wrdata(folder / "sro_duty.dat"), vdd, vddd, period)
    figures.update(sro_found)
    figures["pfd_period_s"] = period
    switch = (figures["sro_delay_rise_s"] + figures["sro_delay_fall_s"]) / 2
    figures["clk_to_da_s"] = clock_to_da(read_wrdata(folder / "clock.dat"), vddd)
    delay_cco_sro = restore + pfd_delay + switch
    delay_clk_dac = figures["clk_to_da_s"] + lag
    figures["loop_delay_ts"] = (delay_cco_sro + delay_clk_dac) * FS

    reset, reach, half = pfd_figures(read_wrdata(folder / "pfd_cases.dat"), vddd)
    figures["pfd_duty_at_half"] = half

    dac_a, dac_b = dac_units(read_print(folder / "dac_op.txt"))
    gm, gain = [], []
    for side in "pn":
        sweep = read_table(folder / f"input_{side}.dat")
        scale = next(iter(sweep.values()))
        if scale.size != INPUT_CURRENT.size or not np.allclose(scale, INPUT_CURRENT, atol=1e-9):
            raise MeasureError(f"the input sweep of side {side} is not 0 to 24 uA in steps of 2 uA")
        side_gm, side_gain = input_stage(scale, sweep[f"v(in{side})"], sweep[f"i(vhold{side})"])
        gm.append(side_gm)
        gain.append(side_gain)
    figures["input_gain_p_over_n_worst"] = float(np.max(np.abs(gain[0] / gain[1] - 1)))

    operating = read_print(folder / "noise_op.txt")
    spectrum = noise_points(folder)
    freq, rows, sinks, resistor, expected = noise_spectra(spectrum, cco_labels(netlist), kelvin, operating["rpdp_ohm"])
    figures["pd_resistor_a_per_rthz"] = resistor
    figures["pd_expected_a_per_rthz"] = expected

    ring_current = operating["tail"] + operating["dac"] - (ICM + operating["sink"])
    swing = (figures["ring_p_volts"] + figures["ring_n_volts"]) / 2
    f0 = (figures["cco_p_zero_again_hz"] + figures["cco_n_zero_again_hz"]) / 2
    kcco = (slope_at_zero(*tables["p"]) + slope_at_zero(*tables["n"])) / 2
    ring = math.sqrt(2) * ring_limit(ring_current, swing, f0, kcco, kelvin)
    figures.update({"ring_current_a": ring_current, "kcco_hz_per_a": kcco, "ring_pair_a_per_rthz": ring})

    params = {
        "corner": corner, "fs": FS, "icm": ICM, "cpd": CPD,
        "input_current": INPUT_CURRENT, "input_gm": np.mean(gm, axis=0), "input_gain": np.mean(gain, axis=0),
        "cco_p_current": tables["p"][0], "cco_p_freq": tables["p"][1],
        "cco_n_current": tables["n"][0], "cco_n_freq": tables["n"][1],
        "sro_a_duty": sro["a"][0], "sro_a_freq": sro["a"][1],
        "sro_b_duty": sro["b"][0], "sro_b_freq": sro["b"][1],
        "dac_a": dac_a, "dac_b": dac_b,
        "delay_cco_sro": delay_cco_sro, "delay_clk_dac": delay_clk_dac,
        "pfd_reset": reset, "pfd_range": reach,
        "noise_freq": freq, "noise_density": rows, "ring_noise_density": np.sqrt(ring ** 2 + sinks ** 2),
    }
    return params, figures


def write_params(folder, out_path, cache=ROOT / "build" / "blocks"):
    """Simulates the blocks at the environment's corner in folder and writes the parameter file to out_path.

    The loop-gain, model and agreement benches all need the same block runs at a corner, so the results are kept
    under a key made of every input of the runs, and a bench that finds them waits for or reuses them."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    store = Path(cache) / cache_key()
    store.parent.mkdir(parents=True, exist_ok=True)
    with open(store.with_suffix(".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if (store / "figures.json").exists():
            params = model_params.load(store / "block.params", model_params.BLOCK_KEYS)
            figures = json.loads((store / "figures.json").read_text())
            print(f"block parameters reused from {store}", file=sys.stderr)
        else:
            simulate(folder)
            params, figures = measure(folder, os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                                      float(os.environ["SIGNOFF_VDDD"]), float(os.environ["SIGNOFF_TEMP"]),
                                      os.environ["SIGNOFF_NETLIST"])
            scratch = store.with_suffix(".new")
            scratch.mkdir(exist_ok=True)
            write_param_file(scratch / "block.params", params)
            (scratch / "figures.json").write_text(json.dumps(figures))
            os.replace(scratch, store)
    write_param_file(out_path, params)
    return params, figures


def cache_key():
    """Digest of the corner, its header, the cells without their comment lines, the decks and the measurements."""
    digest = hashlib.sha256()
    for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VDDD", "SIGNOFF_TEMP"):
        digest.update(f"{name}={os.environ[name]}\n".encode())
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    digest.update("\n".join(line for line in netlist.splitlines() if not line.startswith("*")).encode())
    sources = [Path(os.environ["SIGNOFF_HEADER"]), *(Path(__file__).with_name(name) for name in MEASUREMENTS),
               *sorted(DECKS.glob("*.sp")), *sorted((ROOT / "spice").glob("*.spice"))]
    for path in sources:
        digest.update(path.read_bytes())
    return digest.hexdigest()[:16]


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m matcid.blocks OUT", file=sys.stderr)
        return 2
    began = time.process_time()
    try:
        folder = Path(os.environ.get("SIGNOFF_DIR", "."))
        _, figures = write_params(folder, argv[1])
    except (KeyError, ValueError, OSError) as error:
        print(f"blocks: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    children = os.times()
    print(f"block_cpu_s = {children.children_user + children.children_system + time.process_time() - began:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
