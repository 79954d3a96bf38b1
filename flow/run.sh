#!/usr/bin/env bash
# usage: flow/run.sh WORK_FOLDER
# two threads in every run, so that the router gives the same layout each time
set -euo pipefail
cd "$(dirname "$0")/.."

work=$(realpath -m "$1")
mkdir -p "$work"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=2 > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log"
  echo "the flow stopped, see $work/flow.log"
  exit 1
fi
