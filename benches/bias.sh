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
seeds=32
ramp_seeds=8
vmid_target=0.35
step_mv=20

[ -x "$measure/mismatch" ] || { echo "bias: $measure/mismatch is missing, build it with make measure" >&2; exit 1; }
source "$root/benches/dies.sh"

cd "$dir"
log() { echo "bias: $*" >&2; }

# Give the CPU seconds of this shell's finished child processes so far, from /proc, because a
# command substitution's own count of children starts at zero
cpu_children() {
    awk -v hz="$(getconf CLK_TCK)" '{ sub(/^.*\) /, ""); printf "%.0f", ($14 + $15) / hz }' "/proc/$$/stat"
}

log "corner $corner at $vdd V and ${SIGNOFF_TEMP:-} C, $seeds dies at the operating point and $ramp_seeds on supply ramps"

# Draw a threshold offset for every device of the bias
"$measure/mismatch" "$netlist" bias_mismatch.sp > /dev/null

# Dies

# Write each seed's die as a subcircuit of its own (bias_seedN) with its offsets as numbers, so
# that the dies can share one deck
dies_write bias_mismatch.sp bias $(seq 1 "$seeds")
log "offsets of seeds 1 to $seeds written, $(wc -l < offsets_1.txt) devices a die"

# Operating points

# Run a group of dies side by side in one DC sweep of their shared supply over -step_mv, 0 and
# +step_mv, and append one line a die to operating_points.txt: seed, the lowest supply, vmid at the
# three supplies, the highest supply, and the three output currents and the supply current at the
# corner's supply. Seed 0 has no mismatch.
group() {
    local name=$1 seed columns=""
    shift
    {
        echo "portile bias operating points, seeds $*"
        echo ".include $header"
        echo ".include bias_mismatch.sp"
        for seed in "$@"; do if (( seed > 0 )); then echo ".include die_$seed.sp"; fi; done
        echo ".param mismatch=0"
        echo ".option method=trap"
        echo "vsup vdd 0 $vdd"
        echo "vpd pd 0 0"
        for seed in "$@"; do
            echo "vsup_$seed vdd_$seed vdd 0"
            echo "xbias_$seed vdd_$seed 0 pd ib_pump_$seed ib_amp_$seed ib_vco_$seed vmid_$seed $( (( seed > 0 )) && echo "bias_seed$seed" || echo bias)"
            echo "vpump_$seed pump_load_$seed ib_pump_$seed 0"
            echo "Nload_pump_$seed pump_load_$seed pump_load_$seed vdd vdd pmos_rvt l=20n nfin=7"
            echo "vamp_$seed amp_load_$seed ib_amp_$seed 0"
            echo "Nload_amp_$seed amp_load_$seed amp_load_$seed vdd vdd pmos_rvt l=20n nfin=4"
            echo "vvco_$seed vco_load_$seed ib_vco_$seed 0"
            echo "Nload_vco_$seed vco_load_$seed vco_load_$seed vdd vdd pmos_rvt l=20n nfin=1"
            columns="$columns v(vmid_$seed) i(vpump_$seed) i(vamp_$seed) i(vvco_$seed) i(vsup_$seed)"
        done
        awk -v seeds="$*" '{
            count = split(seeds, seed, " ")
            for (k = 1; k <= count; k++) {
                node = $1
                if (!sub(/^xbias_0\./, "xbias_" seed[k] ".", node)) sub(/_0$/, "_" seed[k], node)
                printf ".nodeset v(%s)=%s\n", node, $2
            }
        }' guess.txt
        echo ".control"
        echo "set num_threads=1"
        echo "set wr_singlescale"
        echo "set wr_vecnames"
        awk -v vdd="$vdd" -v step="$step_mv" 'BEGIN { printf "dc vsup %.6f %.6f %.6f\n", vdd - step / 1000, vdd + step / 1000, step / 1000 }'
        echo "wrdata $name.txt$columns"
        echo ".endc"
        echo ".end"
    } > "$name.sp"
    ngspice -b "$name.sp" > "$name.log" 2>&1 || true
    dies_failed "$name.log" && return 1
    [ -s "$name.txt" ] || return 1

    # Keep the three sweep points of every die, or none
    awk -v seeds="$*" '
        NR == 1 { for (i = 1; i <= NF; i++) column[$i] = i; next }
        { rows++; for (i = 1; i <= NF; i++) value[rows, i] = $i }
        END {
            if (rows != 3) exit 1
            count = split(seeds, seed, " ")
            for (k = 1; k <= count; k++) {
                s = seed[k]
                m = column["v(vmid_" s ")"]; p = column["i(vpump_" s ")"]; a = column["i(vamp_" s ")"]
                v = column["i(vvco_" s ")"]; d = column["i(vsup_" s ")"]
                if (!m || !p || !a || !v || !d) exit 1
                printf "%d %s %s %s %s %s %s %s %s %s\n", s, value[1, 1], value[1, m], value[2, m], value[3, m], value[3, 1], value[2, p], value[2, a], value[2, v], value[2, d]
            }
        }' "$name.txt" > "$name.part" || return 1
    cat "$name.part" >> operating_points.txt
}

