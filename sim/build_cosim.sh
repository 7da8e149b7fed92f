#!/usr/bin/env bash
set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: $0 OUTPUT_DIR" >&2
    exit 2
fi

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
mkdir -p "$1"
out="$(cd "$1" && pwd)"
work="$out/vlnggen"
library=ldo_controller_cosim.so

# TOOLS
for tool in ngspice verilator; do
    if ! command -v "$tool" >/dev/null; then
        echo "error: $tool is not on PATH" >&2
        exit 1
    fi
done

# Strip -march=native because gcc 12.2 miscompiles under it on some hosts.
export CFLAGS="${CFLAGS:-}" CXXFLAGS="${CXXFLAGS:-}"
CFLAGS="${CFLAGS//-march=native/}"
CXXFLAGS="${CXXFLAGS//-march=native/}"

# BUILD
# vlnggen must start in an empty folder, because stray headers in the current
# folder are picked up by the generated code. It also exits 0 on failure.
rm -rf "$work" "$out/$library"
mkdir -p "$work"
(
    cd "$work"
    ngspice vlnggen -- -Wall --top-module ldo_controller_cosim \
        "$root/sim/ldo_controller_cosim.v" "$root/rtl/ldo_controller.sv" \
        "$root/sim/sg13g2_lgcp_1.v"
) >"$work/build.log" 2>&1 || true

if [ ! -f "$work/$library" ]; then
    cat "$work/build.log" >&2
    echo "error: vlnggen did not produce $library (log in $work/build.log)" >&2
    exit 1
fi

# PORT ORDER CHECK
# The d_cosim bit lists follow the port order of the generated header, so a
# change there would silently swap nets in every deck.
expected_inputs='VL_DATA(8,control,2,0)'
expected_outputs="$(for byte in 0 1 2 3 4 5 6 7; do echo "VL_DATA(8,en_byte$byte,7,0)"; done; echo 'VL_DATA(8,pen,0,0)')"
objdir="$work/ldo_controller_cosim_obj_dir"
if [ "$(grep VL_DATA "$objdir/inputs.h")" != "$expected_inputs" ] ||
   [ "$(grep VL_DATA "$objdir/outputs.h")" != "$expected_outputs" ]; then
    echo "error: unexpected port order in $objdir/inputs.h or outputs.h" >&2
    exit 1
fi

mv "$work/$library" "$out/$library"
rm -rf "$work"
echo "built $out/$library"
