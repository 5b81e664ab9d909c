#!/usr/bin/env bash
# Logic flow for tx_ctrl
set -euo pipefail

flow_dir=$(cd "$(dirname "$0")" && pwd)
work=${1:-${SIGNOFF_DIR:-$flow_dir/../build/flow}}
mkdir -p "$work"
work=$(cd "$work" && pwd)
cores=${NUM_CORES:-2}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PYTHON_EXE=${PYTHON_EXE:-/opt/eda/bin/python3}
# Yosys's abc hangs under a long TMPDIR
export TMPDIR=/tmp

results=$work/results/ihp-sg13g2/tx_ctrl/base
platform=$FLOW_HOME/platforms/ihp-sg13g2

# Start from an empty folder
rm -rf "$work"/{logs,objects,reports,results,sta,drc}
mkdir -p "$work/sta" "$work/drc"

# Run the stock flow to the final GDS
echo "flow: RTL to GDS in $work on $cores cores"
nice make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work" \
  NUM_CORES="$cores" finish > "$work/flow.log" 2>&1 || {
  tail -n 30 "$work/flow.log"
  echo "flow: the stock flow failed, see $work/flow.log"
  exit 1
}

# Time the routed design one corner at a time
for corner in slow fast typ; do
  echo "flow: timing the routed design at $corner"
  case $corner in
    slow) lib=sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    typ) lib=sg13g2_stdcell_typ_1p20V_25C.lib ;;
  esac
  STA_CORNER=$corner STA_LIB=$platform/lib/$lib STA_RESULTS=$results \
    TAHVEN_FLOW_DIR=$flow_dir TAHVEN_SDC=$flow_dir/tx_ctrl.sdc \
    nice openroad -exit -no_splash -no_init -threads 1 "$flow_dir/sta.tcl" > "$work/sta/$corner.log" 2>&1 || {
    tail -n 20 "$work/sta/$corner.log"
    echo "flow: timing at $corner failed"
    exit 1
  }
done

# Check the final GDS with the kit's DRC deck
echo "flow: kit DRC on 6_final.gds"
nice "$PYTHON_EXE" "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py" \
  --path="$results/6_final.gds" --topcell=tx_ctrl --run_dir="$work/drc" --mp="$cores" --no_density \
  > "$work/drc/run_drc.log" 2>&1 || {
  tail -n 20 "$work/drc/run_drc.log"
  echo "flow: the DRC run failed"
  exit 1
}
echo "flow: done"
