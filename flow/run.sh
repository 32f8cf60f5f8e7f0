#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}/flow
threads=2
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
results=$work/results/sky130hd/wake_ctrl/base
logs=$work/logs/sky130hd/wake_ctrl/base
mkdir -p "$work"

# the stock flow runs from the work folder, so that no tool writes beside the sources
cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="$threads" finish > "$work/make.log" 2>&1 || {
    tail -n 40 "$work/make.log" >&2
    echo "flow: make failed, see $work/make.log" >&2
    exit 1
}

# routed timing per corner
for corner in slow fast; do
    case $corner in
        slow) lib=$liberty/sky130_fd_sc_hd__ss_n40C_1v60.lib ;;
        fast) lib=$liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
    esac
    LIBERTY=$lib NETLIST=$results/6_final.v SPEF=$results/6_final.spef SDC=$root/flow/constraint.sdc \
        sta -no_init -no_splash -threads 1 -exit "$root/flow/sta.tcl" > "$work/sta_$corner.log" 2>&1 || {
        tail -n 20 "$work/sta_$corner.log" >&2
        echo "flow: OpenSTA failed at the $corner corner, see $work/sta_$corner.log" >&2
        exit 1
    }
done

# route and slack figures
cd "$root"
python3 -m measure.flow "$logs/5_2_route.log" "$work/sta_slow.log" "$work/sta_fast.log"
