#!/bin/bash
# ---------------------------------------------------------------------------
# run.sh  runs the closed-loop logic bench and the reset test
# ---------------------------------------------------------------------------
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
out=${1:-${SIGNOFF_DIR:-$root/build/logic}}
mkdir -p "$out" || exit 2

# Compile
# Icarus prints "sorry" notes for part-selects in always_comb, so the
# compile output goes to the log and only the status is judged.
if ! iverilog -g2012 -s tb_logic -o "$out/logic.vvp" \
        "$root/bench/logic/tb_logic.sv" "$root/bench/logic/hp_model.sv" \
        "$root"/rtl/*.sv > "$out/compile_logic.log" 2>&1; then
    cat "$out/compile_logic.log" >&2
    echo "run.sh: the logic bench does not compile" >&2
    exit 1
fi
if ! iverilog -g2012 -s tb_reset -o "$out/reset.vvp" \
        "$root/bench/logic/tb_reset.sv" "$root"/rtl/*.sv > "$out/compile_reset.log" 2>&1; then
    cat "$out/compile_reset.log" >&2
    echo "run.sh: the reset test does not compile" >&2
    exit 1
fi

# Simulate
vvp -n "$out/logic.vvp" > "$out/logic.log" 2>&1
logic_status=$?
vvp -n "$out/reset.vvp" > "$out/reset.log" 2>&1
reset_status=$?

# Verdict
failures=$(grep -E '^failures = [0-9]+$' "$out/logic.log" | tail -n 1)
calfail=$(grep -E '^calfail_reported = [01]$' "$out/logic.log" | tail -n 1)
unknown=$(grep -E '^reset_unknown_outputs = [0-9]+$' "$out/reset.log" | tail -n 1)
if [ $logic_status -ne 0 ] || [ $reset_status -ne 0 ] \
        || [ -z "$failures" ] || [ -z "$calfail" ] || [ -z "$unknown" ]; then
    echo "run.sh: a simulation did not run to its verdict (logs in $out)" >&2
    exit 1
fi
echo "$failures"
echo "$calfail"
echo "$unknown"

# CPU seconds of this script's children, from bash's times
times > "$out/times.txt"
awk 'NR == 2 { gsub(/[ms]/, " "); printf "cpu_s = %.1f\n", $1 * 60 + $2 + $3 * 60 + $4 }' "$out/times.txt"
