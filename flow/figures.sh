#!/usr/bin/env bash
# usage: flow/figures.sh WORK_FOLDER
# prints the routed layout's violations and its slack at the slow and fast corners
set -euo pipefail
cd "$(dirname "$0")/.."

work=$(realpath -m "$1")
results=$work/results/sky130hd/hll_ctrl/base
route_log=$work/logs/sky130hd/hll_ctrl/base/5_2_route.log
for file in "$results/6_final.odb" "$results/6_final.spef" "$route_log"; do
  [ -f "$file" ] || { echo "missing $file, run make flow"; exit 1; }
done

violations=$(sed -n 's/.*Number of violations = \([0-9]*\).*/\1/p' "$route_log" | tail -n 1)
[ -n "$violations" ] || { echo "no violation count in $route_log"; exit 1; }
echo "route_violations = $violations"

log=${SIGNOFF_DIR:-$work}/timing.log
RESULTS=$results openroad -exit -no_init flow/timing.tcl > "$log" 2>&1 || { tail -n 20 "$log"; exit 1; }
figures=$(grep -E '^(setup_slack_ns|hold_slack_ns|sel_arrival_ns) = -?[0-9.]+$' "$log" || true)
[ "$(echo "$figures" | grep -c .)" -eq 3 ] || { tail -n 20 "$log"; echo "timing figures missing from $log"; exit 1; }
echo "$figures"
