#!/bin/sh
# runs the stock OpenROAD flow on csdac_logic, with every output under build/flow
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/flow"

# yosys-abc can hang under a long TMPDIR
export TMPDIR=/tmp

rm -rf "$work"
mkdir -p "$work"
cd "$work"

# the flow's own output goes to a log, so that a bench prints only its figures
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="${NUM_CORES:-2}" > flow.log 2>&1; then
  tail -n 40 flow.log >&2
  echo "run.sh: the flow failed, see $work/flow.log" >&2
  exit 1
fi
test -s results/ihp-sg13g2/csdac_logic/base/6_final.gds
