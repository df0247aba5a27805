import os
import sys
from pathlib import Path

from matcid import MeasureError
from matcid.codes import code_error_pct, ideal_code, mean_code, sample_codes, window
from matcid.power import mean_power_mw
from matcid.pulses import peak_phase
from matcid.slips import count_slips
from matcid.waves import read_params, read_wrdata, require

HALF_SCALE = 20e-6
FIRST_CLOCK = 32
LAST_CLOCK = 95
SAMPLE_DELAY = 0.6
PFD_DELAY = 0.5e-9
BAND = 0.1
MIN_CCO_EDGES = 16
BITS = 5


def measure(folder):
    folder = Path(folder)
    params_path = folder / "loop.par"
    params = read_params(params_path)
    step, iu, vdd, vddd, t_step, ts = require(params, ["step", "iu", "vdd", "vddd", "t_step", "ts"], params_path)
    if not ts > 0:
        raise MeasureError(f"{params_path}: ts must be positive")

    waves = read_wrdata(folder / "loop.dat")
    time = waves.time
    level = vddd / 2
    band = BAND * vddd

    # output code
    codes = sample_codes(
        time,
        waves["v(clk)"],
        [waves[f"v(da{bit})"] for bit in range(BITS)],
        [waves[f"v(db{bit})"] for bit in range(BITS)],
        level,
        band,
        SAMPLE_DELAY * ts,
    )
    iin = step * HALF_SCALE
    mean = mean_code(codes, t_step, FIRST_CLOCK, LAST_CLOCK)
    ideal = ideal_code(iin, iu)

    # cycle slips
    slips = count_slips(
        time,
        waves["v(ckp)"],
        waves["v(ckn)"],
        waves["v(up)"],
        waves["v(dn)"],
        t_step,
        level,
        band,
        PFD_DELAY,
        MIN_CCO_EDGES,
    )

    # widest PFD pulse after the step
    peak = peak_phase(time, waves["v(ckp)"], waves["v(ckn)"], waves["v(up)"], waves["v(dn)"], t_step, level, band,
                      MIN_CCO_EDGES)

    # supply power over the same clocks
    clocks = window(codes.clock_edges, t_step, FIRST_CLOCK, LAST_CLOCK)
    start = codes.clock_edges[clocks[0]]
    stop = codes.clock_edges[clocks[-1]] + ts
    power = mean_power_mw(time, [(waves["i(vvdd)"], vdd), (waves["i(vvddd)"], vddd)], start, stop)

    figures = {
        "code_error_pct": code_error_pct(mean, iin, iu),
        "slips": slips.count,
        "peak_phase_cycles": peak.cycles,
        "power_mw": power,
        "mean_code": mean,
        "ideal_code": ideal,
        "iu_ua": iu * 1e6,
        "peak_up_cycles": peak.up_cycles,
        "peak_dn_cycles": peak.dn_cycles,
        "cco_period_ns": peak.period * 1e9,
    }
    return figures, slips.times, peak


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("loop_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        figures, slip_times, peak = measure(folder)
    except (MeasureError, OSError) as error:
        print(f"loop_post: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for instant in slip_times:
        print(f"loop_post: slip at {instant:.6g} s", file=sys.stderr)
    print(f"loop_post: widest pulse on {peak.output.upper()} from {peak.start:.6g} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
