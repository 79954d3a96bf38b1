#!/usr/bin/env bash
# usage: tests/logic/run.sh [WORK_FOLDER]
# exit status 0 when every check passed, 1 when a check failed, 2 when a bench could not run
set -u
cd "$(dirname "$0")/../.."

if [ -z "${PDK_ROOT:-}" ]; then
  echo "FAIL: PDK_ROOT is not set"
  exit 2
fi
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
work=${1:-build/logic/sim}
params=tests/cases/logic/nominal_params.txt
mkdir -p "$work" || exit 2

declare -A sources=(
  [rtl]="rtl/hll_ctrl.sv"
  [netlist]="build/logic/hll_ctrl.v $cells/primitives.v $cells/sky130_fd_sc_hd.v"
)
declare -A defines=(
  [rtl]=""
  [netlist]="-DFUNCTIONAL -DUNIT_DELAY=#0.1"
)

# benches of hll_ctrl alone, then of the macro's model around it
benches="tb_sequence tb_reset tb_runt tb_macro tb_macro_reset"
declare -A model=([tb_macro]=1 [tb_macro_reset]=1)
# outputs that a reset bench watches, counted as unknown when it gives no count
declare -A watched=([tb_reset]=19 [tb_macro_reset]=21)

failures=0
unknown=0
broken=0
for view in rtl netlist; do
  # a netlist older than the RTL would test another design
  if [ "$view" = netlist ] && { [ ! -f build/logic/hll_ctrl.v ] || [ rtl/hll_ctrl.sv -nt build/logic/hll_ctrl.v ]; }; then
    echo "FAIL netlist: build/logic/hll_ctrl.v is missing or older than rtl/hll_ctrl.sv, run make logic"
    for bench in $benches; do
      broken=$((broken + 1))
      [ -n "${watched[$bench]:-}" ] && unknown=$((unknown + watched[$bench]))
    done
    continue
  fi

  for bench in $benches; do
    log=$work/$view.$bench.log
    files="tests/logic/$bench.sv ${sources[$view]}"
    plusargs=""
    if [ -n "${model[$bench]:-}" ]; then
      files="tests/logic/$bench.sv model/hairlineladder_model.sv ${sources[$view]}"
      plusargs="+hll_params=$params"
    fi
    lost=${watched[$bench]:-0}

    # shellcheck disable=SC2086
    if ! iverilog -g2012 ${defines[$view]} -I tests/logic -s "$bench" -o "$work/$view.$bench.vvp" $files >"$log" 2>&1; then
      echo "FAIL $view $bench: does not compile, see $log"
      broken=$((broken + 1))
      unknown=$((unknown + lost))
      continue
    fi
    # shellcheck disable=SC2086
    timeout 600 vvp -n "$work/$view.$bench.vvp" $plusargs >>"$log" 2>&1
    status=$?
    count=$(sed -n 's/^failures = \([0-9]*\)$/\1/p' "$log" | tail -1)
    if [ "$lost" -gt 0 ]; then
      lost=$(sed -n 's/^unknown_outputs = \([0-9]*\)$/\1/p' "$log" | tail -1)
    fi
    if [ "$status" -ne 0 ] || [ -z "$count" ] || [ -z "$lost" ]; then
      echo "FAIL $view $bench: no result (vvp exit status $status), see $log"
      broken=$((broken + 1))
      unknown=$((unknown + ${watched[$bench]:-0}))
      continue
    fi

    grep -E '^(FAIL|unknown outputs|runt|readings)|reported unknown' "$log" | head -n 40 | sed "s/^/  $view $bench: /"
    failures=$((failures + count))
    unknown=$((unknown + lost))
    if [ "$count" -eq 0 ]; then echo "PASS $view $bench"; else echo "FAIL $view $bench: $count failed checks"; fi
  done
done

echo "failures = $((failures + broken))"
echo "unknown_outputs = $unknown"
if [ "$broken" -gt 0 ]; then
  exit 2
fi
[ $((failures + unknown)) -eq 0 ] || exit 1
