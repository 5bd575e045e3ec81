#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work"
for tool in verilator iverilog vvp; do
    command -v "$tool" > /dev/null || { echo "logic: $tool is not installed" >&2; exit 1; }
done

# each figure must come exactly once from a run that ended well
run() {
    local figure=$1 log=$2
    shift 2
    if ! "$@" > "$log" 2>&1; then
        cat "$log"
        echo "logic: $* failed" >&2
        exit 1
    fi
    cat "$log"
    if [ "$(grep -c "^$figure = [0-9][0-9]*\$" "$log")" != 1 ]; then
        echo "logic: no single $figure in $log" >&2
        exit 1
    fi
}

# self-checking bench around the comparator model
# Verilator would stop on the RTL's 3-bit counters compared with int constants, and on the testbench's
# delays taken from variables, which are never zero
if ! verilator --binary --timing -Wno-WIDTHEXPAND -Wno-ZERODLY -j 2 --top-module cal_fsm_bench \
        -Mdir "$work/bench" rtl/cal_fsm.sv benches/cal_fsm_bench.sv > "$work/bench_build.log" 2>&1; then
    cat "$work/bench_build.log"
    echo "logic: the bench does not build" >&2
    exit 1
fi
run failures "$work/bench.log" "$work/bench/Vcal_fsm_bench" +verilator+quiet

# reset test in Icarus
iverilog -g2012 -s cal_fsm_reset -o "$work/reset.vvp" rtl/cal_fsm.sv benches/cal_fsm_reset.sv
run unknown_outputs "$work/reset.log" vvp -n "$work/reset.vvp"
