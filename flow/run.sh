#!/usr/bin/env bash
# Logic flow for tx_ctrl
set -euo pipefail

flow_dir=$(cd "$(dirname "$0")" && pwd)
work=${1:-${SIGNOFF_DIR:-$flow_dir/../build/flow}}
mkdir -p "$work"
work=$(cd "$work" && pwd)
# Use four threads at normal priority, because the flow is the last bench
# that the sign-off starts and its end sets the end of the rows
cores=${NUM_CORES:-4}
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
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work" \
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
    openroad -exit -no_splash -no_init -threads 1 "$flow_dir/sta.tcl" > "$work/sta/$corner.log" 2>&1 || {
    tail -n 20 "$work/sta/$corner.log"
    echo "flow: timing at $corner failed"
    exit 1
  }
done

# Check the final GDS with the kit's DRC deck
# The deck runs in one process in flat mode, which took 7 CPU minutes against
# 12 in deep mode. With --mp above 1, run_drc.py starts one KLayout run for
# each of its 38 tables, and each run reads the whole layout again, which cost
# more than a second core saved. Density is a rule of the whole die, so it is
# left out here. run_drc.py exits 1 on violations too, so the bench counts
# them from the report database.
echo "flow: kit DRC on 6_final.gds"
status=0
"$PYTHON_EXE" "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py" \
  --path="$results/6_final.gds" --topcell=tx_ctrl --run_dir="$work/drc" --run_mode=flat --no_density \
  --mp=1 --density_thr=1 > "$work/drc/run_drc.log" 2>&1 || status=$?
if [ "$status" -gt 1 ] || grep -q "generated an exception\|Traceback" "$work/drc/run_drc.log" \
  || ! grep -q "KLayout DRC Check \(Passed\|Failed\)" "$work/drc/run_drc.log"; then
  tail -n 20 "$work/drc/run_drc.log"
  echo "flow: the DRC run did not finish"
  exit 1
fi
echo "flow: done"
