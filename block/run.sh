#!/usr/bin/env bash
# evencurrent routed block
set -euo pipefail
cd "$(dirname "$0")/.."

python=${PYTHON:-python3}
flow=${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}
out=$PWD/build/block
views=build/views

# check the netlist against the library
echo "block: netlist against the library"
status=0
"$python" block/check_block.py netlist --netlist block/ev_block.v \
  --liberty $views/lib/evencurrent_tt.lib --lef "$views/lef/*.lef" \
  --placed-by-flow ev_tap ev_fill || status=$?
if [ $status -ne 0 ]; then
  echo "block: stopped before placement: the netlist names a cell that the library lacks," \
    "or the library is not built (make builds it)"
  exit $status
fi
if [ ! -f build/gds/central.gds ]; then
  echo "block: stopped before placement: no build/gds/central.gds (make cells draws it)"
  exit 2
fi

# place and route from scratch
rm -rf "$out"
mkdir -p "$out"
echo "block: OpenROAD-flow-scripts into build/block (log build/block/flow.log)"
start=$(date +%s)
make -f "$flow/Makefile" DESIGN_CONFIG=block/config.mk WORK_HOME="$out" RESULTS_DIR="$out" \
  finish >"$out/flow.log" 2>&1 || status=$?
if [ $status -ne 0 ]; then
  grep -E "^\[?(ERROR|Error)|Error:" "$out/flow.log" | head -20 || true
  echo "block: the flow stopped (exit $status); see build/block/flow.log"
  exit $status
fi
echo "block: flow done in $(( $(date +%s) - start )) s"

# check the result
"$python" block/check_block.py block --def "$out/6_final.def" --config signoff/evencurrent.toml \
  --lef "$views/lef/*.lef"

# time the result within the Liberty's axes
"$python" block/check_block.py timing --liberty $views/lib/evencurrent_tt.lib \
  --verilog "$out/6_final.v" --sdc block/constraint.sdc --spef "$out/6_final.spef" --folder "$out"
