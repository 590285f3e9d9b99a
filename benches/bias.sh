#!/usr/bin/env bash
# Bias over mismatch seeds and supply ramps
set -euo pipefail

root=$(pwd)
dir=${SIGNOFF_DIR:?run from signoff, or set SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD}
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}
vdd=${SIGNOFF_VDD:?}
corner=${SIGNOFF_CORNER:-tt}
measure=$root/build/measure/bin
seeds=8
vmid_target=0.35
step_mv=20

[ -x "$measure/mismatch" ] || { echo "bias: $measure/mismatch is missing, build it with make measure" >&2; exit 1; }

cd "$dir"
log() { echo "bias: $*" >&2; }

# Give the CPU seconds of this shell's finished child processes so far, from /proc, because a
# command substitution's own count of children starts at zero
cpu_children() {
    awk -v hz="$(getconf CLK_TCK)" '{ sub(/^.*\) /, ""); printf "%.0f", ($14 + $15) / hz }' "/proc/$$/stat"
}

# Draw a threshold offset for every device of the bias
"$measure/mismatch" "$netlist" bias_mismatch.sp > /dev/null

# Write one deck: the supply ramps from 0 V over the given time, settles, and then steps by
# -step_mv and +step_mv for the supply sensitivity. Seed 0 has no mismatch.
deck() {
    local name=$1 seed=$2 ramp=$3 settle=$4 largest=$5
    awk -v vdd="$vdd" -v ramp="$ramp" -v settle="$settle" -v largest="$largest" -v step="$step_mv" -v name="$name" -v seed="$seed" 'BEGIN {
        t1 = 1.7 * ramp + settle; t2 = t1 + 200e-9; t3 = t2 + 200e-9
        low = vdd - step / 1000; high = vdd + step / 1000
        printf "portile bias, seed %d, supply ramp of %g s\n", seed, ramp
        printf ".option seed=%d\n", (seed > 0) ? seed : 1
        printf ".include %s\n", ENVIRON["header"]
        printf ".include bias_mismatch.sp\n"
        printf ".param mismatch=%d\n", (seed > 0) ? 1 : 0
        printf ".option method=trap\n"
        # Ramp the supply as a smooth edge, and step it with 20 ns edges once the bias has settled.
        # Each level is read over 20 ns that end 25 ns before the centre of the next edge.
        printf "bsup vdd 0 v = %g*(1 + tanh((time - %g)/%g))/2 + %g*((1 + tanh((time - %g)/5n))/2) + %g*((1 + tanh((time - %g)/5n))/2)\n",
            vdd, ramp / 2, ramp / 4.4, low - vdd, t1, high - low, t2
        printf "vsup vdd_core vdd 0\n"
        printf "vpd pd 0 0\n"
        printf "xbias vdd_core 0 pd ib_pump ib_amp ib_vco vmid bias\n"
        # Loads of the pump reference, the pump amplifier and the oscillator header
        printf "vpump pump_load ib_pump 0\nNload_pump pump_load pump_load vdd vdd pmos_rvt l=20n nfin=7\n"
        printf "vamp amp_load ib_amp 0\nNload_amp amp_load amp_load vdd vdd pmos_rvt l=20n nfin=4\n"
        printf "vvco vco_load ib_vco 0\nNload_vco vco_load vco_load vdd vdd pmos_rvt l=20n nfin=1\n"
        # Hold the step to 0.2 ns, because the start-up kick that shunts R1 aborted the fast ramp at ff with 0.5 ns steps
        printf ".tran 1n %g 0 %s uic\n", t3, largest
        printf ".control\nset num_threads=1\nrun\n"
        printf "meas tran vmid_run avg v(vmid) from=%g to=%g\n", t1 - 45e-9, t1 - 25e-9
        printf "meas tran vmid_low avg v(vmid) from=%g to=%g\n", t2 - 45e-9, t2 - 25e-9
        printf "meas tran vmid_high avg v(vmid) from=%g to=%g\n", t3 - 25e-9, t3 - 5e-9
        printf "meas tran pump_run avg i(vpump) from=%g to=%g\n", t1 - 45e-9, t1 - 25e-9
        printf "meas tran amp_run avg i(vamp) from=%g to=%g\n", t1 - 45e-9, t1 - 25e-9
        printf "meas tran vco_run avg i(vvco) from=%g to=%g\n", t1 - 45e-9, t1 - 25e-9
        printf "meas tran supply_run avg i(vsup) from=%g to=%g\n", t1 - 45e-9, t1 - 25e-9
        printf ".endc\n.end\n"
    }' > "$name.sp"
}

