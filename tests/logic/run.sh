#!/usr/bin/env bash
# gc_cal logic benches
set -euo pipefail

mode=${1:-}
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
cd "$root"

# pick the testbench
case "$mode" in
  bench)
    top=gc_cal_bench
    figure=failures
    sources=(tests/logic/gc_cal_bench_pkg.sv tests/logic/gc_master_model.sv rtl/gc_cal.sv tests/logic/gc_cal_bench.sv)
    ;;
  reset)
    top=gc_cal_reset
    figure=unknown_outputs
    sources=(rtl/gc_cal.sv tests/logic/gc_cal_reset.sv)
    ;;
  all)
    "$0" bench
    "$0" reset
    exit 0
    ;;
  *)
    echo "usage: tests/logic/run.sh bench|reset|all" >&2
    exit 2
    ;;
esac

folder=${SIGNOFF_DIR:-build/logic}/$mode
mkdir -p "$folder"

# compile
echo "logic $mode: compiling $top into $folder"
iverilog -g2012 -Wall -s "$top" -o "$folder/$top.vvp" "${sources[@]}" 2>&1 | tee "$folder/compile.log"

# simulate
echo "logic $mode: running $top"
vvp -n "$folder/$top.vvp" | tee "$folder/run.log"

# insist on exactly one figure line
lines=$(grep -cxE "${figure//./\\.} = [0-9]+" "$folder/run.log" || true)
if [[ "$lines" != 1 ]]; then
  echo "logic $mode: expected one '$figure = N' line, found $lines" >&2
  exit 1
fi
