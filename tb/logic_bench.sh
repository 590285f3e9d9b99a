#!/usr/bin/env bash
# Logic testbench around the loop model
set -euo pipefail

root=$(pwd)
build=$root/build/tb
table=$root/model/params/tt.txt

for file in tb/build_bench.sh "$table"; do
    [ -f "$file" ] || { echo "logic bench: $file is missing, run from the repository root" >&2; exit 2; }
done
source tb/build_bench.sh
build_bench "logic bench" tb/logic_bench.cpp "$build" 2

echo "logic bench: running"
"$build/obj/logic_bench" "$table"
