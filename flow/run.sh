#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

for tool in openroad yosys klayout make; do
    command -v "$tool" > /dev/null || { echo "flow: $tool is not installed" >&2; exit 1; }
done
[ -f "${FLOW_HOME:-}/Makefile" ] || { echo "flow: FLOW_HOME does not hold OpenROAD-flow-scripts" >&2; exit 1; }
libs=${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd/lib
[ -d "$libs" ] || { echo "flow: no sky130_fd_sc_hd Liberty under PDK_ROOT" >&2; exit 1; }

work=${SIGNOFF_DIR:-build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
rm -rf "$work"/{logs,objects,reports,results}

# abc hangs in Yosys with a long TMPDIR
export TMPDIR=/tmp
export NUM_CORES=1

# KLayout and OpenROAD keep their settings under HOME
export HOME=$work/home
mkdir -p "$HOME"
flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work")
if ! "${flow[@]}" finish drc > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log"
    echo "flow: the flow stopped, see $work/flow.log" >&2
    exit 1
fi

stage=sky130hd/cal_fsm/base
FLOW_RESULTS=$work/results/$stage FLOW_REPORTS=$work/reports/$stage FLOW_SDC=flow/constraint.sdc \
    SLOW_LIB_FILES=$libs/sky130_fd_sc_hd__ss_100C_1v60.lib FAST_LIB_FILES=$libs/sky130_fd_sc_hd__ff_n40C_1v95.lib \
    openroad -exit -no_splash flow/report.tcl > "$work/report.log" 2>&1 || { cat "$work/report.log"; exit 1; }
grep -v '^\[INFO' "$work/report.log"

times > "$work/times"
tail -n 1 "$work/times" | tr 'ms' '  ' | awk '{ printf "flow: %.1f CPU-minutes\n", ($1 + $3) + ($2 + $4) / 60 }'
