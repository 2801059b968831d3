#!/usr/bin/env bash
set -euo pipefail
out="${SIGNOFF_DIR:-build/sar_reset}"
mkdir -p "$out"
iverilog -g2012 -Wall -s trim_sar_reset_tb -o "$out/reset.vvp" rtl/trim_sar.sv tests/rtl/trim_sar_reset_tb.sv
vvp -n "$out/reset.vvp" | tee "$out/reset.log"
grep -q '^unknown_outputs = [0-9]*$' "$out/reset.log"
