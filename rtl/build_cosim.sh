#!/usr/bin/env bash
set -euo pipefail

cd "$(dirname "$0")/.."

mkdir -p build/rtl

# The wrapper goes first so that subtank_ctrl takes its timescale.
iverilog -g2012 -Wall -Wno-timescale -s subtank_ctrl_cosim \
  -o build/rtl/subtank_ctrl_cosim.vvp \
  rtl/subtank_ctrl_cosim.sv rtl/subtank_ctrl.sv
