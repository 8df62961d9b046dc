#!/bin/bash
# ---------------------------------------------------------------------------
# run.sh  builds and runs the tracking logic testbench
# ---------------------------------------------------------------------------
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# Compile
if ! iverilog -g2012 -Wall -o "$work/tb.vvp" \
        "$root/tests/rtl/tb_hp_track.sv" \
        "$root/rtl/hp_track.sv" \
        "$root/rtl/hp_lockdet.sv"; then
    echo "compile failed"
    echo "0 passed, 1 failed"
    exit 1
fi

# Simulate
vvp -n "$work/tb.vvp" > "$work/log" 2>&1
status=$?
grep -v '\$finish called' "$work/log"

# Verdict
summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$work/log" | tail -n 1)
if [ $status -ne 0 ] || [ -z "$summary" ]; then
    echo "simulation did not run to completion"
    exit 1
fi
failed=$(echo "$summary" | sed -E 's/.* ([0-9]+) failed$/\1/')
passed=$(echo "$summary" | sed -E 's/^([0-9]+) passed.*/\1/')
[ "$failed" -eq 0 ] && [ "$passed" -gt 0 ]
