#!/usr/bin/env bash
set -euo pipefail

cd "$(dirname "$0")/../.."
mkdir -p build/rtl

for bench in tb_subtank_ctrl tb_subtank_ctrl_reset; do
  iverilog -g2012 -Wall -Wno-timescale -o "build/rtl/$bench.vvp" \
    "tests/rtl/$bench.sv" rtl/subtank_ctrl.sv
done

vvp -n build/rtl/tb_subtank_ctrl.vvp > build/rtl/tb_subtank_ctrl.log
vvp -n build/rtl/tb_subtank_ctrl_reset.vvp > build/rtl/tb_subtank_ctrl_reset.log

# A bench that stops early prints no figure, and that is a failure.
status=0
for pair in tb_subtank_ctrl:mismatches tb_subtank_ctrl_reset:unknown_outputs; do
  log="build/rtl/${pair%%:*}.log"
  figure="${pair##*:}"
  if ! grep -E "^$figure = [0-9]+$" "$log"; then
    echo "error: $log has no $figure" >&2
    status=1
  fi
done
exit $status
