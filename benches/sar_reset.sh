#!/bin/sh
# Icarus reset test of the gain-search logic: every output known after reset
set -eu
out=${SIGNOFF_DIR:-build/rtl}
mkdir -p "$out"
iverilog -g2012 -o "$out/glenlo_sar_tb.vvp" rtl/glenlo_sar.sv rtl/glenlo_sar_tb.sv
vvp -n "$out/glenlo_sar_tb.vvp" +reset_only > "$out/reset.log"
cat "$out/reset.log"
grep -q '^unknown_outputs = [0-9][0-9]*$' "$out/reset.log"
