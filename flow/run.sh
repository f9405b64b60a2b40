#!/usr/bin/env bash
# =============================================================================
# run.sh  el_cal through the stock OpenROAD flow on sky130hd
# =============================================================================
set -euo pipefail

project=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}"
mkdir -p "${SIGNOFF_DIR:-$project/build/flow}"
out=$(cd "${SIGNOFF_DIR:-$project/build/flow}" && pwd)
work=$out/orfs

orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$project/flow/config.mk" WORK_HOME="$work")
logs=$work/logs/sky130hd/el_cal/base
reports=$work/reports/sky130hd/el_cal/base

# Fresh work folder
rm -rf "$work"
mkdir -p "$work"

# ORFS reads settings.mk from, and leaves files in, the folder it starts in
cd "$work"

# Synthesis to final report
if ! "${orfs[@]}" finish > "$out/flow.log" 2>&1; then
  tail -n 30 "$out/flow.log"
  echo "Error: the flow failed, see $out/flow.log" >&2
  exit 1
fi

# Slack at each corner
# make run pipes OpenROAD through tee, which hides its exit status.
"${orfs[@]}" run RUN_SCRIPT="$project/flow/final_slack.tcl" RUN_LOG_NAME_STEM=final_slack \
  > "$out/final_slack.log" 2>&1
if grep -q -E "^(Error|\[ERROR)" "$out/final_slack.log"; then
  cat "$out/final_slack.log"
  echo "Error: the slack report failed" >&2
  exit 1
fi

# Figures
python3 "$project/flow/flow_figures.py" "$logs" "$reports"
