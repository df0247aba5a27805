#!/usr/bin/env python3
"""Write the default code stream of the sinc3 decimator testbench."""

import argparse
import math
import sys
from pathlib import Path

FULL_SCALE = 5


def modulate(inputs):
    """Second-order delta-sigma codes of inputs, NTF (1 - z^-1)^2, 11 levels."""
    codes = []
    error1 = error2 = 0.0
    for value in inputs:
        if not -FULL_SCALE <= value <= FULL_SCALE:
            raise ValueError(f"input {value} outside the full scale of {FULL_SCALE}")
        wanted = value - 2 * error1 + error2
        code = max(-FULL_SCALE, min(FULL_SCALE, math.floor(wanted + 0.5)))
        error1, error2 = code - wanted, error1
        codes.append(code)
    return codes


def lfsr_codes(count, state=0xACE1):
    """Codes spread over -5 to 5 from a 16-bit Fibonacci LFSR."""
    codes = []
    for _ in range(count):
        for _ in range(8):
            bit = (state ^ (state >> 2) ^ (state >> 3) ^ (state >> 5)) & 1
            state = (state >> 1) | (bit << 15)
        codes.append(state % (2 * FULL_SCALE + 1) - FULL_SCALE)
    return codes


def stream():
    """Full-scale runs, a sine with offset, alternating extremes and LFSR codes."""
    codes = [FULL_SCALE] * 60 + [-FULL_SCALE] * 60
    sine = [0.3 + 3.5 * math.sin(2 * math.pi * 7 * n / 1000) for n in range(2000)]
    codes += modulate(sine)
    codes += [FULL_SCALE, -FULL_SCALE] * 40
    codes += lfsr_codes(800)
    return codes


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", type=Path, nargs="?",
                        default=Path(__file__).with_name("codes.txt"))
    arguments = parser.parse_args()
    lines = ["# written by tests/cases/decimator/make_codes.py, do not edit",
             "# one modulator code, popcount(db) - popcount(da), per clock"]
    lines += [str(code) for code in stream()]
    arguments.output.write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
