#!/bin/bash
# ---------------------------------------------------------------------------
# build.sh  builds the d_cosim model of the control logic
# ---------------------------------------------------------------------------
set -euo pipefail

if [ $# -lt 1 ] || [ $# -gt 2 ]; then
    echo "usage: bench/cosim/build.sh OUTPUT_DIR [hp_loop_logic|hp_ringil_logic|hp_cal_logic|hp_ringil_cal]" >&2
    exit 2
fi
top=${2:-hp_loop_logic}

root=$(cd "$(dirname "$0")/../.." && pwd)
mkdir -p "$1"
out=$(cd "$1" && pwd)

# Sources: the whole logic, or the detectors' search alone
case "$top" in
    hp_loop_logic) sources=("$root/bench/cosim/hp_loop_logic.sv" "$root"/rtl/*.sv) ;;
    hp_ringil_logic) sources=("$root/bench/cosim/hp_ringil_logic.sv" "$root"/rtl/*.sv) ;;
    hp_cal_logic)  sources=("$root/bench/cosim/hp_cal_logic.sv" "$root/rtl/hp_cal.sv") ;;
    hp_ringil_cal) sources=("$root/bench/cosim/hp_ringil_cal.sv" "$root/rtl/hp_cal.sv") ;;
    *) echo "build.sh: unknown top '$top'" >&2; exit 2 ;;
esac

# Verilate and link
# vlnggen names its library after a .v source and leaves an oddly named one
# for .sv sources, so whatever it wrote is renamed after the top.
work="$out/${top}_work"
rm -rf "$work"
mkdir -p "$work"
cd "$work"
ngspice -b vlnggen -- --top-module "$top" "${sources[@]}" \
    < /dev/null > "$work/vlnggen.log" 2>&1 || true

library=$(find "$work" -maxdepth 1 -type f -name '*.so' | head -n 1)
if [ -z "$library" ]; then
    cat "$work/vlnggen.log" >&2
    echo "build.sh: vlnggen produced no library" >&2
    exit 1
fi
mv -f "$library" "$out/$top.so"
echo "built $out/$top.so"
