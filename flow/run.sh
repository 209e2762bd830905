#!/bin/sh
# flow/run.sh: the gain logic agrella_gainctl through the kit's stock OpenROAD-flow-scripts
# (sky130hd) to a routed block, then OpenSTA at each corner on the routed result, then the
# figures of the flow bench.
#
#   sh flow/run.sh [RUN_DIR]       (from anywhere; RUN_DIR defaults to build/flow)
#
# 1. $FLOW_HOME/Makefile (default /opt/orfs/flow) with DESIGN_CONFIG = flow/config.mk, target
#    finish (synthesis, floorplan, placement, clock tree, routing, final report), run from
#    RUN_DIR with WORK_HOME = RUN_DIR: results, logs, reports and objects go there, nothing into
#    $FLOW_HOME. The flow repairs timing at its two corners (CORNERS = slow fast) in one session.
# 2. flow/sta.tcl in OpenSTA (sta), once for each corner with only that corner's Liberty loaded,
#    on 6_final.v and 6_final.spef with flow/constraint.sdc (5% derate): the stock flow's final
#    report gives one worst slack over both corners, not each corner's.
# 3. flow/flow_report.py reads the flow's reports and prints route_violations, setup_slack_ns
#    and hold_slack_ns (worst over slow and fast); a report that is missing or unreadable fails.
# Exits non-zero if any step fails.
set -eu

ROOT=$(cd "$(dirname "$0")/.." && pwd)
RUN=${1:-$ROOT/build/flow}
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
# Two threads: the machine's cores are shared with the ngspice benches of the sign-off.
JOBS=${FLOW_THREADS:-2}

mkdir -p "$RUN"
RUN=$(cd "$RUN" && pwd)
case "$RUN" in "$FLOW_HOME"*) echo "flow/run.sh: the run folder must lie outside $FLOW_HOME" >&2; exit 1;; esac
rm -rf "$RUN/results" "$RUN/logs" "$RUN/reports" "$RUN/objects" "$RUN/sta"

echo "flow/run.sh: ORFS ($FLOW_HOME, sky130hd) in $RUN; log in $RUN/flow.log"
# The stock flow's make, run from the run folder (never from $FLOW_HOME).
orfs() {
    ( cd "$RUN" && make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" PDK_ROOT="$PDK_ROOT" \
        DESIGN_CONFIG="$ROOT/flow/config.mk" AGRELLA_ROOT="$ROOT" WORK_HOME="$RUN" \
        OPENROAD_EXE="$(command -v openroad)" OPENSTA_EXE="$(command -v sta)" \
        YOSYS_EXE="$(command -v yosys)" NUM_CORES="$JOBS" "$@" )
}
orfs finish >"$RUN/flow.log" 2>&1 \
  || { tail -30 "$RUN/flow.log" >&2; echo "flow/run.sh: the stock flow failed" >&2; exit 1; }

RES="$RUN/results/sky130hd/agrella_gainctl/base"
REP="$RUN/reports/sky130hd/agrella_gainctl/base"
mkdir -p "$RUN/sta"
for corner in slow fast; do
    # The corner's Liberty as flow/config.mk gives it to the flow (SLOW_LIB_FILES, FAST_LIB_FILES).
    var=$(echo "$corner" | tr a-z A-Z)_LIB_FILES
    lib=$(orfs "print-$var" 2>/dev/null | sed -n "s/^$var: //p")
    [ -f "$lib" ] || { echo "flow/run.sh: no Liberty file for corner $corner ('$lib')" >&2; exit 1; }
    STA_CORNER=$corner STA_LIB="$lib" STA_NETLIST="$RES/6_final.v" STA_SPEF="$RES/6_final.spef" \
    STA_SDC="$ROOT/flow/constraint.sdc" STA_REPORT="$REP/sta_$corner.rpt" \
      sta -no_init -no_splash -exit "$ROOT/flow/sta.tcl" >"$RUN/sta/sta_$corner.log" 2>&1 \
      || { tail -20 "$RUN/sta/sta_$corner.log" >&2; echo "flow/run.sh: OpenSTA failed at $corner" >&2; exit 1; }
done

LOG="$RUN/logs/sky130hd/agrella_gainctl/base"
python3 "$ROOT/flow/flow_report.py" --route-log "$LOG/5_2_route.log" --drc-report "$REP/5_route_drc.rpt" \
    --final-report "$REP/6_finish.rpt" --sta slow="$REP/sta_slow.rpt" --sta fast="$REP/sta_fast.rpt"
