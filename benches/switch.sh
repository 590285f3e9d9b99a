#!/bin/bash
# Clock switch over mismatch seeds
set -euo pipefail

bench=benches/switch.sp
mismatch=build/measure/bin/mismatch
work=${SIGNOFF_DIR:?}
seeds=30

# compose one deck from the header, a netlist and the bench with its select offsets
compose() {
    local netlist=$1 offsets=$2 deck=$3
    {
        head -n 1 "$bench"
        echo ".include $SIGNOFF_HEADER"
        echo ".include $netlist"
        tail -n +2 "$bench" | sed "s/^\.param offset_up=.*/.param $offsets/"
    } > "$deck"
}

# run one deck and print its narrowest pulse, failing on any simulator error
run() {
    local deck=$1 log=$2
    ngspice -b "$deck" > "$log" 2>&1 || true
    if grep -qi "timestep too small\|op failed\|simulation interrupted" "$log"; then
        echo "simulation failed: $log" >&2
        exit 1
    fi
    local value
    value=$(awk '/^min_pulse_pct/ {print $3}' "$log" | tail -n 1)
    if [ -z "$value" ]; then
        echo "no pulse figure in $log" >&2
        exit 1
    fi
    echo "$value"
}

# nominal run
compose "$SIGNOFF_NETLIST" "offset_up=1.07n offset_down=2.31n" "$work/switch_nominal.sp"
nominal=$(run "$work/switch_nominal.sp" "$work/switch_nominal.log")
echo "nominal: $nominal %"
awk '/^supply_current_ua/ {print "supply_current_ua = " $3}' "$work/switch_nominal.log"

# mismatch seeds, each with its own select offsets
worst=$nominal
for seed in $(seq 1 $seeds); do
    "$mismatch" --seed "$seed" --vt-sigma "${SIGNOFF_VT_SIGMA:?}" "$SIGNOFF_NETLIST" "$work/netlist_$seed.sp"
    offsets=$(awk -v s="$seed" 'BEGIN { printf "offset_up=%.4gp offset_down=%.4gp", (s*136.7) % 4000, (s*293.1 + 1700) % 4000 }')
    compose "$work/netlist_$seed.sp" "$offsets" "$work/switch_$seed.sp"
    value=$(run "$work/switch_$seed.sp" "$work/switch_$seed.log")
    echo "seed $seed: $value %"
    worst=$(awk -v a="$worst" -v b="$value" 'BEGIN { print (b < a) ? b : a }')
done

echo "min_pulse_pct_nominal = $nominal"
echo "min_pulse_pct = $worst"
