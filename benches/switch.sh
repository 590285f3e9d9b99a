#!/usr/bin/env bash
# Clock switch with mismatch
set -euo pipefail

root=$(pwd)
dir=${SIGNOFF_DIR:?run from signoff, or set SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD}
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}
vdd=${SIGNOFF_VDD:?}
measure=$root/build/measure/bin
seeds=5
copies=6
nominal_stop=10.7n
stop=8.7n
# Step at a fiftieth of the PLL clock's period
step=3.07p
pll_period=153.846e-12
ref_period=4e-9
# Lead-in cut from every case's times, 3.9 ns, which keeps each edge's phase against both clocks
lead=3.9e-9

[ -x "$measure/mismatch" ] || { echo "switch: $measure/mismatch is missing, build it with make measure" >&2; exit 1; }

cd "$dir"
log() { echo "switch: $*" >&2; }

# Give the CPU seconds of this shell's finished child processes so far. Read them from /proc,
# because a command substitution runs in a subshell, whose own count of children starts at zero.
cpu_children() {
    awk -v hz="$(getconf CLK_TCK)" '{ sub(/^.*\) /, ""); printf "%.0f", ($14 + $15) / hz }' "/proc/$$/stat"
}

# Give every device of the switch and its flip-flops a threshold offset of its own
"$measure/mismatch" "$netlist" cells_mismatch.sp > /dev/null
"$measure/mismatch" "$root/spice/clock_switch.sp" clock_switch_mismatch.sp > /dev/null

# List one deck's cases as "copy kind delay t_up t_stop" lines
# The deck's seed sets the PLL's phase against the reference, and each copy's own select time.
# The first copies of a deck stop the PLL clock high or low, in turn, once the tile runs on it,
# and raise the select within the next reference cycle. The reference falls at 0.4 ns and every
# 4 ns after, so the tile goes to the PLL at 0.8 ns and back to the reference at 8.4 ns. Every time
# is set as in a run with the reference's first falls at 0.3 and 4.3 ns, less the lead-in.
cases() {
    local seed=$1 count=$2 stopped=$3
    awk -v seed="$seed" -v count="$count" -v stopped="$stopped" -v tpll="$pll_period" -v lead="$lead" 'BEGIN {
        delay = ((seed * 0.618034) % 1) * tpll - lead
        for (k = 0; k < count; k++) {
            sweep = ((seed * count + k) * 0.381966 + 0.1) % 1
            if (k >= stopped) {
                printf "%d normal %.6g %.6g 1\n", k, delay, 4.9e-9 - lead + sweep * 3.2e-9
            } else {
                high = (seed + k) % 2 == 0
                t_stop = delay + (int(5.1e-9 / tpll) + (high ? 0.25 : 0.75)) * tpll
                printf "%d %s %.6g %.6g %.6g\n", k, high ? "high" : "low", delay, t_stop + 0.1e-9 + sweep * 2.6e-9, t_stop
            }
        } }'
}

