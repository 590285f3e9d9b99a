#!/usr/bin/env bash
# Icarus reset test of the control logic

set -u -o pipefail

build=build/rtl
cases=(running stopped)

# Check the tools
for tool in iverilog vvp; do
    if ! command -v "$tool" > /dev/null; then
        echo "reset_test: $tool not found" >&2
        exit 2
    fi
done

for file in rtl/files.f tb/reset_tb.sv; do
    if [ ! -f "$file" ]; then
        echo "reset_test: $file not found, run from the repository root" >&2
        exit 2
    fi
done

mapfile -t sources < <(grep -v '^[[:space:]]*$' rtl/files.f)
mkdir -p "$build"

# Compile
echo "compiling ${#sources[@]} files and tb/reset_tb.sv"
if ! iverilog -g2012 -o "$build/reset_tb.vvp" -s reset_tb "${sources[@]}" tb/reset_tb.sv; then
    echo "reset_test: compilation failed" >&2
    exit 1
fi

# Run each case and add up the unknown bits
total=0
for name in "${cases[@]}"; do
    log="$build/reset_$name.log"
    if ! vvp -n "$build/reset_tb.vvp" "+div=$name" | tee "$log"; then
        echo "reset_test: case div $name failed to run" >&2
        exit 1
    fi
    count=$(sed -n 's/^case_unknowns = \([0-9][0-9]*\)$/\1/p' "$log")
    if [ -z "$count" ] || grep -q -i "fatal\|error" "$log"; then
        echo "reset_test: case div $name gave no result" >&2
        exit 1
    fi
    total=$((total + count))
done

echo "reset_unknowns = $total"
