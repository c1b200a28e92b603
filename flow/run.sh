#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
design=$work/results/sky130hd/zamtic_ctrl/base
# wall, user and system seconds of each timed step, summed at the end
TIMEFORMAT='%R %U %S'

test -f "${FLOW_HOME:?FLOW_HOME is not set}/Makefile" || { echo "flow: no flow under $FLOW_HOME" >&2; exit 1; }
rm -rf "$work"
mkdir -p "$work"
export ZAMTIC_ROOT=$root

# the kit's slow and fast libraries nearest 1.62 to 1.98 V and 0 to 70 C; none sits at 1.98 V
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
export ZAMTIC_SLOW_LIB=$lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export ZAMTIC_FAST_LIB=$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
test -f "$ZAMTIC_SLOW_LIB" && test -f "$ZAMTIC_FAST_LIB" || { echo "flow: corner libraries missing under $lib" >&2; exit 1; }
# a make above this one must not pass its jobs and flags into the flow's own
if ! { time env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -C "$work" -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 finish > "$work/flow.log" 2>&1; } 2> "$work/flow.time"; then
    echo "flow: the stock flow failed; see build/flow/flow.log" >&2
    exit 1
fi

# flow output stays in logs, so that no line of it reads as a figure
{ time DESIGN=$design SDC=$root/flow/zamtic_ctrl.sdc openroad -exit -no_init -threads 2 "$root/flow/timing.tcl" > "$work/timing.log" 2>&1; } 2> "$work/timing.time" || {
    echo "flow: the timing report failed; see build/flow/timing.log" >&2
    exit 1
}
PYTHONPATH=$root/python python3 -m zamtic.flow "$work/timing.log" "$work/logs/sky130hd/zamtic_ctrl/base/5_2_route.json"
awk '{ wall += $1; cpu += $2 + $3 } END { if (NR != 2) exit 1; printf "analysis_s = %.1f\ncpu_s = %.1f\n", wall, cpu }' \
    "$work/flow.time" "$work/timing.time"
