#!/bin/sh
set -eu

: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
root=$(pwd)
work="${SIGNOFF_DIR:-$root/build/flow}/orfs"
case "$work" in /*) ;; *) work="$root/$work" ;; esac
rm -rf "$work"
mkdir -p "$work"

make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=4 finish \
  > "$work/make.log" 2>&1 || { tail -n 40 "$work/make.log" >&2; exit 1; }

python3 tools/flow_report.py "$work"
