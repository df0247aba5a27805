import os
import sys
from pathlib import Path

import numpy as np

from matcid import MeasureError, report, tone
from matcid.codes import sample_codes
from matcid.loop_post import BITS, PFD_DELAY, SAMPLE_DELAY
from matcid.slips import count_slips
from matcid.waves import read_params, read_wrdata, require

BAND = 0.1
CODES_FILE = "codes.txt"


def write_codes(path, codes, header):
    Path(path).write_text(f"# {header}\n" + "\n".join(str(int(code)) for code in codes) + "\n")


def read_codes(path, count=None):
    """Codes of a tone record, one a line; refuses a short or garbled file."""
    values = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if line.startswith("#") or not line.strip():
            continue
        try:
            values.append(int(line))
        except ValueError:
            raise MeasureError(f"{path} line {number}: not a code") from None
    if count is not None and len(values) != count:
        raise MeasureError(f"{path} holds {len(values)} codes, {count} expected")
    if not values:
        raise MeasureError(f"{path} holds no codes")
    return np.array(values)


def measure(folder):
    folder = Path(folder)
    params_path = folder / "tone.par"
    params = read_params(params_path)
    vddd, tstart, ts, ftone, clocks = require(params, ["vddd", "tstart", "ts", "ftone", "clocks"], params_path)
    clocks = int(round(clocks))
    waves = read_wrdata(folder / "tone.dat")
    level, band = vddd / 2, BAND * vddd

    codes = sample_codes(waves.time, waves["v(clk)"], [waves[f"v(da{bit})"] for bit in range(BITS)],
                         [waves[f"v(db{bit})"] for bit in range(BITS)], level, band, SAMPLE_DELAY * ts)
    first = int(np.searchsorted(codes.clock_edges, tstart, side="left"))
    if first + clocks > codes.d.size:
        raise MeasureError(f"the trace holds {codes.d.size - first} clocks after the tone starts, {clocks} needed")
    record = codes.d[first : first + clocks]
    write_codes(folder / CODES_FILE, record, f"transistor loop, {clocks} clocks from {codes.clock_edges[first]:.6g} s")

    slips = count_slips(waves.time, waves["v(ckp)"], waves["v(ckn)"], waves["v(up)"], waves["v(dn)"], tstart, level,
                        band, PFD_DELAY)
    found = tone.figures(record, 1 / ts, ftone)
    found.update({"clocks": clocks, "slips": slips.count, "mean_code": float(np.mean(record))})
    return found


def main():
    return report("tone_post", lambda: measure(os.environ["SIGNOFF_DIR"]))


if __name__ == "__main__":
    sys.exit(main())
