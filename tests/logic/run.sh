#!/bin/sh
set -e
build=${1:-build/logic/test}
mkdir -p "$build"
iverilog -g2012 -o "$build/realock_ctrl_tb.vvp" -s realock_ctrl_tb \
  tests/logic/realock_ctrl_tb.sv rtl/realock_ctrl.sv rtl/realock_regs.sv \
  rtl/realock_sequencer.sv rtl/realock_div_counter.sv rtl/realock_count_sync.sv \
  rtl/realock_tracking.sv
vvp -n "$build/realock_ctrl_tb.vvp" | tee "$build/realock_ctrl_tb.log"
grep -q ', 0 failed$' "$build/realock_ctrl_tb.log"