# Start every die of a group from the nominal die's operating point. Without it the deck of 33
# dies at ff failed Newton and both gmin steppings and took about 100 s in source stepping.
{
    echo "portile bias, nominal operating point"
    echo ".include $header"
    echo ".include bias_mismatch.sp"
    echo ".param mismatch=0"
    echo "vsup vdd 0 $vdd"
    echo "vpd pd 0 0"
    echo "vsup_0 vdd_0 vdd 0"
    echo "xbias_0 vdd_0 0 pd ib_pump_0 ib_amp_0 ib_vco_0 vmid_0 bias"
    echo "vpump_0 pump_load_0 ib_pump_0 0"
    echo "Nload_pump_0 pump_load_0 pump_load_0 vdd vdd pmos_rvt l=20n nfin=7"
    echo "vamp_0 amp_load_0 ib_amp_0 0"
    echo "Nload_amp_0 amp_load_0 amp_load_0 vdd vdd pmos_rvt l=20n nfin=4"
    echo "vvco_0 vco_load_0 ib_vco_0 0"
    echo "Nload_vco_0 vco_load_0 vco_load_0 vdd vdd pmos_rvt l=20n nfin=1"
    echo ".control"
    echo "set num_threads=1"
    echo "op"
    echo "print all"
    echo ".endc"
    echo ".end"
} > guess.sp
ngspice -b guess.sp > guess.log 2>&1 || true
: > guess.txt
if ! dies_failed guess.log; then
    awk '$2 == "=" && $1 !~ /#/ && ($1 ~ /^xbias_0\./ || $1 ~ /_0$/) { print $1, $3 }' guess.log > guess.txt
fi
log "$(wc -l < guess.txt) node voltages of the nominal die as the groups' first guess"

: > operating_points.txt
dies_split group points $(seq 0 "$seeds")

# Supply ramps

# Write one deck whose supply ramps from 0 V over the given time as a smooth edge, and that ends
# where the bias is read, over 20 ns that end 25 ns before the settle time has run out
deck() {
    local name=$1 seed=$2 ramp=$3 settle=$4 largest=$5
    awk -v vdd="$vdd" -v ramp="$ramp" -v settle="$settle" -v largest="$largest" -v seed="$seed" 'BEGIN {
        stop = 1.7 * ramp + settle - 25e-9
        printf "portile bias, seed %d, supply ramp of %g s\n", seed, ramp
        printf ".option seed=%d\n", (seed > 0) ? seed : 1
        printf ".include %s\n", ENVIRON["header"]
        printf ".include bias_mismatch.sp\n"
        printf ".param mismatch=%d\n", (seed > 0) ? 1 : 0
        printf ".option method=trap\n"
        printf "bsup vdd 0 v = %g*(1 + tanh((time - %g)/%g))/2\n", vdd, ramp / 2, ramp / 4.4
        printf "vsup vdd_core vdd 0\n"
        printf "vpd pd 0 0\n"
        printf "xbias vdd_core 0 pd ib_pump ib_amp ib_vco vmid bias\n"
        # Loads of the pump reference, the pump amplifier and the oscillator header
        printf "vpump pump_load ib_pump 0\nNload_pump pump_load pump_load vdd vdd pmos_rvt l=20n nfin=7\n"
        printf "vamp amp_load ib_amp 0\nNload_amp amp_load amp_load vdd vdd pmos_rvt l=20n nfin=4\n"
        printf "vvco vco_load ib_vco 0\nNload_vco vco_load vco_load vdd vdd pmos_rvt l=20n nfin=1\n"
        printf ".tran 1n %g 0 %s uic\n", stop, largest
        printf ".control\nset num_threads=1\nrun\n"
        printf "meas tran vmid_run avg v(vmid) from=%g to=%g\n", stop - 20e-9, stop
        printf "meas tran pump_run avg i(vpump) from=%g to=%g\n", stop - 20e-9, stop
        printf "meas tran amp_run avg i(vamp) from=%g to=%g\n", stop - 20e-9, stop
        printf "meas tran vco_run avg i(vvco) from=%g to=%g\n", stop - 20e-9, stop
        printf ".endc\n.end\n"
    }' > "$name.sp"
}

