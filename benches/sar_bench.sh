#!/usr/bin/env bash
set -euo pipefail
out="${SIGNOFF_DIR:-build/sar_bench}"
mkdir -p "$out"
iverilog -g2012 -Wall -s trim_sar_tb -o "$out/bench.vvp" rtl/trim_sar.sv model/spire_mix_rnm.sv model/quadrature_lo.sv \
    tests/rtl/trim_sar_tb.sv
vvp -n "$out/bench.vvp" | tee "$out/bench.log"
[[ $(grep -c '^failures = [0-9]*$' "$out/bench.log") == 1 ]]
