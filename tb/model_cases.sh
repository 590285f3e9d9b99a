#!/usr/bin/env bash
# Review cases in the loop model with the control logic
set -euo pipefail

[ $# -eq 1 ] || { echo "usage: tb/model_cases.sh PARAMETER_TABLE" >&2; exit 2; }

# Resolve the table before moving to the repository root, falling back on the sign-off folder
table=$1
if [ ! -f "$table" ] && [ -n "${SIGNOFF_DIR:-}" ] && [ -f "$SIGNOFF_DIR/$table" ]; then
    table=$SIGNOFF_DIR/$table
fi
[ -f "$table" ] || { echo "model cases: parameter table $1 is missing" >&2; exit 2; }
table=$(realpath "$table")
cd "$(dirname "$0")/.."

# Build in the sign-off folder when there is one, because corners may run at once
if [ -n "${SIGNOFF_DIR:-}" ]; then
    build=$SIGNOFF_DIR/model_cases
else
    build=$(pwd)/build/model_cases
fi

[ -f tb/build_bench.sh ] || { echo "model cases: tb/build_bench.sh is missing" >&2; exit 2; }
source tb/build_bench.sh
build_bench "model cases" tb/model_cases.cpp "$build" 1

echo "model cases: running"
"$build/obj/model_cases" "$table"
