#!/bin/bash
# Mode controller through the stock flow

set -euo pipefail

# Check the tools and the project
root=$(pwd)
test -f "$root/rtl/mode_controller.sv" || { echo "flow: run from the project root" >&2; exit 2; }
test -f "${FLOW_HOME:-}/Makefile" || { echo "flow: FLOW_HOME does not point at the ORFS flow folder" >&2; exit 2; }
for tool in make openroad yosys; do
    command -v $tool > /dev/null || { echo "flow: missing tool $tool" >&2; exit 2; }
done

work=${SIGNOFF_DIR:-$root/build/flow}
cores=${NUM_CORES:-2}

# Start from an empty run folder
mkdir -p "$work"
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# Run the flow to the routed design
echo "flow: running ORFS in $work"
/usr/bin/time -f "%e %U %S" -o "$work/flow_time.txt" \
    make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    PROJECT_ROOT="$root" NUM_CORES="$cores" finish > "$work/flow.log" 2>&1 \
    || { echo "flow: ORFS failed, see $work/flow.log" >&2; tail -20 "$work/flow.log" >&2; exit 1; }
read -r wall user system < "$work/flow_time.txt"
echo "flow: done in $wall s wall, $(python3 -c "print(round(($user + $system) / 60, 1))") CPU-minutes"

# Time each corner in its own session
results=$work/results/sky130hd/mode_controller/base
reports=$work/reports/sky130hd/mode_controller/base
lib_home=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

for corner in slow fast; do
    case $corner in
        slow) liberty=$lib_home/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
        fast) liberty=$lib_home/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
    esac
    echo "flow: timing the $corner corner"
    ODB=$results/6_final.odb SPEF=$results/6_final.spef LIBERTY=$liberty SDC=$root/flow/constraint.sdc \
        openroad -no_init -exit "$root/flow/timing.tcl" > "$work/timing_$corner.log" 2>&1 \
        || { echo "flow: timing at $corner failed, see $work/timing_$corner.log" >&2; exit 1; }
done

# Report the figures
python3 "$root/flow/figures.py" "$reports/5_route_drc.rpt" "$work/logs/sky130hd/mode_controller/base/5_2_route.log" \
    slow="$work/timing_slow.log" fast="$work/timing_fast.log"
echo "flow: routed netlist in $results/6_final.v"
