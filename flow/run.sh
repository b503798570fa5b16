#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
export PROJECT_ROOT=$PWD
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
WORK=$PROJECT_ROOT/build/flow
RESULTS=$WORK/results/sky130hd/mode_decoder/base

# a stale run would leave its odb behind a failed one
rm -rf "$WORK"
mkdir -p "$WORK"
TMPDIR=/tmp yosys -q -s rtl/mode_decoder.ys

start=$(date +%s)
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$PROJECT_ROOT/flow/mode_decoder/config.mk" \
  WORK_HOME="$WORK" FLOW_HOME="$FLOW_HOME" finish > "$WORK/flow.log" 2>&1 ||
  { tail -30 "$WORK/flow.log"; echo "flow failed, log in $WORK/flow.log"; exit 1; }

# the final database written out again, because 6_final.v leaves out the tap and fill cells, which
# the whole-circuit decks must hold
openroad -no_init -exit <(echo "read_db $RESULTS/6_final.odb
write_verilog -include_pwr_gnd $WORK/mode_decoder_final.v") > "$WORK/netlist.log" 2>&1
test -s "$WORK/mode_decoder_final.v" || { cat "$WORK/netlist.log"; exit 1; }
echo "flow: $(( $(date +%s) - start )) s, results in $RESULTS"
