#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
codes=${1:-$root/tests/cases/decimator/codes.txt}
work=${SIGNOFF_DIR:-$root/build/decimator}

for tool in iverilog vvp; do
  command -v "$tool" > /dev/null || { echo "bench: $tool is not installed" >&2; exit 1; }
done
mkdir -p "$work"

# one testbench and its one figure line
figure() {
  local bench=$1 name=$2 line
  iverilog -g2012 -Wall -Wno-timescale -o "$work/$bench.vvp" "$root/rtl/$bench.sv" "$root/rtl/sinc3_dec.sv"
  vvp -n "$work/$bench.vvp" "+codes=$codes" > "$work/$bench.log" 2>&1 \
    || { cat "$work/$bench.log" >&2; echo "bench: $bench stopped" >&2; return 1; }
  line=$(grep -E "^$name = [0-9]+$" "$work/$bench.log") \
    || { cat "$work/$bench.log" >&2; echo "bench: $bench printed no $name" >&2; return 1; }
  [ "$(printf '%s\n' "$line" | wc -l)" -eq 1 ] || { echo "bench: $bench printed $name twice" >&2; return 1; }
  echo "$line"
}

figure tb_sinc3_dec failures
figure tb_sinc3_reset unknown_outputs
