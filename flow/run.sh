#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh  Slice logic through the stock OpenROAD flow
# ----------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."

root=$(pwd)
work=$root/build/flow
cores=${FLOW_CORES:-4}
step=${1:-all}
case $step in
    route|report|all) ;;
    *) echo "flow: unknown step '$step'; give route, report or all" >&2; exit 1 ;;
esac

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "flow: FLOW_HOME does not hold OpenROAD-flow-scripts" >&2; exit 1; }
[ -n "${PDK_ROOT:-}" ] || { echo "flow: PDK_ROOT is not set" >&2; exit 1; }
for tool in openroad yosys; do
    command -v "$tool" >/dev/null 2>&1 || { echo "flow: $tool is not on PATH" >&2; exit 1; }
done

# ---- Flow --------------------------------------------------------------------

# Every output goes under WORK_HOME, and a stale run is removed first so that no
# report of an earlier run can be read. The finished mark is written last.
if [ "$step" != report ]; then
    rm -rf "$work"
    mkdir -p "$work"

    # bash's own timer counts the CPU time of every child of make
    TIMEFORMAT="%R %U %S $cores"
    status=0
    { time make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$root/flow/config.mk" \
          WORK_HOME="$work" NUM_CORES="$cores" finish > "$work/flow.log" 2>&1 || status=$?; } 2> "$work/time.txt"
    if [ $status -ne 0 ]; then
        echo "flow: the flow stopped (exit $status), see $work/flow.log" >&2
        tail -n 30 "$work/flow.log" >&2
        exit 1
    fi
    touch "$work/finished"
fi
[ "$step" = route ] && exit 0

# ---- Figures -----------------------------------------------------------------

[ -f "$work/finished" ] || { echo "flow: $work holds no finished flow run" >&2; exit 1; }
awk '{ printf "flow: %.0f s wall, %.0f s CPU on %d cores\n", $1, $2 + $3, $4 }' "$work/time.txt"
exec python3 -m flow.report "$work"
