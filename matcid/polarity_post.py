"""Open-loop polarity of the modulator: the signs that make the loop's feedback negative."""

import os
import sys
from pathlib import Path

from matcid import report
from matcid.cco_post import pair_frequencies
from matcid.waves import read_wrdata


def polarity(base, more_input, b_unit):
    """Each argument is (fP, fN). More current out of inp must slow CCO P, and a side-B unit set to 1 must speed it up."""
    input_shift = more_input[0] - base[0]
    unit_shift = b_unit[0] - base[0]
    return {
        "input_shift_mhz": input_shift / 1e6,
        "unit_shift_mhz": unit_shift / 1e6,
        "polarity_ok": float(input_shift < 0 < unit_shift),
    }


def measure(folder, vddd):
    runs = [read_wrdata(Path(folder) / f"polarity_{run}.dat") for run in ("base", "input", "unit")]
    return polarity(*(pair_frequencies(waves, vddd) for waves in runs))


def main():
    return report("polarity_post", lambda: measure(os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDDD"])))


if __name__ == "__main__":
    sys.exit(main())
