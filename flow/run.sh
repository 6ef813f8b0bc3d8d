#!/usr/bin/env bash
# twill_cfg through the stock ORFS flow on ihp-sg13g2, then each Liberty corner timed alone
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
platform=$FLOW_HOME/platforms/ihp-sg13g2

# a fresh build every run, so no stale result is timed
mkdir -p "$work"
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects"

# Yosys's abc hangs with a long TMPDIR
export TMPDIR=/tmp
export NUM_CORES=2
export OR_SEED=1

if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" >"$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "flow: the ORFS flow failed (log in $work/flow.log)" >&2
    exit 1
fi

results=$work/results/ihp-sg13g2/twill_cfg/base
for corner in slow fast; do
    case $corner in
        slow) liberty=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) liberty=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    if ! TWILL_ODB=$results/6_final.odb TWILL_SPEF=$results/6_final.spef TWILL_SDC=$root/flow/twill_cfg.sdc \
         TWILL_CORNER=$corner TWILL_LIBERTY=$liberty \
         openroad -no_init -no_splash -exit "$root/flow/timing.tcl" >"$work/timing_$corner.log" 2>&1; then
        tail -n 30 "$work/timing_$corner.log" >&2
        echo "flow: timing at the $corner corner failed (log in $work/timing_$corner.log)" >&2
        exit 1
    fi
done

# the routed netlist through the register bench and the reset test
netlist=$(python3 "$root/scripts/logic_bench.py" --netlist "$results/6_final.v" --work "$work/netlist")

logs=$work/logs/ihp-sg13g2/twill_cfg/base
figures=$(python3 "$root/scripts/flow_figures.py" --route-metrics "$logs/5_2_route.json" --route-log "$logs/5_2_route.log" \
    --slow "$work/timing_slow.log" --fast "$work/timing_fast.log")
echo "$figures"
echo "$netlist"
