#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:?must point to the flow folder of OpenROAD-flow-scripts}"
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")

# Yosys's abc hangs on a dumb terminal with a long TMPDIR
export TMPDIR=/tmp

rm -rf "$work"
mkdir -p "$work"

# FLOW
if ! "${orfs[@]}" finish >"$work/flow.log" 2>&1; then
  echo "flow failed, see $work/flow.log" >&2
  exit 1
fi

# FIGURES
slack=$("${orfs[@]}" run RUN_SCRIPT="$root/flow/slack.tcl" >"$work/slack.log" 2>&1 &&
  grep -E '^(setup|hold)_slack_ns = -?[0-9]+\.[0-9]+$' "$work/slack.log" || true)
violations=$(jq -er '."detailedroute__route__drc_errors"' \
  "$work/logs/ihp-sg13g2/subtank_ctrl/base/5_2_route.json" 2>/dev/null || true)

if [[ $(grep -c . <<<"$slack") -ne 2 || ! $violations =~ ^[0-9]+$ ]]; then
  echo "figures not found, see $work/slack.log" >&2
  exit 1
fi
echo "$slack"
echo "route_violations = $violations"
