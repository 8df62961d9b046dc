#!/bin/bash
# ---------------------------------------------------------------------------
# build.sh  builds the d_cosim model of the control logic
# ---------------------------------------------------------------------------
set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: bench/cosim/build.sh OUTPUT_DIR" >&2
    exit 2
fi

root=$(cd "$(dirname "$0")/../.." && pwd)
mkdir -p "$1"
out=$(cd "$1" && pwd)

# Sources
sources=("$root/bench/cosim/hp_loop_logic.sv" "$root"/rtl/*.sv)

# Verilate and link
# vlnggen names its library after a .v source and leaves an oddly named one
# for .sv sources, so whatever it wrote is renamed to hp_loop_logic.so.
work="$out/hp_loop_logic_work"
rm -rf "$work"
mkdir -p "$work"
cd "$work"
ngspice -b vlnggen -- --top-module hp_loop_logic "${sources[@]}" \
    < /dev/null > "$work/vlnggen.log" 2>&1 || true

library=$(find "$work" -maxdepth 1 -type f -name '*.so' | head -n 1)
if [ -z "$library" ]; then
    cat "$work/vlnggen.log" >&2
    echo "build.sh: vlnggen produced no library" >&2
    exit 1
fi
mv -f "$library" "$out/hp_loop_logic.so"
echo "built $out/hp_loop_logic.so"
