#!/bin/bash
# ---------------------------------------------------------------------------
# run.sh  builds and runs the logic unit testbenches
# ---------------------------------------------------------------------------
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

passed=0
failed=0

# Each testbench runs against every RTL file and prints "P passed, F failed".
# The wrapper test also needs the d_cosim wrapper.
for bench in tb_hp_track tb_hp_parts tb_hp_cal tb_hp_loop_logic; do
    extra=()
    [ "$bench" = tb_hp_loop_logic ] && extra=("$root/bench/cosim/hp_loop_logic.sv")
    if ! iverilog -g2012 -s "$bench" -o "$work/$bench.vvp" "$root/tests/rtl/$bench.sv" "${extra[@]}" \
            "$root"/rtl/*.sv > "$work/$bench.compile" 2>&1; then
        cat "$work/$bench.compile"
        echo "$bench: compile failed"
        failed=$((failed + 1))
        continue
    fi

    vvp -n "$work/$bench.vvp" > "$work/$bench.log" 2>&1
    status=$?
    grep -v -E '\$finish called|^[0-9]+ passed, [0-9]+ failed$' "$work/$bench.log"

    summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$work/$bench.log" | tail -n 1)
    if [ $status -ne 0 ] || [ -z "$summary" ]; then
        echo "$bench: simulation did not run to completion"
        failed=$((failed + 1))
        continue
    fi
    passed=$((passed + $(echo "$summary" | sed -E 's/^([0-9]+) passed.*/\1/')))
    failed=$((failed + $(echo "$summary" | sed -E 's/.* ([0-9]+) failed$/\1/')))
done

# Verdict
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ] && [ "$passed" -gt 0 ]
