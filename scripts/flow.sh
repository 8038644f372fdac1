#!/bin/sh
# ------------------------------------------------------------------------------
# flow.sh  --  OpenROAD flow and corner timing of khalba_testmode
# ------------------------------------------------------------------------------

set -eu
cd "$(dirname "$0")/.."
root=$(pwd)

: "${FLOW_HOME:?flow.sh: FLOW_HOME is not set}"
: "${PDK_ROOT:?flow.sh: PDK_ROOT is not set}"

run=${SIGNOFF_DIR:-$root/build/flow}
work=$run/orfs
rm -rf "$work"
mkdir -p "$work"

cores=$(nproc)
[ "$cores" -gt 2 ] && cores=2

# place and route
start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES="$cores" > "$run/flow.log" 2>&1; then
    tail -20 "$run/flow.log" >&2
    echo "flow.sh: the flow failed, see $run/flow.log" >&2
    exit 1
fi
echo "flow run time: $(( $(date +%s) - start )) s"

results=$work/results/sky130hd/khalba_testmode/base
logs=$work/logs/sky130hd/khalba_testmode/base

# final timing, one corner a session, with the flow's own Liberty files
for corner in slow fast; do
    name=$(echo "$corner" | tr a-z A-Z)_LIB_FILES
    lib=$(make -s -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        "print-$name" | sed -n "s/^$name: //p")
    if [ -z "$lib" ]; then
        echo "flow.sh: no $name in flow/config.mk" >&2
        exit 1
    fi
    if ! STA_LIB=$lib STA_NETLIST=$results/6_final.v STA_SPEF=$results/6_final.spef \
            STA_SDC=$root/flow/constraint.sdc STA_CORNER=$corner \
            sta -no_init -no_splash -exit flow/sta.tcl > "$run/sta_$corner.log" 2>&1; then
        tail -20 "$run/sta_$corner.log" >&2
        echo "flow.sh: timing at the $corner corner failed" >&2
        exit 1
    fi
done

python3 flow/figures.py --sta "$run/sta_slow.log" "$run/sta_fast.log" --route "$logs/5_2_route.json"
