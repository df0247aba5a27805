#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
codes=${1:-$root/tests/cases/decimator/codes.txt}
stream=${2:-}
work=${SIGNOFF_DIR:-$root/build/decimator}
params=$root/tests/cases/model/typical.params
clocks=3000

for tool in iverilog vvp python3; do
  command -v "$tool" > /dev/null || { echo "bench: $tool is not installed" >&2; exit 1; }
done
mkdir -p "$work"

# model stream at typical, unless one is given
if [ -z "$stream" ]; then
  stream=$work/model/bits.txt
  rm -f "$stream"
  (cd "$root" && python3 -m matcid.model "$params" --mode codes --clocks "$clocks" --out "$work/model") \
    > "$work/model.log" 2>&1 || { cat "$work/model.log" >&2; echo "bench: the model run failed" >&2; exit 1; }
  grep -qx "clocks = $clocks" "$work/model.log" \
    || { cat "$work/model.log" >&2; echo "bench: the model did not write $clocks clocks" >&2; exit 1; }
fi

# one testbench and the figure lines it must print
figure() {
  local bench=$1 name line
  shift
  iverilog -g2012 -Wall -Wno-timescale -o "$work/$bench.vvp" "$root/rtl/$bench.sv" "$root/rtl/sinc3_dec.sv"
  vvp -n "$work/$bench.vvp" "+codes=$codes" "+model=$stream" > "$work/$bench.log" 2>&1 \
    || { cat "$work/$bench.log" >&2; echo "bench: $bench stopped" >&2; return 1; }
  for name in "$@"; do
    line=$(grep -E "^$name = [0-9]+$" "$work/$bench.log") \
      || { cat "$work/$bench.log" >&2; echo "bench: $bench printed no $name" >&2; return 1; }
    [ "$(printf '%s\n' "$line" | wc -l)" -eq 1 ] || { echo "bench: $bench printed $name twice" >&2; return 1; }
    echo "$line"
  done
}

figure tb_sinc3_dec failures model_outputs synthetic_outputs
figure tb_sinc3_reset unknown_outputs
