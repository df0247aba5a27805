"""Input-referred noise of the tails and DAC at 1 MHz, and an ideal-ring estimate for the CCO pair."""

import math
import os
import re
import sys
from pathlib import Path

from matcid import MeasureError, report
from matcid.cco_post import WINDOW
from matcid.frequency import frequency
from matcid.loopgain import DELTA, kcco_from_runs
from matcid.waves import read_params, read_wrdata

BOLTZMANN = 1.380649e-23
RING_LIMIT = 7.33  # L(df) >= 7.33 kT/P (f0/df)^2 for an ideal CMOS ring
DEVICE = re.compile(r"onoise_n\.(\S+)\.nsg13_lv_[np]mos")
ROW_DEVICES = re.compile(r"xcco\.xm[tc][pn]|xdac\.")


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


def selected_input_noise(values, pattern=ROW_DEVICES):
    """Input-referred density of the devices whose instance path matches pattern, in A/rtHz."""
    gain = values["onoise_spectrum"] / values["inoise_spectrum"]
    chosen = [value for name, value in values.items() if (match := DEVICE.fullmatch(name)) and pattern.match(match[1])]
    if not chosen:
        raise MeasureError("no device of the tails or the dac is in the noise output")
    return math.sqrt(sum(value ** 2 for value in chosen)) / gain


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
    ring = read_params(folder / "noise.par")
    level = vddd / 2
    runs = []
    for name in ("ring_minus.dat", "ring_plus.dat"):
        waves = read_wrdata(folder / name)
        runs.append(tuple(frequency(waves.time, waves[side], level, 0.1 * level, *WINDOW, 10) for side in ("ckp", "ckn")))
    kcco = kcco_from_runs(*runs, delta=DELTA)
    f0 = sum(sum(pair) for pair in runs) / 4
    pair = math.sqrt(2) * ring_limit(ring["ring_current"], ring["ring_voltage"], f0, kcco, celsius + 273.15)
    return {
        "in_1mhz": selected_input_noise(values) * 1e12,
        "all_1mhz": values["inoise_spectrum"] * 1e12,
        "ring_1mhz": pair * 1e12,
        "kcco_mhz_per_ua": kcco / 1e12,
        "f0_mhz": f0 / 1e6,
    }


def main():
    return report("noise_post", lambda: measure(os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDDD"]), float(os.environ["SIGNOFF_TEMP"])))


if __name__ == "__main__":
    sys.exit(main())
