#!/usr/bin/env bash
# gc_cal through the OpenROAD flow

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
run=${SIGNOFF_DIR:-$root/build/flow}
flow_home=${FLOW_HOME:-/opt/orfs/flow}
limit=${FLOW_TIMEOUT:-1200}
start=$(date +%s)

fail() {
  echo "flow: $*" >&2
  exit 1
}

# run a command within what is left of the time limit
# A time-out returns 124 (137 once killed), as from timeout itself.
bounded() {
  local left=$(( start + limit - $(date +%s) ))
  [ "$left" -gt 0 ] || return 124
  timeout -k 30 "$left" "$@"
}

# stop after a failed command, showing the end of its log
check() {
  local status=$1 what=$2 log=$3
  case $status in
    0) return 0 ;;
    124 | 137) fail "$what stopped at the time limit of $limit s, see $log" ;;
  esac
  tail -n 40 "$log" >&2
  fail "$what failed, see $log"
}

# check tools
[ -f "$flow_home/Makefile" ] || fail "no OpenROAD flow at $flow_home"
for tool in make openroad yosys klayout python3 timeout; do
  command -v "$tool" > /dev/null || fail "$tool is not on PATH"
done

# prepare run folder
mkdir -p "$run"
run=$(cd "$run" && pwd)
cd "$run"
rm -rf logs objects reports results log tcl
mkdir -p log tcl

# write the run-time hooks
# Tracks follow the cell grid (0.48 um by 0.42 um) from the first row, because the
# platform's own tracks miss the pins and make detailed routing three times slower.
cat > tcl/make_tracks.tcl <<'TCL'
set block [ord::get_db_block]
set origin [[lindex [$block getRows] 0] getOrigin]
set dbu [$block getDbUnitsPerMicron]
set x_offset [expr {([lindex $origin 0] % round(0.48 * $dbu)) / double($dbu)}]
set y_offset [expr {([lindex $origin 1] % round(0.42 * $dbu)) / double($dbu)}]
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset $x_offset -x_pitch 0.48 -y_offset $y_offset -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
TCL

cat > tcl/fastroute.tcl <<'TCL'
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
TCL

# The constraints are read again before timing repair because the port budgets follow the built tree.
cat > tcl/post_cts.tcl <<'TCL'
set ::clock_tree_built 1
source $::env(GC_CAL_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
TCL

# Each corner is timed alone on the routed design and its extracted parasitics.
cat > tcl/slack.tcl <<'TCL'
read_liberty $::env(GC_CAL_LIB)
read_db $::env(GC_CAL_RESULTS)/6_final.odb
set ::clock_tree_built 1
source $::env(GC_CAL_SDC)
read_spef $::env(GC_CAL_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]
report_checks -path_delay min_max -format full_clock_expanded -digits 3
report_check_types -violators
puts "worst setup [sta::worst_slack -max]"
puts "worst hold [sta::worst_slack -min]"
TCL

flow=(make --no-print-directory -f "$flow_home/Makefile"
  DESIGN_CONFIG="$root/flow/config.mk"
  FLOW_HOME="$flow_home"
  WORK_HOME="$run"
  OPENROAD_EXE="$(command -v openroad)"
  YOSYS_EXE="$(command -v yosys)")
platform=$flow_home/platforms/ihp-sg13g2
results=$run/results/ihp-sg13g2/gc_cal/base
logs=$run/logs/ihp-sg13g2/gc_cal/base

# run the flow
for step in synth floorplan place cts route finish; do
  echo "flow: $step"
  step_start=$(date +%s)
  status=0
  bounded "${flow[@]}" "$step" > "log/$step.log" 2>&1 || status=$?
  check "$status" "$step" "$run/log/$step.log"
  echo "flow: $step done in $(( $(date +%s) - step_start )) s"
done
echo "flow: lvs left out, because the flow's make lvs has no LVS deck for ihp-sg13g2 as installed"

# time each corner
declare -A slack
for corner in slow fast; do
  case $corner in
    slow) lib=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  echo "flow: timing the $corner corner"
  status=0
  GC_CAL_LIB=$lib GC_CAL_RESULTS=$results GC_CAL_SDC=$root/flow/gc_cal.sdc \
    bounded openroad -no_init -exit tcl/slack.tcl > "log/slack_$corner.log" 2>&1 || status=$?
  check "$status" "timing of the $corner corner" "$run/log/slack_$corner.log"
  setup=$(awk '$1 == "worst" && $2 == "setup" {print $3}' "log/slack_$corner.log")
  hold=$(awk '$1 == "worst" && $2 == "hold" {print $3}' "log/slack_$corner.log")
  slack[$corner]=$(python3 - "$setup" "$hold" <<'PY'
import math
import sys

values = [float(text) for text in sys.argv[1:]]
if len(values) != 2 or not all(math.isfinite(value) and abs(value) < 1e6 for value in values):
    sys.exit("no finite slack")
print(f"{min(values):.3f}")
PY
  ) || fail "no slack read at the $corner corner (setup '$setup', hold '$hold')"
  printf 'flow: %s corner, worst setup %.3f ns, worst hold %.3f ns\n' "$corner" "$setup" "$hold"
done

# count routing violations
violations=$(python3 - "$logs/5_2_route.json" <<'PY'
import json
import sys

with open(sys.argv[1]) as file:
    value = json.load(file)["detailedroute__route__drc_errors"]
if not isinstance(value, int) or value < 0:
    sys.exit(f"unexpected violation count {value!r}")
print(value)
PY
) || fail "no violation count in $logs/5_2_route.json"

echo "flow: run took $(( $(date +%s) - start )) s"

# print the figures
echo "slack_slow_ns = ${slack[slow]}"
echo "slack_fast_ns = ${slack[fast]}"
echo "route_violations = $violations"