# Write one deck of the cases in NAME.cases under one seed, with no mismatch for seed 0
deck() {
    local name=$1 seed=$2 stop=$3 columns="" copy kind delay t_up t_stop level
    {
        echo "portile clock switch, seed $seed"
        echo ".option seed=$(( seed > 0 ? seed : 1 ))"
        echo ".include $header"
        echo ".include $dir/cells_mismatch.sp"
        echo ".include $dir/clock_switch_mismatch.sp"
        echo ".include $root/benches/switch.sp"
        echo ".param mismatch=$(( seed > 0 ? 1 : 0 ))"
        # Damp the trapezoidal rule (xmu 0.4) and put 0.01 fF on every node, because ngspice aborted
        # with "Timestep too small" just after reference edges at ff without them
        echo ".option method=trap xmu=0.4 rshunt=1e10 cshunt=1e-17 itl1=500 klu"
        # Ramp the supply from 0 V over the first 0.1 ns, because a start at full supply from nodes at
        # 0 V aborted at ff
        echo "bsup vdd 0 v = {vdd}*(1 + tanh((time - 40p)/10p))/2"
        # Give the reference one extra fall at 0.2 ns, just after reset, so that the select chain's
        # first sample comes before the regular fall at 0.4 ns that hands the tile to the PLL. This
        # takes one reference period of lead-in off every deck.
        echo "bref ref_src 0 v = {vdd}/2*(1 + tanh(60*sin(2*pi*250e6*(time + 1.6n))))*(1 - (tanh((time - 0.2n)/10p) - tanh((time - 0.27n)/10p))/2)"
        echo "brst rst_src 0 v = {vdd}*(1 + tanh((time - 0.12n)/5p))/2"
        while read -r copy kind delay t_up t_stop; do
            level=0
            [ "$kind" = high ] && level="{vdd}"
            echo "xcase$copy vdd ref_src rst_src tile$copy switch_case delay=$delay t_up=$t_up t_stop=$t_stop level=$level"
            columns="$columns v(tile$copy) v(xcase$copy.on_ref)"
        done < "$name.cases"
        echo ".tran $step $stop uic"
        echo ".control"
        echo "set num_threads=1"
        echo "run"
        echo "set wr_singlescale"
        echo "set wr_vecnames"
        echo "wrdata $name.txt$columns"
        echo ".endc"
        echo ".end"
    } > "$name.sp"
}

# Run one deck, failing on any simulator error
simulate() {
    local name=$1
    ngspice -b "$name.sp" > "$name.log" 2>&1 || true
    if grep -q -E "^Error|simulation\(s\) aborted|Timestep too small|interrupted due to error|could not be simulated" "$name.log" || ! [ -s "$name.txt" ]; then
        log "ngspice failed in $name, see $PWD/$name.log"
        exit 1
    fi
}

# Measure every tile clock of one deck, one line per copy: the narrowest pulse, the narrowest
# pulse that ends after the select rises, and the first rise after it, all at half the supply.
# A copy fails when a level of 20 or 80 % is crossed a different number of times (a runt) or when
# the tile shows no PLL pulse. A deck that runs to the reference's rising edge must end on that
# edge. A shorter deck must end with on_ref high and the tile low since its last PLL pulse, and
# the reference gate then opens with the reference low.
measure_deck() {
    local name=$1 whole=$2
    awk -v vdd="$vdd" -v from=0.36e-9 -v whole="$whole" -v cases="$name.cases" -v table="$name.txt" '
        BEGIN {
            while ((getline line < cases) > 0) { split(line, f, " "); t_up[f[1]] = f[4] }
            level[1] = 0.2 * vdd; level[2] = 0.5 * vdd; level[3] = 0.8 * vdd
        }
        FNR == 1 { columns = NF; next }
        {
            time = $1
            for (c = 2; c <= columns; c += 2) {
                if (time >= from && (c in last)) {
                    for (l = 1; l <= 3; l++) {
                        if (($c - level[l]) * (last[c] - level[l]) < 0) {
                            at = last_time + (time - last_time) * (level[l] - last[c]) / ($c - last[c])
                            count[c, l]++
                            if (l == 2) { crossing[c, count[c, l]] = at; rising[c, count[c, l]] = ($c > last[c]) }
                        }
                    }
                }
                last[c] = $c
                on_ref[c] = $(c + 1)
            }
            last_time = time
        }
        END {
            if (columns < 3 || NR < 2) { print "no table rows in " table > "/dev/stderr"; exit 1 }
            for (c = 2; c <= columns; c += 2) {
                copy = (c - 2) / 2
                n = count[c, 2]
                if (count[c, 1] != n || count[c, 3] != n) {
                    printf "copy %d: %d, %d and %d crossings at 20, 50 and 80 %%\n", copy, count[c, 1], n, count[c, 3] > "/dev/stderr"
                    failed = 1; continue
                }
                narrowest = 1; after = 1; first_rise = -1
                for (i = 1; i < n; i++) {
                    width = crossing[c, i + 1] - crossing[c, i]
                    if (width < narrowest) narrowest = width
                    if (crossing[c, i + 1] > t_up[copy] && width < after) after = width
                }
                for (i = n; i >= 1 && crossing[c, i] > t_up[copy]; i--) if (rising[c, i]) first_rise = crossing[c, i]
                # Require the reference rising, 2.4 ns into its period, as the last edge of a whole deck
                late = (crossing[c, n] - 2.4e-9) % 4e-9
                if (whole) ended = rising[c, n] && late < 0.2e-9 && first_rise > 0
                else ended = !rising[c, n] && on_ref[c] > level[3] && last[c] < level[1]
                if (narrowest > 0.2e-9 || !ended) {
                    printf "copy %d: no PLL pulse or not on the reference at the end (narrowest %.4g s, last edge at %.4g s)\n", copy, narrowest, crossing[c, n] > "/dev/stderr"
                    failed = 1; continue
                }
                printf "%d %.6g %.6g %.6g\n", copy, narrowest, after, first_rise
            }
            exit failed
        }' "$name.txt" > "$name.widths" || { log "$name: a tile clock could not be measured, see $PWD/$name.txt"; exit 1; }
}

