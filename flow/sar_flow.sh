#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
flow_home="${FLOW_HOME:-/opt/orfs/flow}"
out="${SIGNOFF_DIR:-build/sar_flow}"
mkdir -p "$out"
out=$(cd "$out" && pwd)
work="$out/orfs"
rm -rf "$work" "$out"/slack_*.log
mkdir -p "$work" "$out/home"

# klayout writes its settings under HOME, which may be empty or read-only
export HOME="$out/home"

# FLOW
start=$(date +%s)
if ! make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
    OPENROAD_EXE="$(command -v openroad)" OPENSTA_EXE="$(command -v sta)" YOSYS_EXE="$(command -v yosys)" \
    finish > "$out/flow.log" 2>&1; then
  tail -n 30 "$out/flow.log" >&2
  echo "sar_flow: the OpenROAD flow failed, see $out/flow.log" >&2
  exit 1
fi
results="$work/results/ihp-sg13g2/trim_sar/base"
logs="$work/logs/ihp-sg13g2/trim_sar/base"
reports="$work/reports/ihp-sg13g2/trim_sar/base"
for file in "$results/6_final.odb" "$results/6_final.spef" "$results/6_final.gds"; do
  [[ -s $file ]] || { echo "sar_flow: $file is missing" >&2; exit 1; }
done
echo "flow time: $(( $(date +%s) - start )) s"

# FSM ENCODING
# The synthesis must leave the step register binary, so Yosys's FSM pass must
# not have run, and the netlist must hold the step register's three flops.
synth_log="$logs/1_2_yosys.log"
[[ -s $synth_log ]] || { echo "sar_flow: no synthesis log $synth_log" >&2; exit 1; }
if grep -q 'Executing FSM pass' "$synth_log"; then
  echo "sar_flow: Yosys ran its FSM pass, see $synth_log" >&2
  exit 1
fi
step_flops=$(grep -cE '^ *sg13g2_dfr[a-z0-9_]* .*step' "$results/1_2_yosys.v" || true)
echo "step_register_flops = $step_flops"
[[ $step_flops == 3 ]] || { echo "sar_flow: the step register has $step_flops flops, not 3" >&2; exit 1; }

# RESET AND SYNCHRONISER NETS
# rst_n may reach only the synchronisers' reset pins, and each synchroniser's
# first flop may drive only its second, in the synthesised netlist and, through
# the buffers that the flow adds, in the final one.
# A netlist that cannot be read stops the script; a wrong net is counted, so
# that the row on the count judges it.
typical_lib="$flow_home/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
reset_faults=0
for stage in 1_2_yosys 6_final; do
  netlist="$results/$stage.v"
  log="$out/reset_tree_$stage.log"
  if ! python3 flow/reset_tree.py "$typical_lib" "$netlist" > "$log" 2>&1; then
    cat "$log" >&2
    echo "sar_flow: cannot check the reset nets of $netlist" >&2
    exit 1
  fi
  count=$(sed -nE 's/^reset_tree_faults = ([0-9]+)$/\1/p' "$log")
  [[ $count =~ ^[0-9]+$ ]] || { echo "sar_flow: no fault count in $log" >&2; exit 1; }
  (( count == 0 )) || { echo "sar_flow: rst_n or a synchroniser is wired wrongly in $netlist" >&2; grep '^reset_tree.py:' "$log" >&2 || true; }
  reset_faults=$(( reset_faults + count ))
done
sed -n 's/^rst_n_reset_pins = [0-9]*$/&/p' "$out/reset_tree_6_final.log"
echo "reset_tree_faults = $reset_faults"

# ROUTE VIOLATIONS
# The router's final count must agree with the violations listed in its report.
violations=$(python3 -c '
import json, sys
value = json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]
if not isinstance(value, int) or value < 0:
    sys.exit("bad violation count")
print(value)' "$logs/5_2_route.json")
[[ -f $reports/5_route_drc.rpt ]] || { echo "sar_flow: no detailed-route DRC report" >&2; exit 1; }
listed=$(grep -c '^ *violation type' "$reports/5_route_drc.rpt" || true)
if [[ $listed != "$violations" ]]; then
  echo "sar_flow: router counts $violations violations, its report lists $listed" >&2
  exit 1
fi
echo "route_violations = $violations"

# SLACK
# One session a corner, with that corner's Liberty alone and the routed parasitics.
lib_dir="$flow_home/platforms/ihp-sg13g2/lib"
declare -A liberty=(
  [slow]="$lib_dir/sg13g2_stdcell_slow_1p08V_125C.lib"
  [fast]="$lib_dir/sg13g2_stdcell_fast_1p32V_m40C.lib"
)
number='-?[0-9]+(\.[0-9]+)?'
for corner in slow fast; do
  log="$out/slack_$corner.log"
  if ! SAR_ODB="$results/6_final.odb" SAR_SPEF="$results/6_final.spef" SAR_SDC="$root/flow/trim_sar.sdc" \
      SAR_LIB="${liberty[$corner]}" SAR_CORNER=$corner \
      openroad -exit -no_init -threads 1 flow/sar_slack.tcl > "$log" 2>&1; then
    tail -n 20 "$log" >&2
    echo "sar_flow: timing at $corner failed, see $log" >&2
    exit 1
  fi
  worst=""
  for side in setup hold; do
    value=$(sed -nE "s/^slack_${corner}_${side}_ns = ($number)\$/\1/p" "$log")
    if [[ $(wc -w <<< "$value") != 1 ]]; then
      echo "sar_flow: no single $side slack at $corner in $log" >&2
      exit 1
    fi
    echo "slack_${corner}_${side}_ns = $value"
    worst=$(awk -v a="$value" -v b="${worst:-$value}" 'BEGIN { print (a < b) ? a : b }')
  done
  echo "slack_${corner}_ns = $worst"
done
