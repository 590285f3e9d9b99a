#!/usr/bin/env bash
# Block benches at one corner
set -uo pipefail

cd "$(dirname "$0")/.."
sweep_name=blocks
source benches/sweep.sh || exit 1

corner=${1:-tt}
benches="vco divider pump switch bias"
found=$(sweep_corner_benches) || exit 1

# Run every bench, and keep going past a failed one
failed=()
for bench in $benches; do
    if ! grep -qx "$bench" <<< "$found"; then
        sweep_log "$bench: $config has no [[bench]] of that name with corners"
        failed+=("$bench")
        continue
    fi
    sweep_log "$bench at $corner"
    if ! signoff sim "$config" "$bench" --corner "$corner" < /dev/null; then
        sweep_log "$bench failed at $corner"
        failed+=("$bench")
    fi
done

if (( ${#failed[@]} )); then
    sweep_log "failed at $corner: $(sweep_join "${failed[@]}")"
    exit 1
fi
sweep_log "every bench passed at $corner: $(sweep_join $benches)"
