"""Splits the in-band error of a transistor tone record between the CCO path and the SRO path.

Each path is held to its ideal on the run's own waveforms. The CCO pair's phase difference, read from the restored
ring edges at each clock, must advance by a constant plus a gain on the input current and on the last two codes;
what a least-squares fit leaves is an error at the loop's input, which reaches the output unshaped. Each SRO must
advance by its low rate plus its span times the time its PFD output was high, shifted by its switching delay; what
that fit leaves is an error after the first integrator, which reaches the output through (1 - z^-1) / (1 - (1 - g)
z^-1). The SRO part holds the loop's own quantisation noise too, which only the continuous ring phase would
separate, and the two parts are not independent, so they do not add up to the record's error.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

from matcid import MeasureError, report, tone
from matcid.codes import sample_counts
from matcid.edges import cycle_phase, find_edges, rising
from matcid.loop_post import BITS, SAMPLE_DELAY
from matcid.waves import read_params, read_wrdata, require

BAND = 0.1
STATES = 10
SWITCH_DELAYS = np.arange(0.0, 1.01e-9, 25e-12)


def high_time(edges, starts, stops):
    """Time for which a logic signal is high inside each interval [start, stop]."""
    rises, falls = np.asarray(edges.rising, dtype=float), np.asarray(edges.falling, dtype=float)
    starts, stops = np.asarray(starts, dtype=float), np.asarray(stops, dtype=float)
    if edges.initial_high:
        # any start before every interval will do, since only differences of high time are taken
        rises = np.insert(rises, 0, min(starts.min(), falls[0] if falls.size else starts.min()))
    if falls.size and rises.size and falls[0] < rises[0]:
        raise MeasureError("a falling edge comes before the first rising edge of a signal that starts low")
    if not rises.size - 1 <= falls.size <= rises.size:
        raise MeasureError("rising and falling edges do not alternate")
    ends = np.append(falls, np.inf) if falls.size < rises.size else falls
    if np.any(ends < rises):
        raise MeasureError("rising and falling edges do not alternate")

    def before(instants):
        # high time of every pulse up to each instant
        instants = np.asarray(instants, dtype=float)[:, None]
        return np.clip(np.minimum(instants, ends) - rises, 0.0, None).sum(axis=1)

    return before(stops) - before(starts)


def fit_residual(target, regressors):
    """Least-squares coefficients of target on the regressors (a constant added), and what the fit leaves."""
    basis = np.column_stack([np.ones(len(target))] + list(regressors))
    coefficients, *_ = np.linalg.lstsq(basis, target, rcond=None)
    return coefficients, target - basis @ coefficients


def sro_error(advance, edges, clock_edges, delays=SWITCH_DELAYS):
    """Fit of one SRO's states per clock to its low rate and span, over a range of switching delays.

    advance[k] counts the states between clock_edges[k] and clock_edges[k + 1]. Gives the delay, the states per
    clock at sw low, the states per second of sw high and the error left in each clock.
    """
    advance = np.asarray(advance, dtype=float)
    if advance.size != len(clock_edges) - 1 or advance.size < 8:
        raise MeasureError("need one advance for each of at least eight clock intervals")
    best = None
    for delay in delays:
        high = high_time(edges, clock_edges[:-1] - delay, clock_edges[1:] - delay)
        coefficients, residual = fit_residual(advance, [high])
        if best is None or np.sum(residual ** 2) < np.sum(best[2] ** 2):
            best = (delay, coefficients, residual)
    delay, (low, span), residual = best
    return delay, low, span, residual


def shaped(error, loop_gain):
    """An error added after the first integrator, as the output sees it: (1 - z^-1) / (1 - (1 - g) z^-1)."""
    if not 0 < loop_gain < 2:
        raise MeasureError(f"loop gain {loop_gain:g} is outside 0 to 2")
    out = np.zeros(len(error))
    previous_in = previous_out = 0.0
    for index, value in enumerate(error):
        previous_out = value - previous_in + (1 - loop_gain) * previous_out
        previous_in = value
        out[index] = previous_out
    return out


def cco_error(phase_difference, input_current, codes):
    """Fit of the pair's phase advance per clock to the input and the last two codes, referred to codes.

    phase_difference[k] is P less N at clock edge k, input_current[k] the mean input from edge k to edge k + 1 and
    codes[k] the code sampled at edge k, which the DAC holds over most of that interval and the start of the next.
    Gives the fit's coefficients and the error in codes at the loop's input.
    """
    phase_difference = np.asarray(phase_difference, dtype=float)
    count = phase_difference.size - 1
    if count < 8 or len(input_current) != count or len(codes) != count:
        raise MeasureError("need the phase at one more clock than the inputs and codes, over at least eight clocks")
    advance = np.diff(phase_difference)[1:]
    current = np.asarray(input_current, dtype=float)[1:]
    codes = np.asarray(codes, dtype=float)
    coefficients, residual = fit_residual(advance, [current, codes[1:], codes[:-1]])
    per_code = coefficients[2] + coefficients[3]
    if per_code == 0:
        raise MeasureError("the codes move the pair's phase not at all")
    return coefficients, np.concatenate([[0.0], residual / -per_code])


def pulling(phase_difference, referred):
    """Part of the referred error that follows the pair's phase difference, as one ring pulling the other does.

    Fits the error of each clock to the sine and cosine of the phase difference and of its double over that clock;
    gives the amplitude of the first harmonic in the error's own unit and the error that the fit leaves.
    """
    phase_difference = np.asarray(phase_difference, dtype=float)
    referred = np.asarray(referred, dtype=float)
    if referred.size != phase_difference.size - 1 or referred.size < 8:
        raise MeasureError("need the phase at one more clock than the error, over at least eight clocks")
    angle = np.pi * (phase_difference[:-1] + phase_difference[1:])
    regressors = [np.sin(angle), np.cos(angle), np.sin(2 * angle), np.cos(2 * angle)]
    coefficients, left = fit_residual(referred, regressors)
    return float(np.hypot(coefficients[1], coefficients[2])), left


def split(folder, loop_gain, band=2e6):
    """In-band error power of the record, of its CCO path and of its SRO path, in codes squared."""
    folder = Path(folder)
    params_path = folder / "tone.par"
    params = read_params(params_path)
    vddd, tstart, ts, ftone, amplitude, clocks = require(
        params, ["vddd", "tstart", "ts", "ftone", "amplitude", "clocks"], params_path)
    clocks = int(round(clocks))
    waves = read_wrdata(folder / "tone.dat")
    level, threshold_band = vddd / 2, BAND * vddd
    time = waves.time

    clock_edges, count_a, count_b = sample_counts(
        time, waves["v(clk)"], [waves[f"v(da{bit})"] for bit in range(BITS)],
        [waves[f"v(db{bit})"] for bit in range(BITS)], level, threshold_band, SAMPLE_DELAY * ts)
    first = int(np.searchsorted(clock_edges, tstart, side="left"))
    if first < 1 or first + clocks > clock_edges.size:
        raise MeasureError(f"the trace holds no clock before the tone or fewer than {clocks} from it")
    window = slice(first, first + clocks)
    edges = clock_edges[first - 1 : first + clocks]
    codes = (count_b - count_a)[window]
    fs = 1 / ts

    figures = tone.figures(codes, fs, ftone, band)
    bins = tone.kept_bins(clocks, fs, ftone, band)

    # sro path: the states counted at clock k are those from clock k - 1 to k
    sro = {}
    for side, count, output in (("a", count_a, "v(up)"), ("b", count_b, "v(dn)")):
        found = sro_error(count[window], find_edges(time, waves[output], level, threshold_band), edges)
        sro[side] = found
    sro_part = shaped(sro["b"][3] - sro["a"][3], loop_gain)

    # cco path: the input is the deck's sine, the record's first clock is the tone's start
    difference = (cycle_phase(rising(time, waves["v(ckp)"], level, threshold_band), edges)
                  - cycle_phase(rising(time, waves["v(ckn)"], level, threshold_band), edges))
    middle = 0.5 * (edges[:-1] + edges[1:]) - tstart
    current = 2 * amplitude * np.sin(2 * np.pi * ftone * middle)
    coefficients, cco_part = cco_error(difference, current, (count_b - count_a)[first - 1 : first + clocks - 1])
    pulled, _ = pulling(difference, cco_part)

    signal = figures["amplitude"] ** 2 / 2
    level_db = lambda power: float(10 * np.log10(power / signal))
    return {
        "sndr_db": figures["sndr_db"],
        "total_dbc": level_db(figures["error_power"]),
        "cco_path_dbc": level_db(tone.band_power(cco_part, bins)),
        "cco_pulling_codes": pulled,
        "sro_path_dbc": level_db(tone.band_power(sro_part, bins)),
        "cco_hd2_dbc": float(20 * np.log10(tone.fit(cco_part, fs, ftone, 3)[0][1] / figures["amplitude"])),
        "cco_hd3_dbc": float(20 * np.log10(tone.fit(cco_part, fs, ftone, 3)[0][2] / figures["amplitude"])),
        "cco_codes_per_cycle": float(-1 / (coefficients[2] + coefficients[3])),
        "sro_a_delay_ps": sro["a"][0] * 1e12,
        "sro_b_delay_ps": sro["b"][0] * 1e12,
        "sro_a_low_states": float(sro["a"][1]),
        "sro_b_low_states": float(sro["b"][1]),
        "sro_a_span_mhz": float(sro["a"][2] / STATES / 1e6),
        "sro_b_span_mhz": float(sro["b"][2] / STATES / 1e6),
        "sro_a_error_rms": float(np.std(sro["a"][3])),
        "sro_b_error_rms": float(np.std(sro["b"][3])),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m matcid.tone_split")
    parser.add_argument("folder", help="run folder of the tone deck")
    parser.add_argument("--loop-gain", type=float, required=True, help="the corner's G.H.Ts^2")
    options = parser.parse_args(argv)
    return report("tone_split", lambda: split(options.folder, options.loop_gain))


if __name__ == "__main__":
    sys.exit(main())