# Run one deck, failing on any simulator error, and print its figures as one line
simulate() {
    local name=$1
    ngspice -b "$name.sp" > "$name.log" 2>&1 || true
    if grep -q -E "^Error|simulation\(s\) aborted|Timestep too small|interrupted due to error|could not be simulated|failed" "$name.log"; then
        log "ngspice failed in $name, see $PWD/$name.log"
        exit 1
    fi
    awk '$2 == "=" { value[$1] = $3 }
        END {
            n = split("vmid_run vmid_low vmid_high pump_run amp_run vco_run supply_run", key, " ")
            for (k = 1; k <= n; k++) {
                if (!(key[k] in value)) { print "no " key[k] > "/dev/stderr"; exit 1 }
                printf "%s%s", value[key[k]], (k < n) ? " " : "\n"
            }
        }' "$name.log" || { log "$name: a measure is missing, see $PWD/$name.log"; exit 1; }
}

export header
cpu_start=$(cpu_children)
log "corner $corner at $vdd V and ${SIGNOFF_TEMP:-} C, $seeds seeds"
: > seeds.txt
for seed in $(seq 0 "$seeds"); do
    for ramp in fast slow; do
        if [ "$ramp" = fast ]; then deck "${ramp}_$seed" "$seed" 5e-9 400e-9 0.2n; else deck "${ramp}_$seed" "$seed" 1e-6 400e-9 0.2n; fi
        read -r vmid low high pump amp vco supply < <(simulate "${ramp}_$seed")
        echo "$seed $ramp $vmid $low $high $pump $amp $vco $supply" >> seeds.txt
        log "seed $seed, $ramp ramp: vmid $vmid V, outputs $pump $amp $vco A, vmid $low and $high V at -/+$step_mv mV"
    done
done

# Fold the seeds into figures. A seed starts when both ramps leave vmid above 0.25 V and every
# output above 5 uA, and the two ramps agree within 2 mV on vmid.
awk -v target="$vmid_target" -v step="$step_mv" -v seeds="$seeds" -v vdd="$vdd" '
    { v[$1, $2] = $3; lo[$1, $2] = $4; hi[$1, $2] = $5; o[$1, $2, 1] = $6; o[$1, $2, 2] = $7; o[$1, $2, 3] = $8; s[$1, $2] = $9 }
    END {
        if (NR != 2 * (seeds + 1)) { print "bias: " NR " runs in seeds.txt" > "/dev/stderr"; exit 1 }
        failed = 0
        for (k = 0; k <= seeds; k++) {
            ok = 1
            for (r = 0; r < 2; r++) {
                ramp = r ? "slow" : "fast"
                if (v[k, ramp] < 0.25) ok = 0
                for (j = 1; j <= 3; j++) if (o[k, ramp, j] < 5e-6) ok = 0
            }
            d = v[k, "fast"] - v[k, "slow"]; if (d < 0) d = -d
            if (d > 2e-3) ok = 0
            if (!ok) { failed++; printf "bias: seed %d does not start\n", k > "/dev/stderr" }
            sens = (hi[k, "fast"] - lo[k, "fast"]) / (2 * step / 1000); if (sens < 0) sens = -sens
            if (sens > worst_sens) worst_sens = sens
        }
        nominal = v[0, "fast"]
        for (k = 1; k <= seeds; k++) {
            x = v[k, "fast"]; sum += x; sq += x * x
            if (k == 1 || x < low) low = x
            if (k == 1 || x > high) high = x
            for (j = 1; j <= 3; j++) { y = o[k, "fast", j] / o[0, "fast", j]; os[j] += y; oq[j] += y * y }
        }
        mean = sum / seeds; sigma = sqrt((sq - seeds * mean * mean) / (seeds - 1))
        offset = nominal - target; if (offset < 0) offset = -offset
        split("pump amp vco", name, " ")
        for (j = 1; j <= 3; j++) {
            m = os[j] / seeds; sd[j] = 100 * sqrt((oq[j] - seeds * m * m) / (seeds - 1))
            if (3 * sd[j] > worst) worst = 3 * sd[j]
        }
        printf "vmid_nominal_v = %.5f\n", nominal
        printf "vmid_mean_v = %.5f\n", mean
        printf "vmid_sigma_mv = %.3f\n", 1000 * sigma
        printf "vmid_min_v = %.5f\n", low
        printf "vmid_max_v = %.5f\n", high
        printf "vmid_spread_mv = %.3f\n", 1000 * (offset + 3 * sigma)
        for (j = 1; j <= 3; j++) printf "%s_nominal_ua = %.4f\n%s_sigma_pct = %.3f\n", name[j], 1e6 * o[0, "fast", j], name[j], sd[j]
        printf "output_spread_pct = %.3f\n", worst
        printf "start_failures = %d\n", failed
        printf "vmid_supply_mv_per_mv = %.4f\n", worst_sens
        printf "vmid_supply_nominal_mv_per_mv = %.4f\n", (hi[0, "fast"] - lo[0, "fast"]) / (2 * step / 1000)
        printf "power_uw = %.2f\n", -1e6 * vdd * s[0, "fast"]
    }' seeds.txt
echo "cpu_seconds = $(( $(cpu_children) - cpu_start ))"
