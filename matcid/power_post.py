import os
import sys
from pathlib import Path

from matcid import MeasureError, report
from matcid.power import mean_power_mw
from matcid.waves import read_params, read_wrdata, require

# figure, source and rail of each block
BLOCKS = (
    ("cco_uw", "i(vcco)", "vdd"),
    ("bias_uw", "i(vbias)", "vdd"),
    ("dac_uw", "i(vdac)", "vdd"),
    ("dac_driver_uw", "i(vdacd)", "vddd"),
    ("sro_a_uw", "i(vsroa)", "vdd"),
    ("sro_b_uw", "i(vsrob)", "vdd"),
    ("restorers_uw", "i(vrestore)", "vddd"),
    ("pfd_uw", "i(vpfd)", "vddd"),
    ("bank_uw", "i(vbank)", "vddd"),
    ("clock_uw", "i(vclock)", "vddd"),
)
MAIN = (("i(vvdd)", "vdd"), ("i(vvddd)", "vddd"))
MIN_CLOCKS = 32
TOLERANCE_PCT = 1.0


def measure(folder):
    folder = Path(folder)
    params_path = folder / "power.par"
    params = read_params(params_path)
    vdd, vddd, ts, start, stop = require(params, ["vdd", "vddd", "ts", "t_start", "t_stop"], params_path)
    if not ts > 0:
        raise MeasureError(f"{params_path}: ts must be positive")
    if stop - start < (MIN_CLOCKS - 1e-6) * ts:
        raise MeasureError(f"{params_path}: window of {(stop - start) / ts:.3g} clocks, at least {MIN_CLOCKS} needed")
    volts = {"vdd": vdd, "vddd": vddd}

    waves = read_wrdata(folder / "power.dat")
    time = waves.time

    # each block from its own source
    figures = {}
    for name, source, supply in BLOCKS:
        power = mean_power_mw(time, [(waves[source], volts[supply])], start, stop) * 1e3
        if not power > 0:
            raise MeasureError(f"{source} draws {power:.4g} uW, so its sign or wiring is wrong")
        figures[name] = power
    total = sum(figures.values())

    # the main sources carry every block, so the parts must add up to them
    supply = mean_power_mw(time, [(waves[source], volts[rail]) for source, rail in MAIN], start, stop) * 1e3
    if not supply > 0:
        raise MeasureError(f"the main sources deliver {supply:.4g} uW")
    difference = 100 * (total - supply) / supply
    if abs(difference) > TOLERANCE_PCT:
        raise MeasureError(f"the blocks add up to {total:.4g} uW, the main sources give {supply:.4g} uW "
                           f"({difference:+.3g}%)")

    figures["total_uw"] = total
    figures["supply_uw"] = supply
    figures["difference_pct"] = difference
    figures["window_clocks"] = (stop - start) / ts
    return figures


def main():
    return report("power_post", lambda: measure(os.environ["SIGNOFF_DIR"]))


if __name__ == "__main__":
    sys.exit(main())