cpu_start=$(cpu_children)
worst=""
worst_seed=""
worst_copy=""
stopped_pct=""
stopped_cycles=""

# Run one deck and fold its widths into the figures
run_deck() {
    local name=$1 seed=$2 count=$3 stopped=$4 end=$5 copy narrowest after first_rise kind t_up pct
    cases "$seed" "$count" "$stopped" > "$name.cases"
    deck "$name" "$seed" "$end"
    simulate "$name"
    measure_deck "$name" "$([ "$end" = "$nominal_stop" ] && echo 1 || echo 0)"
    while read -r copy narrowest after first_rise; do
        pct=$(awk -v w="$narrowest" -v t="$pll_period" 'BEGIN { printf "%.2f", 100 * w / t }')
        log "$name copy $copy: narrowest pulse $pct %"
        if [ -z "$worst" ] || awk -v a="$pct" -v b="$worst" 'BEGIN { exit !(a < b) }'; then
            worst=$pct; worst_seed=$seed; worst_copy=$copy
        fi
        read -r kind t_up < <(awk -v c="$copy" '$1 == c { print $2, $4 }' "$name.cases")
        if [ "$kind" != normal ] && [ "$seed" = 0 ]; then
            pct=$(awk -v w="$after" -v t="$pll_period" 'BEGIN { printf "%.2f", 100 * w / t }')
            cycles=$(awk -v r="$first_rise" -v u="$t_up" -v t="$ref_period" 'BEGIN { printf "%.2f", (r - u) / t }')
            log "$name copy $copy, PLL stopped $kind: after the select, narrowest pulse $pct %, first reference rise after $cycles cycles"
            if [ -z "$stopped_pct" ] || awk -v a="$pct" -v b="$stopped_pct" 'BEGIN { exit !(a < b) }'; then stopped_pct=$pct; fi
            if [ -z "$stopped_cycles" ] || awk -v a="$cycles" -v b="$stopped_cycles" 'BEGIN { exit !(a > b) }'; then stopped_cycles=$cycles; fi
        fi
    done < "$name.widths"
}

# Run the nominal deck, whose two copies stop the PLL clock high and low, up to the reference's
# first pulse on the tile, then the mismatch decks up to the rise of on_ref
run_deck nominal 0 2 2 "$nominal_stop"
nominal=$worst
log "nominal took $(( $(cpu_children) - cpu_start )) s of CPU"
for seed in $(seq 1 "$seeds"); do
    run_deck "seed$seed" "$seed" "$copies" 1 "$stop"
done

echo "min_pulse_pct = $worst"
echo "min_pulse_nominal_pct = $nominal"
echo "worst_seed = $worst_seed"
echo "worst_copy = $worst_copy"
echo "stopped_pll_pct = $stopped_pct"
echo "stopped_pll_cycles = $stopped_cycles"
cpu=$(cpu_children)
log "took $cpu s of CPU"
echo "cpu_seconds = $cpu"
