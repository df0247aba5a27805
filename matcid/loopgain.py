"""Loop gain of the modulator from block simulations at one corner (command bench)."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from matcid import MeasureError, report
from matcid.frequency import frequency
from matcid.waves import read_wrdata

FS = 160e6
DELTA = 2e-6
CCO_WINDOW = (60e-9, 200e-9)
SRO_WINDOW = (150e-9, 500e-9)


def loop_gain(kcco, iu, f_low, f_high, ts=1 / FS):
    """g = Kcco * 2 Iu * 10 (fH - fL) * Ts^2, with Kcco in Hz/A of one ring and 10 states a period."""
    return kcco * 2 * iu * 10 * (f_high - f_low) * ts ** 2


def kcco_from_runs(minus, plus, delta=DELTA):
    """Kcco of one ring from the pair at input -delta and +delta: P slows and N speeds up as delta rises.

    minus and plus are (fP, fN). Each ring's current moves by 2 delta between the runs."""
    slope_p = (minus[0] - plus[0]) / (2 * delta)
    slope_n = (plus[1] - minus[1]) / (2 * delta)
    if slope_p <= 0 or slope_n <= 0:
        raise MeasureError(f"a ring runs faster with less current (P {slope_p:.3g}, N {slope_n:.3g} Hz/A)")
    return (slope_p + slope_n) / 2


def _simulate(folder, root, part):
    body = (root / "benches" / f"loopgain_{part}.sp").read_text().replace("$ROOT", str(root))
    deck = folder / f"loopgain_{part}_run.sp"
    deck.write_text(f"loop gain, {part}\n"
                    f".include {os.environ['SIGNOFF_HEADER']}\n"
                    f".include {os.environ['SIGNOFF_NETLIST']}\n"
                    f"{body}\n.end\n")
    log = folder / f"loopgain_{part}.log"
    done = subprocess.run(["ngspice", "-b", "-o", log.name, deck.name], cwd=folder, capture_output=True, text=True)
    text = log.read_text(errors="replace") if log.exists() else ""
    trouble = [line for line in text.splitlines() if "error" in line.lower()]
    if done.returncode or trouble:
        raise MeasureError(f"ngspice failed on the {part} deck: {(trouble or [done.stderr.strip()[:200]])[0]}")


def measure(folder, vdd, vddd):
    folder = Path(folder)
    minus, plus = (read_wrdata(folder / f"lg_cco_{name}.dat") for name in ("minus", "plus"))
    sro = read_wrdata(folder / "lg_sro.dat")

    def freq(waves, name, level, periods, window=CCO_WINDOW):
        return frequency(waves.time, waves[name], level, 0.1 * level, *window, periods)

    rings = [(freq(w, "ckp", vddd / 2, 10), freq(w, "ckn", vddd / 2, 10)) for w in (minus, plus)]
    kcco = kcco_from_runs(*rings)
    f_low = freq(sro, "pha0", vdd / 2, 4, SRO_WINDOW)
    f_high = freq(sro, "phb0", vdd / 2, 4, SRO_WINDOW)
    currents = []
    for waves in (minus, plus):
        inside = (waves.time >= CCO_WINDOW[0]) & (waves.time <= CCO_WINDOW[1])
        for unit in ("xa0", "xb0"):
            currents.append(abs(np.mean(waves[f"@n.xdac.{unit}.xm1.nsg13_lv_pmos[ids]"][inside])))
    iu = float(np.mean(currents))
    return {
        "kcco_mhz_per_ua": kcco / 1e12,
        "fl_fs": f_low / FS,
        "fh_fs": f_high / FS,
        "iu_ua": iu * 1e6,
        "ghts2": loop_gain(kcco, iu, f_low, f_high),
    }


def _run():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd, vddd = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDD"])
    for part in ("cco", "sro"):
        _simulate(folder, Path.cwd(), part)
    return measure(folder, vdd, vddd)


def main():
    return report("loopgain", _run)


if __name__ == "__main__":
    sys.exit(main())
