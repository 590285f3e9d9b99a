#!/usr/bin/env bash
# Build of a Verilated bench around the loop model

# Verilate rtl/ and build SOURCE with the model into BUILD/obj/NAME, where NAME is SOURCE's stem
# Usage: build_bench LABEL SOURCE BUILD JOBS, run from the repository root; exits 2 on failure.
build_bench() {
    local label=$1 source=$2 build=$3 jobs=$4
    local root objects sources name cells
    root=$(pwd)
    objects=$build/obj
    name=$(basename "$source" .cpp)

    for file in rtl/files.f "$source"; do
        [ -f "$file" ] || { echo "$label: $file is missing, run from the repository root" >&2; exit 2; }
    done
    command -v verilator > /dev/null || { echo "$label: verilator is not installed" >&2; exit 2; }

    rm -rf "$build"
    mkdir -p "$objects"
    sources=$(sed "s|^|$root/|" rtl/files.f)
    local flags=(--cc -Wno-fatal --top-module pll_ctrl --Mdir "$objects")

    # Verilate once to find every synchronizer's hooks in the root class
    echo "$label: verilating rtl/"
    verilator "${flags[@]}" $sources > "$build/verilate.log" 2>&1 || { cat "$build/verilate.log" >&2; exit 2; }
    cells=$(grep -ohE 'pll_ctrl__DOT__[A-Za-z0-9_]+__DOT__stage1' "$objects"/Vpll_ctrl___024root.h | sed 's/stage1$//' | sort -u)
    [ -n "$cells" ] || { echo "$label: no sync_cell stage1 found in the Verilated logic" >&2; exit 2; }
    {
        echo "// Synchronizers of the Verilated logic"
        echo "#define PORTILE_SYNC_CELLS(X) \\"
        for cell in $cells; do echo "    X($cell) \\"; done
        echo ""
    } > "$build/sync_cells.hpp"
    echo "$label: $(echo "$cells" | wc -l) synchronizers"

    # Build the bench with the model
    echo "$label: building"
    verilator "${flags[@]}" --exe --build -j "$jobs" -o "$name" \
        -CFLAGS "-std=c++17 -O2 -I$root/model/src -I$root/tb -I$build" \
        $sources "$root/$source" "$root"/model/src/*.cpp > "$build/build.log" 2>&1 \
        || { tail -40 "$build/build.log" >&2; echo "$label: build failed" >&2; exit 2; }
}
