#!/usr/bin/env bash
# Logic benches
set -euo pipefail
cd "$(dirname "$0")/.."

# Run the reset test in Icarus
echo "logic: reset test" >&2
bash tb/reset_test.sh

# Run the self-checking bench around the loop model
echo "logic: bench around the loop model" >&2
bash tb/logic_bench.sh

# Print the CPU of the finished child processes, the benches and their builds
echo "cpu_seconds = $(awk -v hz="$(getconf CLK_TCK)" '{ sub(/^.*\) /, ""); printf "%.0f", ($14 + $15) / hz }' "/proc/$$/stat")"
