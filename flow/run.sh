#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow/sinc3_dec
cores=${NUM_CORES:-2}

: "${FLOW_HOME:?FLOW_HOME is not set}"
command -v openroad > /dev/null || { echo "flow: openroad is not installed" >&2; exit 1; }
command -v yosys > /dev/null || { echo "flow: yosys is not installed" >&2; exit 1; }

rm -rf "$work"
mkdir -p "$work"

start=$SECONDS
if ! make -C "$FLOW_HOME" --no-print-directory \
    DESIGN_CONFIG="$root/flow/config.mk" MATCID_ROOT="$root" WORK_HOME="$work" \
    NUM_CORES="$cores" finish > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow: the OpenROAD flow failed, see $work/flow.log" >&2
  exit 1
fi
echo "flow: finished in $((SECONDS - start)) s on $cores cores" >&2

python3 "$root/flow/figures.py" "$work/logs/ihp-sg13g2/sinc3_dec/base"
