"""Noise of the tails and DAC at 1 MHz, referred to Iin = Ip - In, and an ideal-ring estimate for the CCO pair."""

import math
import os
import re
import sys
from pathlib import Path

from matcid import MeasureError, report
from matcid.cco_post import pair_frequencies
from matcid.waves import read_params, read_wrdata, require

BOLTZMANN = 1.380649e-23
RING_LIMIT = 7.33  # L(df) >= 7.33 kT/P (f0/df)^2 for an ideal CMOS ring
# the kit's MOS and poly resistors are subcircuits around one device, nsg13_lv_nmos or nr1
DEVICE = re.compile(r"onoise_n\.(\S+)\.n(?:sg13_lv_[np]mos|r\d+)")
TAIL_DEVICES = re.compile(r"xcco\.x(?:m[tc]|rt)")
ROW_DEVICES = re.compile(TAIL_DEVICES.pattern + r"|xdac\.")
SINK_DEVICES = re.compile(r"xcco\.x(?:ms|rs)")
CCO_GROUPS = {
    "tails and cascodes": TAIL_DEVICES,
    "input sinks": SINK_DEVICES,
    "input cascodes": re.compile(r"xcco\.xmi"),
    "ring": re.compile(r"xcco\.xmr"),
    "dummies": re.compile(r"xcco\.dummy"),
}
PD_RESISTORS = ("rpdp", "rpdn")
KNOWN_ANSWER_TOLERANCE = 0.05
WINDOW = (150e-9, 350e-9)
DELTA = 2e-6


def kcco_from_runs(minus, plus, delta=DELTA):
    """Kcco of one ring from the pair at input -delta and +delta: P slows and N speeds up as delta rises.

    minus and plus are (fP, fN). Each ring's current moves by 2 delta between the runs."""
    slope_p = (minus[0] - plus[0]) / (2 * delta)
    slope_n = (plus[1] - minus[1]) / (2 * delta)
    if slope_p <= 0 or slope_n <= 0:
        raise MeasureError(f"a ring runs faster with less current (P {slope_p:.3g}, N {slope_n:.3g} Hz/A)")
    return (slope_p + slope_n) / 2


def read_noise(path):
    """The vectors of 'print all' after a one-point .noise: {name: value}."""
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if " = " not in line:
            continue
        name, _, text = line.rpartition(" = ")
        try:
            values[name.strip()] = float(text)
        except ValueError:
            raise MeasureError(f"{path}:{number}: '{text}' is not a number") from None
    for name in ("onoise_spectrum", "inoise_spectrum"):
        if name not in values:
            raise MeasureError(f"{path}: no {name}")
    return values


def gain(values):
    """Transimpedance from the .noise input source to the output, in V/A."""
    output, referred = values["onoise_spectrum"], values["inoise_spectrum"]
    if not (output > 0 and referred > 0):
        raise MeasureError(f"output and input noise must be positive (onoise {output:g}, inoise {referred:g})")
    return output / referred


def cco_labels(path):
    """{instance path: label} for the devices of the cco pair in the deck's cells, by what they connect to.

    An extracted core numbers its devices anew (x0, x1, ...), so each gets the prefix that its role has in the
    schematic: xcco.xmt tail, xcco.xmc tail cascode, xcco.xrt tail resistor, xcco.xms sink, xcco.xmi input cascode,
    xcco.xmr ring, and xcco.dummy for a device with every terminal on one rail."""
    lines = Path(path).read_text().splitlines()
    starts = [number for number, line in enumerate(lines) if line.split()[:2] == [".subckt", "cco_pair"]]
    if len(starts) != 1:
        raise MeasureError(f"{path}: {len(starts)} subcircuits cco_pair, one expected")
    ports = lines[starts[0]].split()[2:]
    if ports[:6] != ["vdd", "vss", "vbp", "vbc", "vbn", "vbs"]:
        raise MeasureError(f"{path}: cco_pair has ports {' '.join(ports)}")
    labels = {}
    for line in lines[starts[0] + 1:]:
        words = line.split()
        if words and words[0].lower() == ".ends":
            break
        if not words or not words[0][0] in "Xx":
            continue
        name = "xcco." + words[0].lower()
        if "sg13_lv_pmos" in words or "sg13_lv_nmos" in words:
            drain, gate, source = words[1:4]
            role = {"vbp": "xmt", "vbc": "xmc", "vbn": "xms", "vbs": "xmi"}.get(gate, "xmr")
            if drain == gate == source:
                role = "dummy"
        elif "rppd" in words:
            if not {"sp", "sn"} & set(words[1:3]):
                raise MeasureError(f"{path}: resistor {words[0]} is not a tail resistor")
            role = "xrt"
        else:
            raise MeasureError(f"{path}: {words[0]} is neither a MOS device nor an rppd resistor")
        labels[name] = f"xcco.{role}{words[0].lower()}"
    if not labels:
        raise MeasureError(f"{path}: cco_pair has no devices")
    return labels


