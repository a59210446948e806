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

# ---- Verilator bench ---------------------------------------------------------

"$bench" +case=all > "$folder/bench.log" 2>&1
bench_status=$?
grep -E '^(case |  )' "$folder/bench.log"
bench_failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$folder/bench.log" | tail -n 1)
bench_cases=$(sed -n 's/^cases = \([0-9][0-9]*\)$/\1/p' "$folder/bench.log" | tail -n 1)
if [ $bench_status -ne 0 ] || [ -z "$bench_failures" ] || [ -z "$bench_cases" ]; then
    echo "logic: the bench stopped without its summary (exit $bench_status), see $folder/bench.log" >&2
    tail -n 20 "$folder/bench.log" >&2
    exit 1
fi

# ---- Icarus trim search bench -------------------------------------------------

vvp -n "$trim" > "$folder/trim.log" 2>&1
trim_status=$?
grep -E '^(case |  )' "$folder/trim.log"
trim_failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$folder/trim.log" | tail -n 1)
trim_cases=$(sed -n 's/^cases = \([0-9][0-9]*\)$/\1/p' "$folder/trim.log" | tail -n 1)
if [ $trim_status -ne 0 ] || [ -z "$trim_failures" ] || [ -z "$trim_cases" ]; then
    echo "logic: the trim search bench stopped without its summary (exit $trim_status), see $folder/trim.log" >&2
    tail -n 20 "$folder/trim.log" >&2
    exit 1
fi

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
