#!/usr/bin/env bash
# Logic testbench around the loop model
set -euo pipefail

root=$(pwd)
build=$root/build/tb
objects=$build/obj
table=$root/model/params/tt.txt

for file in rtl/files.f tb/logic_bench.cpp "$table"; do
    [ -f "$file" ] || { echo "logic bench: $file is missing, run from the repository root" >&2; exit 2; }
done
command -v verilator > /dev/null || { echo "logic bench: verilator is not installed" >&2; exit 2; }

rm -rf "$build"
mkdir -p "$objects"
sources=$(sed "s|^|$root/|" rtl/files.f)
flags=(--cc -Wno-fatal --top-module pll_ctrl --Mdir "$objects")

# Verilate once to find every synchronizer's hooks in the root class
echo "logic bench: verilating rtl/"
verilator "${flags[@]}" $sources > "$build/verilate.log" 2>&1 || { cat "$build/verilate.log" >&2; exit 2; }
cells=$(grep -ohE 'pll_ctrl__DOT__[A-Za-z0-9_]+__DOT__stage1' "$objects"/Vpll_ctrl___024root.h | sed 's/stage1$//' | sort -u)
[ -n "$cells" ] || { echo "logic bench: no sync_cell stage1 found in the Verilated logic" >&2; exit 2; }
{
    echo "// Synchronizers of the Verilated logic"
    echo "#define PORTILE_SYNC_CELLS(X) \\"
    for cell in $cells; do echo "    X($cell) \\"; done
    echo ""
} > "$build/sync_cells.hpp"
echo "logic bench: $(echo "$cells" | wc -l) synchronizers"

# Build the bench with the model
echo "logic bench: building"
verilator "${flags[@]}" --exe --build -j 2 -o logic_bench \
    -CFLAGS "-std=c++17 -O2 -I$root/model/src -I$build" \
    $sources "$root/tb/logic_bench.cpp" "$root"/model/src/*.cpp > "$build/build.log" 2>&1 \
    || { tail -40 "$build/build.log" >&2; echo "logic bench: build failed" >&2; exit 2; }

echo "logic bench: running"
"$objects/logic_bench" "$table"
