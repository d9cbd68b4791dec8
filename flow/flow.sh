#!/bin/bash
# pa_seq through the kit's stock OpenROAD-flow-scripts in build/flow/, then its routed timing at each corner alone.
# Prints route_violations, setup_slack_ns and hold_slack_ns (worst over the slow and fast corners, 5 % derate);
# exits non-zero when the flow fails or a figure cannot be read.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out=${FLOW_OUT:-$root/build/flow}
: "${FLOW_HOME:?FLOW_HOME is not set}"
export FLOW_DIR=$root/flow
export NUM_CORES=${NUM_CORES:-2}
export TMPDIR=/tmp

rm -rf "$out"
mkdir -p "$out"
cd "$out"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$FLOW_DIR/config.mk" > flow.log 2>&1; then
    tail -30 flow.log >&2
    echo "flow: the stock flow failed ($out/flow.log)" >&2
    exit 1
fi

res=results/ihp-sg13g2/pa_seq/base
plat=$FLOW_HOME/platforms/ihp-sg13g2/lib
for corner in slow fast; do
    case $corner in
        slow) lib=$plat/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) lib=$plat/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    if ! LIB=$lib ODB=$res/6_final.odb SDC=$res/6_final.sdc SPEF=$res/6_final.spef \
        openroad -exit -no_init "$FLOW_DIR/sta_corner.tcl" > "sta_$corner.log" 2>&1; then
        tail -20 "sta_$corner.log" >&2
        echo "flow: timing at the $corner corner failed ($out/sta_$corner.log)" >&2
        exit 1
    fi
done
python3 "$root/tools/flowfig.py" logs/ihp-sg13g2/pa_seq/base/5_2_route.json reports/ihp-sg13g2/pa_seq/base/5_route_drc.rpt \
    slow=sta_slow.log fast=sta_fast.log
