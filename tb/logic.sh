#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# logic.sh  Runs the logic benches and the reset test, prints figures
# ----------------------------------------------------------------------------
set -uo pipefail

bench=$1
reset=$2
trim=$3
folder=$4
mkdir -p "$folder"

# ---- Self-checking benches ---------------------------------------------------

# Runs one bench into its log, echoes its cases and sets failures and cases
# from its summary, which it must print.
run_bench() {
    local name=$1 log=$2
    shift 2
    "$@" > "$log" 2>&1
    local status=$?
    grep -E '^(case |  )' "$log"
    failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$log" | tail -n 1)
    cases=$(sed -n 's/^cases = \([0-9][0-9]*\)$/\1/p' "$log" | tail -n 1)
    if [ $status -ne 0 ] || [ -z "$failures" ] || [ -z "$cases" ]; then
        echo "logic: the $name stopped without its summary (exit $status), see $log" >&2
        tail -n 20 "$log" >&2
        exit 1
    fi
}

run_bench bench "$folder/bench.log" "$bench" +case=all
bench_failures=$failures
bench_cases=$cases

run_bench "trim search bench" "$folder/trim.log" vvp -n "$trim"
trim_failures=$failures
trim_cases=$cases

# ---- Icarus reset test -------------------------------------------------------

vvp -n "$reset" > "$folder/reset.log" 2>&1
reset_status=$?
reset_failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$folder/reset.log" | tail -n 1)
x_outputs=$(sed -n 's/^x_outputs = \([0-9][0-9]*\)$/\1/p' "$folder/reset.log" | tail -n 1)
grep -E '^  ' "$folder/reset.log"
if [ $reset_status -ne 0 ] || [ -z "$reset_failures" ] || [ -z "$x_outputs" ]; then
    echo "logic: the reset test stopped without its summary (exit $reset_status), see $folder/reset.log" >&2
    tail -n 20 "$folder/reset.log" >&2
    exit 1
fi

# ---- Figures -----------------------------------------------------------------

echo "failures = $((bench_failures + trim_failures + reset_failures))"
echo "cases = $((bench_cases + trim_cases))"
echo "x_outputs = $x_outputs"