def selected_input_noise(values, pattern=ROW_DEVICES, group="the tails or the dac", labels=None):
    """Input-referred density of the devices whose instance path, or its label, matches pattern, in A/rtHz."""
    labels = labels or {}
    chosen = [value for name, value in values.items()
              if (match := DEVICE.fullmatch(name)) and pattern.match(labels.get(match[1], match[1]))]
    if not chosen:
        raise MeasureError(f"no device of {group} is in the noise output")
    return math.sqrt(sum(value ** 2 for value in chosen)) / gain(values)


def check_groups(values, labels=None):
    """Fails on a device of the CCO pair that no group takes, so that no noise source drops out unseen."""
    labels = labels or {}
    devices = {match[1] for name in values if (match := DEVICE.fullmatch(name))}
    cco = [device for device in devices if device.startswith("xcco.")]
    if not cco:
        raise MeasureError("no device of the cco pair is in the noise output")
    stray = sorted(device for device in cco
                   if not any(group.match(labels.get(device, device)) for group in CCO_GROUPS.values()))
    if stray:
        raise MeasureError(f"{', '.join(stray)} of the cco pair is in no noise group")


def resistor_input_noise(values, name):
    """Input-referred density of a plain resistor of the deck, in A/rtHz."""
    key = f"onoise_{name}"
    if key not in values:
        raise MeasureError(f"no {key} in the noise output (noisedetail must be set)")
    return values[key] / gain(values)


def thermal_current(resistance, kelvin):
    """sqrt(4kT/R) in A/rtHz."""
    if not (resistance > 0 and kelvin > 0):
        raise MeasureError("resistance and temperature must be positive")
    return math.sqrt(4 * BOLTZMANN * kelvin / resistance)


def check_known_answer(figures, tolerance=KNOWN_ANSWER_TOLERANCE):
    """Fails where a photodiode resistor's referred noise is not its own sqrt(4kT/R)."""
    for name, side in (("rpdp", ""), ("rpdn", "_inn")):
        measured, expected = figures[f"pd_resistor{side}_pa"], figures[f"pd_expected{side}_pa"]
        if not abs(measured / expected - 1) <= tolerance:
            raise MeasureError(f"{name} refers to {measured:.5g} pA/rtHz against {expected:.5g} from 4kT/R, "
                               f"more than {tolerance:.0%} apart, so the referral to Iin is wrong")


def ring_limit(current, swing, f0, kcco, kelvin):
    """Input-referred current density of one ideal ring, in A/rtHz.

    The frequency noise is S_f = 2 L(df) df^2 = 2 * 7.33 kT/P * f0^2, with P the ring's current times its swing,
    and it is referred to the input through Kcco."""
    if min(current, swing, f0, kcco, kelvin) <= 0:
        raise MeasureError("ring current, swing, frequency, gain and temperature must all be positive")
    return math.sqrt(2 * RING_LIMIT * BOLTZMANN * kelvin / (current * swing)) * f0 / kcco


def measure(folder, vddd, celsius):
    folder = Path(folder)
    values = read_noise(folder / "noise.txt")
    labels = cco_labels(folder / "cells.spice")
    check_groups(values, labels)
    ring = read_params(folder / "noise.par")
    resistances = dict(zip(PD_RESISTORS, require(ring, [f"{name}_ohm" for name in PD_RESISTORS], folder / "noise.par")))
    kelvin = celsius + 273.15

    # ring frequencies and gain for the ideal-ring estimate
    runs = [pair_frequencies(read_wrdata(folder / name), vddd, WINDOW) for name in ("ring_minus.dat", "ring_plus.dat")]
    kcco = kcco_from_runs(*runs, delta=DELTA)
    f0 = sum(sum(pair) for pair in runs) / 4
    pair = math.sqrt(2) * ring_limit(ring["ring_current"], ring["ring_voltage"], f0, kcco, kelvin)
    return {
        "in_1mhz": selected_input_noise(values, labels=labels) * 1e12,
        "sinks_1mhz": selected_input_noise(values, SINK_DEVICES, "the input sinks", labels) * 1e12,
        "all_1mhz": values["inoise_spectrum"] * 1e12,
        "ring_1mhz": pair * 1e12,
        "pd_resistor_pa": resistor_input_noise(values, "rpdp") * 1e12,
        "pd_expected_pa": thermal_current(resistances["rpdp"], kelvin) * 1e12,
        "pd_resistor_inn_pa": resistor_input_noise(values, "rpdn") * 1e12,
        "pd_expected_inn_pa": thermal_current(resistances["rpdn"], kelvin) * 1e12,
        "kcco_mhz_per_ua": kcco / 1e12,
        "f0_mhz": f0 / 1e6,
    }


def main():
    figures = {}

    def compute():
        figures.update(measure(os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDDD"]), float(os.environ["SIGNOFF_TEMP"])))
        return figures

    status = report("noise_post", compute)
    if status:
        return status

    # printed first, so that a failed known answer still shows both figures
    try:
        check_known_answer(figures)
    except MeasureError as error:
        print(f"noise_post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
