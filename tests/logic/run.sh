#!/usr/bin/env bash
set -u
cd "$(dirname "$0")/../.."

cells=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
work=build/logic/sim
mkdir -p "$work"

declare -A sources=(
  [rtl]="rtl/hll_ctrl.sv"
  [netlist]="build/logic/hll_ctrl.v $cells/primitives.v $cells/sky130_fd_sc_hd.v"
)
declare -A defines=(
  [rtl]=""
  [netlist]="-DFUNCTIONAL -DUNIT_DELAY=#0.1"
)

failures=0
unknown=0
broken=0
for view in rtl netlist; do
  for bench in tb_sequence tb_reset tb_runt; do
    log=$work/$view.$bench.log
    # shellcheck disable=SC2086
    if ! iverilog -g2012 ${defines[$view]} -I tests/logic -s "$bench" -o "$work/$view.$bench.vvp" \
         "tests/logic/$bench.sv" ${sources[$view]} >"$log" 2>&1; then
      echo "FAIL $view $bench: does not compile, see $log"
      broken=$((broken + 1))
      continue
    fi
    vvp -n "$work/$view.$bench.vvp" >>"$log" 2>&1
    count=$(sed -n 's/^failures = \([0-9]*\)$/\1/p' "$log" | tail -1)
    if [ -z "$count" ]; then
      echo "FAIL $view $bench: no result, see $log"
      broken=$((broken + 1))
      continue
    fi
    grep -E '^(FAIL|unknown outputs|runt)' "$log" | sed "s/^/  $view $bench: /"
    if [ "$bench" = tb_reset ]; then
      lost=$(sed -n 's/^unknown_outputs = \([0-9]*\)$/\1/p' "$log" | tail -1)
      unknown=$((unknown + ${lost:-20}))
    fi
    failures=$((failures + count))
    if [ "$count" -eq 0 ]; then echo "PASS $view $bench"; else echo "FAIL $view $bench: $count failed checks"; fi
  done
done

echo "failures = $((failures + broken))"
echo "unknown_outputs = $unknown"
[ $((failures + broken + unknown)) -eq 0 ]
