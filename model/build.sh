#!/bin/bash
# ---------------------------------------------------------------------------
# build.sh  model logic library and oscillator for the model bench
# ---------------------------------------------------------------------------
set -euo pipefail

if [ $# -lt 1 ] || [ $# -gt 2 ]; then
    echo "usage: model/build.sh OUTPUT_DIR [RTL_DIR]" >&2
    exit 2
fi

root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
out=$(cd "$1" && pwd)
rtl=$(cd "${2:-$root/rtl}" && pwd)

if [ ! -f "$rtl/hp_ctrl.sv" ]; then
    echo "model/build.sh: $rtl/hp_ctrl.sv does not exist" >&2
    exit 1
fi

# Oscillator
openvaf "$root/model/hp_osc_model.va" -o "$out/hp_osc_model.osdi" > "$out/openvaf.log" 2>&1 \
    || { cat "$out/openvaf.log" >&2; exit 1; }

# Bring-up code, plain C99 without host-specific flags
work="$out/hp_model_logic_work"
rm -rf "$work"
mkdir -p "$work"
objects=()
for source in hp_bringup hp_host; do
    gcc -std=c99 -O2 -fPIC -Wall -Wextra -c "$root/sw/$source.c" -o "$work/$source.o"
    objects+=("$work/$source.o")
done

# Verilate
# vlnggen's own link leaves out the C objects, so the library is linked
# again here with them.
cd "$work"
ngspice -b vlnggen -- --top-module hp_model_logic -Wno-fatal \
    "$root/model/hp_model_logic.sv" "$root/model/hp_model_host.sv" "$rtl"/*.sv "${objects[@]}" \
    < /dev/null > "$work/vlnggen.log" 2>&1 || true

objdir=$(find "$work" -maxdepth 1 -type d -name '*_obj_dir' | head -n 1)
if [ -z "$objdir" ] || [ ! -f "$objdir/Vlng__ALL.a" ]; then
    cat "$work/vlnggen.log" >&2
    echo "model/build.sh: vlnggen produced no model" >&2
    exit 1
fi
g++ --shared "$objdir/verilator_shim.o" "$objdir/verilated.o" "$objdir/verilated_threads.o" \
    "${objects[@]}" "$objdir/Vlng__ALL.a" -pthread -o "$out/hp_model_logic.so"
if nm -D --undefined-only "$out/hp_model_logic.so" | grep -q hp_host_tick; then
    echo "model/build.sh: hp_host_tick is not linked in" >&2
    exit 1
fi
echo "built $out/hp_model_logic.so and $out/hp_osc_model.osdi"
