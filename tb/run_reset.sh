#!/usr/bin/env bash
# =============================================================================
# run_reset.sh  Icarus reset test of the calibration controller
# =============================================================================
# The controller source may be given, for the known-answer tests.
set -euo pipefail
cd "$(dirname "$0")/.."

source_file="${1:-rtl/el_cal.sv}"
work="${SIGNOFF_DIR:-$(mktemp -d)}"

iverilog -g2012 -o "$work/el_cal_reset_tb.vvp" tb/el_cal_reset_tb.sv "$source_file"
vvp -n "$work/el_cal_reset_tb.vvp" | tee "$work/el_cal_reset_tb.log"

if ! grep -q '^unknown_outputs = [0-9]' "$work/el_cal_reset_tb.log"; then
  echo "error: the reset test printed no count of unknown outputs" >&2
  exit 1
fi
