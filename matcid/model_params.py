"""Parameter file of the modulator model, one per corner, written by the block benches."""

import math

import numpy as np

from matcid import MeasureError

SCALARS = ("fs", "icm", "cpd", "delay_cco_sro", "delay_clk_dac", "pfd_reset", "pfd_range")
TABLES = (
    ("input_current", "input_gm", "input_gain"),
    ("cco_p_current", "cco_p_freq"),
    ("cco_n_current", "cco_n_freq"),
    ("sro_a_duty", "sro_a_freq"),
    ("sro_b_duty", "sro_b_freq"),
    ("noise_freq", "noise_density", "ring_noise_density"),
)
UNITS = ("dac_a", "dac_b")
BLOCK_KEYS = ("corner",) + SCALARS + tuple(key for group in TABLES for key in group) + UNITS

# sro state error under the loop's own pulse trains: the edges of the duty bands and of the phase bands, the mean
# error of each cell (duty band by phase band, row by row), and the rms of what the table leaves, each in states per
# clock
SRO_ERROR_KEYS = ("sro_error_duty", "sro_error_phase", "sro_error_table", "sro_a_error_residual",
                  "sro_b_error_residual")
SRO_ERROR_SPANS = {"sro_error_duty": 1.0, "sro_error_phase": 2.0}
KEYS = BLOCK_KEYS + SRO_ERROR_KEYS

# smallest table sizes and the span each abscissa must cover
COVERAGE = {
    "input_current": (7, 0.0, 24e-6),
    "cco_p_current": (9, -50e-6, 50e-6),
    "cco_n_current": (9, -50e-6, 50e-6),
    "sro_a_duty": (9, 0.0, 1.0),
    "sro_b_duty": (9, 0.0, 1.0),
    "noise_freq": (2, 10e3, 100e6),
}
STATES = 10
UNITS_PER_SIDE = 5
EXCESS_ORDER = 2


