#!/usr/bin/env bash
# rv_dwa through the kit's stock OpenROAD-flow-scripts flow on ihp-sg13g2 and its KLayout DRC; prints setup_slack_ns, hold_slack_ns, route_violations
set -euo pipefail
ROOT="$(cd "$(dirname "$0")/.." && pwd)"
fail() { echo "flow/run_flow.sh: $*" >&2; exit 1; }

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "\$FLOW_HOME ('${FLOW_HOME:-}') is not OpenROAD-flow-scripts' flow folder"
[ -d "$FLOW_HOME/platforms/ihp-sg13g2" ] || fail "no platform ihp-sg13g2 under $FLOW_HOME/platforms"
for tool in make yosys openroad python3; do
  command -v "$tool" >/dev/null 2>&1 || fail "$tool not found on PATH"
done

# build
WORK="${FLOW_WORK:-$ROOT/build/flow}"
rm -rf "$WORK"
mkdir -p "$WORK"
export RAMVOX_ROOT="$ROOT"
TIMEFORMAT='%R %U %S'
# the flow's own make must not inherit an outer make's flags: with an inherited -j its finish and drc targets stop
# ("No rule to make target ... 2_1_floorplan.sdc"; CI's run of 6198c0a)
unset MAKEFLAGS MFLAGS MAKEOVERRIDES MAKELEVEL
if ! { time make -C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$WORK" RAMVOX_ROOT="$ROOT" \
       NUM_CORES="${FLOW_CORES:-2}" finish drc > "$WORK/flow.log" 2>&1; } 2> "$WORK/time.txt"; then
  tail -n 25 "$WORK/flow.log" >&2
  fail "the flow stopped (log: $WORK/flow.log)"
fi
read -r wall user sys < "$WORK/time.txt" || fail "no run time in $WORK/time.txt"
echo "flow: ${wall} s wall, $(python3 -c "print(round($user + $sys, 1))") s CPU (user and system), NUM_CORES ${FLOW_CORES:-2}"

# figures
REPORTS="$WORK/reports/ihp-sg13g2/rv_dwa/base"
python3 "$ROOT/py/flow_figures.py" --logs "$WORK/logs/ihp-sg13g2/rv_dwa/base" --reports "$REPORTS" --corners slow fast \
  --klayout-drc "$REPORTS/6_drc.lyrdb" || fail "the flow's reports could not be read, or its KLayout DRC found more than density rules"
