#!/usr/bin/env bash
# =============================================================================
# run_logic.sh  Self-checking bench of the calibration controller
# =============================================================================
# Another list of known misses may be given, for the tests of the list.
set -euo pipefail
cd "$(dirname "$0")/.."

misses="${1:-tb/known_misses.txt}"
work="${SIGNOFF_DIR:-$(mktemp -d)}"

iverilog -g2012 -I tb -o "$work/el_cal_tb.vvp" \
  tb/el_cal_tb.sv tb/el_cal_rig.sv rtl/el_cal.sv model/el_comparator.sv
vvp -n "$work/el_cal_tb.vvp" +misses="$misses" | tee "$work/el_cal_tb.log"

if ! grep -q '^failures = [0-9]' "$work/el_cal_tb.log"; then
  echo "error: the bench printed no failure count" >&2
  exit 1
fi