def parse(text, source="parameter file", keys=KEYS):
    """Keys and values of a parameter file; every one of keys must be present exactly once."""
    found = {}
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        key, equals, value = line.partition("=")
        key, words = key.strip(), value.split()
        where = f"{source} line {number}"
        if not equals or not key or not words:
            raise MeasureError(f"{where}: expected 'key = value', got '{raw.strip()}'")
        if key not in keys:
            raise MeasureError(f"{where}: unknown key '{key}'")
        if key in found:
            raise MeasureError(f"{where}: '{key}' is given twice")
        if key == "corner":
            if len(words) != 1:
                raise MeasureError(f"{where}: corner must be one word")
            found[key] = words[0]
            continue
        try:
            numbers = np.array([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{where}: '{key}' has a value that is not a number") from None
        if not np.all(np.isfinite(numbers)):
            raise MeasureError(f"{where}: '{key}' has a value that is not finite")
        found[key] = numbers

    missing = [key for key in keys if key not in found]
    if missing:
        raise MeasureError(f"{source}: missing {', '.join(missing)}")
    params = _check(found, source)
    if "sro_error_table" in keys:
        params.update(_check_sro_error(found, source))
    return params


def load(path, keys=KEYS):
    with open(path) as handle:
        return parse(handle.read(), str(path), keys)


def _check(found, source):
    params = {"corner": found["corner"]}
    for key in SCALARS:
        if found[key].size != 1:
            raise MeasureError(f"{source}: {key} must be one value")
        params[key] = float(found[key][0])
        if params[key] <= 0 and key != "delay_cco_sro":
            raise MeasureError(f"{source}: {key} must be positive")
    if params["delay_cco_sro"] < 0:
        raise MeasureError(f"{source}: delay_cco_sro is negative")
    if not 0.5 < params["pfd_range"] <= 1:
        raise MeasureError(f"{source}: pfd_range {params['pfd_range']:g} is not a fraction of a cycle near 1")

    for group in TABLES:
        lengths = {key: found[key].size for key in group}
        if len(set(lengths.values())) != 1:
            raise MeasureError(f"{source}: tables of unequal length: {lengths}")
        abscissa = found[group[0]]
        if np.any(np.diff(abscissa) <= 0):
            raise MeasureError(f"{source}: {group[0]} must rise strictly")
        points, low, high = COVERAGE[group[0]]
        if abscissa.size < points or abscissa[0] > low or abscissa[-1] < high:
            raise MeasureError(f"{source}: {group[0]} needs {points} or more points over {low:g} to {high:g}")
        for key in group:
            params[key] = found[key]

    for key in ("input_gm", "cco_p_freq", "cco_n_freq", "sro_a_freq", "sro_b_freq", "noise_density",
                "ring_noise_density"):
        if np.any(params[key] <= 0):
            raise MeasureError(f"{source}: {key} must be positive")
    for key in UNITS:
        if found[key].size != UNITS_PER_SIDE or np.any(found[key] <= 0):
            raise MeasureError(f"{source}: {key} must hold {UNITS_PER_SIDE} positive unit currents")
        params[key] = found[key]
    return params


def _check_sro_error(found, source):
    params = {}
    for key, span in SRO_ERROR_SPANS.items():
        edges = found[key]
        if edges.size < 2 or np.any(np.diff(edges) <= 0) or edges[0] != 0 or edges[-1] != span:
            raise MeasureError(f"{source}: {key} must rise strictly from 0 to {span:g}")
        params[key] = edges
    cells = (params["sro_error_duty"].size - 1) * (params["sro_error_phase"].size - 1)
    table = found["sro_error_table"]
    if table.size != cells or np.any(np.abs(table) >= 1):
        raise MeasureError(f"{source}: sro_error_table must hold {cells} errors of less than one state")
    params["sro_error_table"] = table
    for key in ("sro_a_error_residual", "sro_b_error_residual"):
        if found[key].size != 1 or not 0 <= found[key][0] < 1:
            raise MeasureError(f"{source}: {key} must be one rms of 0 to 1 state")
        params[key] = float(found[key][0])
    return params


def slope_at(x, y, at=0.0):
    """Slope of a table at one abscissa: a central difference at a table point, else the chord around it."""
    index = int(np.clip(np.searchsorted(x, at), 1, x.size - 1))
    if x[index] == at and index + 1 < x.size:
        return (y[index + 1] - y[index - 1]) / (x[index + 1] - x[index - 1])
    return (y[index] - y[index - 1]) / (x[index] - x[index - 1])


def sro_line(duty, freq):
    """Least-squares line of SRO frequency against UP duty, given as the frequencies at duty 0 and 1."""
    slope, offset = np.polyfit(duty, freq, 1)
    return offset, offset + slope


def sro_ends(duty, freq):
    """fL and fH at the ends of an SRO table and its excess over the line between them, Hz."""
    low, high = float(freq[0]), float(freq[-1])
    return low, high, freq - low - (high - low) * duty


def sro_excess(duty, freq, order=EXCESS_ORDER):
    """fL, fH and the excess over the line between them that the model applies: the least-squares polynomial of
    order through the table's inner departures, zero at the ends.

    Each inner point is the mean of a few pulses, so it scatters with the SRO's own state error (about 1% of
    fH - fL), which the model draws apart; taken point by point, that scatter would act as a static nonlinearity."""
    low, high, excess = sro_ends(duty, freq)
    inner = (duty > 0) & (duty < 1)
    if np.count_nonzero(inner) <= order:
        raise MeasureError(f"an sro table needs more than {order} inner duties")
    fitted = np.polyval(np.polyfit(duty[inner], excess[inner], order), duty)
    return low, high, np.where(inner, fitted, 0.0)


def kcco(params):
    """Mean df/dI of the two rings at their mid-code current, Hz/A."""
    return 0.5 * (slope_at(params["cco_p_current"], params["cco_p_freq"])
                  + slope_at(params["cco_n_current"], params["cco_n_freq"]))


def unit_current(params):
    return float(np.mean(np.concatenate([params["dac_a"], params["dac_b"]])))


def sro_lines(params):
    """fL and fH of each SRO's duty line, side a then b."""
    return [sro_line(params[f"sro_{side}_duty"], params[f"sro_{side}_freq"]) for side in "ab"]


def gain(kcco_hz_per_a, iu, span, fs):
    """g = Kcco * 2 Iu * 10 (fH - fL) * Ts^2, with Kcco of one ring and 10 SRO states a period."""
    return kcco_hz_per_a * 2 * iu * STATES * span / fs ** 2


def loop_gain(params, kcco_scale=1.0):
    """g from the tables: Kcco at mid code, the mean unit current and the mean span of the SRO lines."""
    low, high = np.mean(sro_lines(params), axis=0)
    return gain(kcco_scale * kcco(params), unit_current(params), high - low, params["fs"])


def codes_per_cycle(params, kcco_scale=1.0):
    """Codes of d that move the CCO phase difference by one cycle in one clock."""
    return params["fs"] / (kcco_scale * kcco(params) * 2 * unit_current(params))


def transfer(params):
    """Ring-node current change against the photodiode current of one side, relative to icm."""
    current, gain = params["input_current"], params["input_gain"]
    cumulative = np.concatenate([[0.0], np.cumsum(0.5 * (gain[1:] + gain[:-1]) * np.diff(current))])
    return current, cumulative - np.interp(params["icm"], current, cumulative)


NO_SRO_ERROR = {"sro_error_duty": np.array([0.0, 1.0]), "sro_error_phase": np.array([0.0, 2.0]),
                "sro_error_table": np.array([0.0]), "sro_a_error_residual": 0.0, "sro_b_error_residual": 0.0}


def flat_text(params, sro_error=True):
    """The model's own input: each block is a name, a count and the values, in the order the model reads them.

    Without sro_error the error table is a single cell of zero, for runs that carry no SRO state error."""
    if sro_error:
        missing = [key for key in SRO_ERROR_KEYS if key not in params]
        if missing:
            raise MeasureError(f"no sro state error in the parameters ({', '.join(missing)})")
    else:
        params = params | NO_SRO_ERROR
    current, node = transfer(params)
    a_low, a_high, a_excess = sro_excess(params["sro_a_duty"], params["sro_a_freq"])
    b_low, b_high, b_excess = sro_excess(params["sro_b_duty"], params["sro_b_freq"])
    blocks = [
        ("fs", [params["fs"]]), ("icm", [params["icm"]]), ("cpd", [params["cpd"]]),
        ("input_current", params["input_current"]), ("input_gm", params["input_gm"]),
        ("transfer_current", current), ("transfer_node", node),
        ("cco_p_current", params["cco_p_current"]), ("cco_p_freq", params["cco_p_freq"]),
        ("cco_n_current", params["cco_n_current"]), ("cco_n_freq", params["cco_n_freq"]),
        ("sro_a_low", [a_low]), ("sro_a_high", [a_high]), ("sro_b_low", [b_low]), ("sro_b_high", [b_high]),
        ("sro_a_duty", params["sro_a_duty"]), ("sro_a_excess", a_excess),
        ("sro_b_duty", params["sro_b_duty"]), ("sro_b_excess", b_excess),
        ("sro_error_duty", params["sro_error_duty"]), ("sro_error_phase", params["sro_error_phase"]),
        ("sro_error_table", params["sro_error_table"]),
        ("sro_a_error_residual", [params["sro_a_error_residual"]]),
        ("sro_b_error_residual", [params["sro_b_error_residual"]]),
        ("dac_a", params["dac_a"]), ("dac_b", params["dac_b"]),
        ("delay_cco_sro", [params["delay_cco_sro"]]), ("delay_clk_dac", [params["delay_clk_dac"]]),
        ("pfd_reset", [params["pfd_reset"]]), ("pfd_range", [params["pfd_range"]]),
    ]
    lines = []
    for name, values in blocks:
        values = [float(value) for value in values]
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{name} is not finite")
        lines.append(f"{name} {len(values)} " + " ".join(f"{value:.10e}" for value in values))
    return "\n".join(lines) + "\n"