# Run one ramp deck, failing on any simulator error, and print its figures as one line
simulate() {
    local name=$1
    ngspice -b "$name.sp" > "$name.log" 2>&1 || true
    if dies_failed "$name.log" || grep -q failed "$name.log"; then
        log "ngspice failed in $name, see $PWD/$name.log"
        exit 1
    fi
    awk '$2 == "=" { value[$1] = $3 }
        END {
            n = split("vmid_run pump_run amp_run vco_run", key, " ")
            for (k = 1; k <= n; k++) {
                if (!(key[k] in value)) { print "no " key[k] > "/dev/stderr"; exit 1 }
                printf "%s%s", value[key[k]], (k < n) ? " " : "\n"
            }
        }' "$name.log" || { log "$name: a measure is missing, see $PWD/$name.log"; exit 1; }
}

# Hold the fast ramp's step to 0.2 ns, because the start-up kick that shunts R1 aborted it at ff
# with 0.5 ns steps. The slow ramp starts the bias over hundreds of ns and runs at 1 ns. Only seeds
# 0 to ramp_seeds run the ramps, and the other dies are read at the operating point alone.
export header
: > seeds.txt
for seed in $(seq 0 "$ramp_seeds"); do
    deck "fast_$seed" "$seed" 5e-9 400e-9 0.2n
    deck "slow_$seed" "$seed" 1e-6 400e-9 1n
    for ramp in fast slow; do
        read -r vmid pump amp vco < <(simulate "${ramp}_$seed")
        echo "$seed $ramp $vmid $pump $amp $vco" >> seeds.txt
        log "seed $seed, $ramp ramp: vmid $vmid V, outputs $pump $amp $vco A"
    done
done

# Fold the dies into figures. The spreads and the supply sensitivity come from the operating
# points of every die. A seed starts when both ramps leave vmid above 0.25 V and every output above
# 5 uA, and the two ramps agree within 2 mV on vmid.
awk -v target="$vmid_target" -v step="$step_mv" -v seeds="$seeds" -v ramp_seeds="$ramp_seeds" -v vdd="$vdd" '
    FILENAME == ARGV[1] { span[$1] = $6 - $2; lo[$1] = $3; v[$1] = $4; hi[$1] = $5; o[$1, 1] = $7; o[$1, 2] = $8; o[$1, 3] = $9; s[$1] = $10; points++; next }
    { r[$1, $2] = $3; ro[$1, $2, 1] = $4; ro[$1, $2, 2] = $5; ro[$1, $2, 3] = $6; ramps++ }
    END {
        if (points != seeds + 1) { print "bias: " points " dies in operating_points.txt" > "/dev/stderr"; exit 1 }
        if (ramps != 2 * (ramp_seeds + 1)) { print "bias: " ramps " runs in seeds.txt" > "/dev/stderr"; exit 1 }
        failed = 0
        for (k = 0; k <= ramp_seeds; k++) {
            ok = 1
            for (i = 0; i < 2; i++) {
                ramp = i ? "slow" : "fast"
                if (r[k, ramp] < 0.25) ok = 0
                for (j = 1; j <= 3; j++) if (ro[k, ramp, j] < 5e-6) ok = 0
                d = r[k, ramp] - v[k]; if (d < 0) d = -d
                if (d > apart) apart = d
            }
            d = r[k, "fast"] - r[k, "slow"]; if (d < 0) d = -d
            if (d > 2e-3) ok = 0
            if (!ok) { failed++; printf "bias: seed %d does not start\n", k > "/dev/stderr" }
        }
        for (k = 0; k <= seeds; k++) {
            sens = (hi[k] - lo[k]) / span[k]; if (sens < 0) sens = -sens
            if (sens > worst_sens) worst_sens = sens
        }
        nominal = v[0]
        for (k = 1; k <= seeds; k++) {
            x = v[k]; sum += x; sq += x * x
            if (k == 1 || x < low) low = x
            if (k == 1 || x > high) high = x
            for (j = 1; j <= 3; j++) { y = o[k, j] / o[0, j]; os[j] += y; oq[j] += y * y }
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
        for (j = 1; j <= 3; j++) printf "%s_nominal_ua = %.4f\n%s_sigma_pct = %.3f\n", name[j], 1e6 * o[0, j], name[j], sd[j]
        printf "output_spread_pct = %.3f\n", worst
        printf "start_failures = %d\n", failed
        printf "vmid_ramp_apart_mv = %.3f\n", 1000 * apart
        printf "vmid_supply_mv_per_mv = %.4f\n", worst_sens
        printf "vmid_supply_nominal_mv_per_mv = %.4f\n", (hi[0] - lo[0]) / span[0]
        printf "power_uw = %.2f\n", -1e6 * vdd * s[0]
    }' operating_points.txt seeds.txt

cpu=$(cpu_children)
log "took $cpu s of CPU"
echo "cpu_seconds = $cpu"
