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
[ -x "$measure/pulse_measure" ] || { echo "switch: $measure/pulse_measure is missing, build it with make measure" >&2; exit 1; }
source "$root/benches/fit.sh"

cd "$dir"
log() { echo "switch: $*" >&2; }

# Tell whether a figure lies below the worst so far, or whether there is none yet
below() {
    [ -z "$2" ] || awk -v a="$1" -v b="$2" 'BEGIN { exit !(a < b) }'
}

# Give the CPU seconds of this shell's finished child processes so far. Read them from /proc,
# because a command substitution runs in a subshell, whose own count of children starts at zero.
cpu_children() {
    awk -v hz="$(getconf CLK_TCK)" '{ sub(/^.*\) /, ""); printf "%.0f", ($14 + $15) / hz }' "/proc/$$/stat"
}

# Give every device of the switch, the oscillator and their cells a threshold offset of its own
"$measure/mismatch" "$netlist" cells_mismatch.sp > /dev/null
"$measure/mismatch" "$root/spice/clock_switch.sp" clock_switch_mismatch.sp > /dev/null
"$measure/mismatch" "$root/spice/vco.sp" vco_mismatch.sp > /dev/null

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

# Write a deck's title, seed, models, cells and options
preamble() {
    local title=$1 seed=$2 mismatch=$3
    echo "portile clock switch, $title"
    echo ".option seed=$seed"
    echo ".include $header"
    echo ".include $dir/cells_mismatch.sp"
    echo ".include $dir/vco_mismatch.sp"
    echo ".include $dir/clock_switch_mismatch.sp"
    echo ".include $root/benches/switch.sp"
    echo ".param mismatch=$mismatch"
    # Damp the trapezoidal rule (xmu 0.4) and put 0.01 fF on every node, because ngspice aborted
    # with "Timestep too small" just after reference edges at ff without them
    echo ".option method=trap xmu=0.4 rshunt=1e10 cshunt=1e-17 itl1=500 klu"
}

# Write the reference and the reset. The reference has one extra fall at 0.2 ns, just after reset,
# so that the select chain's first sample comes before the regular fall at 0.4 ns that hands the
# tile to the PLL. This takes one reference period of lead-in off every deck.
sources() {
    echo "bref ref_src 0 v = {vdd}/2*(1 + tanh(60*sin(2*pi*250e6*(time + 1.6n))))*(1 - (tanh((time - 0.2n)/10p) - tanh((time - 0.27n)/10p))/2)"
    echo "brst rst_src 0 v = {vdd}*(1 + tanh((time - 0.12n)/5p))/2"
}

# Write a transient from the start to a stop time that tabulates the given columns into NAME.txt
transient() {
    local name=$1 step=$2 stop=$3 columns=$4
    echo ".tran $step $stop uic"
    echo ".control"
    echo "set num_threads=1"
    echo "run"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "wrdata $name.txt$columns"
    echo ".endc"
    echo ".end"
}

# Write one deck of the cases in NAME.cases under one seed, with no mismatch for seed 0
deck() {
    local name=$1 seed=$2 stop=$3 columns="" copy kind delay t_up t_stop level
    {
        preamble "seed $seed" "$(( seed > 0 ? seed : 1 ))" "$(( seed > 0 ? 1 : 0 ))"
        # Ramp the supply from 0 V over the first 0.1 ns, because a start at full supply from nodes at
        # 0 V aborted at ff
        echo "bsup vdd 0 v = {vdd}*(1 + tanh((time - 40p)/10p))/2"
        sources
        while read -r copy kind delay t_up t_stop; do
            level=0
            [ "$kind" = high ] && level="{vdd}"
            echo "xcase$copy vdd ref_src rst_src tile$copy switch_case delay=$delay t_up=$t_up t_stop=$t_stop level=$level"
            columns="$columns v(tile$copy) v(xcase$copy.on_ref)"
        done < "$name.cases"
        transient "$name" "$step" "$stop" "$columns"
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
        if below "$pct" "$worst"; then
            worst=$pct; worst_seed=$seed; worst_copy=$copy
        fi
        read -r kind t_up < <(awk -v c="$copy" '$1 == c { print $2, $4 }' "$name.cases")
        if [ "$kind" != normal ] && [ "$seed" = 0 ]; then
            pct=$(awk -v w="$after" -v t="$pll_period" 'BEGIN { printf "%.2f", 100 * w / t }')
            cycles=$(awk -v r="$first_rise" -v u="$t_up" -v t="$ref_period" 'BEGIN { printf "%.2f", (r - u) / t }')
            log "$name copy $copy, PLL stopped $kind: after the select, narrowest pulse $pct %, first reference rise after $cycles cycles"
            if below "$pct" "$stopped_pct"; then stopped_pct=$pct; fi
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

handover_worst=$worst

# Oscillator dies
#
# The tile runs on the ring's own buffer at the bands that the search keeps for the range's ends,
# on the nominal die and on dies whose every oscillator and switch device has its own offset. Each
# deck holds one band, with vctrl at the window's bottom and then at its top, because the ring's
# swing moves with vctrl. Every deck has the same seed, so that each die is the same at both bands.
die_count=8
die_seed=1
targets="6.5 3.25"
search_level=0.35
window_low=0.20
window_high=0.50

# Print the header's and the follower's levels of the nominal oscillator at its operating point
# with vctrl at a level
oscillator_levels() {
    local level=$1
    {
        echo "portile clock switch, oscillator bias"
        echo ".include $header"
        echo ".include $dir/cells_mismatch.sp"
        echo ".include $dir/vco_mismatch.sp"
        echo ".include $root/benches/switch.sp"
        echo ".param mismatch=0"
        echo ".option rshunt=1e10 itl1=500"
        echo "vdd vdd 0 {vdd}"
        echo "vctrl vctrl 0 $level"
        echo "xosc vdd vctrl 0 0 0 0 0 0 0 clk_pll switch_oscillator"
        echo ".ic v(xosc.xvco.p1)=0.6 v(xosc.xvco.n1)=0.2"
    } | operating_point "oscillator_$level" "xosc.xvco.head xosc.xvco.shift" "the oscillator at $level V"
}

# Write a deck of dies at a code with vctrl from a B source's expression, the nominal die first.
# Every die starts from the nominal oscillator's header and follower levels at the first vctrl,
# because the header's filter takes microseconds and the follower about 1 ns from 0 V. The band
# pins start at their levels, because the dies' switch gates would take them nanoseconds through
# the pins' 1 kohm.
die_deck() {
    local name=$1 code=$2 count=$3 control=$4 follower=$5 step=$6 stop=$7 die bit nodes="" columns=""
    {
        preamble "oscillator dies at code $code" "$die_seed" 1
        echo "vdd vdd 0 {vdd}"
        sources
        echo "bctrl vctrl 0 $control"
        for bit in 0 1 2 3 4 5 6; do
            if (( (code >> bit) & 1 )); then
                echo "rb$bit b$bit vdd 1k"
                nodes="$nodes v(b$bit)=$vdd"
            else
                echo "rb$bit b$bit 0 1k"
                nodes="$nodes v(b$bit)=0"
            fi
        done
        for (( die = 0; die < count; die++ )); do
            echo "xdie$die vdd vctrl b0 b1 b2 b3 b4 b5 b6 ref_src rst_src pll$die tile$die switch_die$( (( die == 0 )) && echo " mismatch=0")"
            nodes="$nodes $(ring_nodes "$code" "xdie$die.xosc.xvco" "$head") v(xdie$die.xosc.xvco.shift)=$follower"
            columns="$columns v(pll$die) v(tile$die)"
        done
        echo ".ic v(vdd)=$vdd$nodes"
        transient "$name" "$step" "$stop" "$columns"
    } > "$name.sp"
}

# Print the PLL clock's period in ps over a window of a die deck, and fail unless the tile runs on it
window_period() {
    local name=$1 die=$2 from=$3 to=$4 pll tile
    pll=$("$measure/freq_measure" --table "$name.txt" --column "v(pll$die)" --from "$from" --to "$to" | awk '$1 == "f_ghz" { print $3 }')
    tile=$("$measure/freq_measure" --table "$name.txt" --column "v(tile$die)" --from "$from" --to "$to" | awk '$1 == "f_ghz" { print $3 }')
    if [ -z "$pll" ] || [ -z "$tile" ] || awk -v a="$pll" -v b="$tile" 'BEGIN { exit !(b < 0.99 * a || b > 1.01 * a) }'; then
        log "$name die $die: the tile does not run on the PLL clock from $from to $to s (${pll:-no} GHz, tile ${tile:-no} GHz)"
        exit 1
    fi
    awk -v f="$pll" 'BEGIN { printf "%.4f", 1e3 / f }'
}

largest_step=$(oscillator_largest_step "$(corner_temperature)")
half=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')
read -r head follower_search < <(oscillator_levels "$search_level")
read -r _ follower_low < <(oscillator_levels "$window_low")

# Measure codes 0 and 64 at vmid and take the period as linear in the code between them, which the
# band bank's binary capacitors make it within 0.5 % at codes 1 to 127 at every corner. Code 0 runs
# at a step of 50 a cycle of the fastest ring, at ff.
probe_from=1.1e-9
probe_step=""
for code in 0 64; do
    if [ -z "$probe_step" ]; then
        probe_step=1.4e-12
        probe_stop=1.5e-9
    else
        probe_step=$(awk -v p="$period_0" -v most="$largest_step" 'BEGIN { step = 2 * p * 1e-12 / 50; printf "%.3e", step < most ? step : most }')
        probe_stop=$(awk -v p="$period_0" -v from="$probe_from" 'BEGIN { printf "%.3e", from + 3 * 4 * p * 1e-12 }')
    fi
    die_deck "probe$code" "$code" 1 "v = $search_level" "$follower_search" "$probe_step" "$probe_stop"
    simulate "probe$code"
    frequency=$("$measure/freq_measure" --table "probe$code.txt" --column "v(pll0)" --from "$probe_from" | awk '$1 == "f_ghz" { print $3 }')
    [ -n "$frequency" ] || { log "no frequency of code $code in $PWD/probe$code.txt"; exit 1; }
    printf -v "period_$code" "%.4f" "$(awk -v f="$frequency" 'BEGIN { print 1e3 / f }')"
    log "code $code runs at $frequency GHz at $search_level V"
done

# Take each target's band as the search keeps it, and run the dies at both ends of the window
oscillator_worst=""
oscillator_nominal=""
for target in $targets; do
    read -r code _ < <(awk -v a="$period_0" -v b="$period_64" -v level="$search_level" \
        'BEGIN { for (code = 0; code < 128; code++) printf "band_%03d_at_%s %.6g\n", code, level, 1e3 / (a + (b - a) * code / 64) }' |
        band_levels=$search_level band_search "$target" "$search_level")
    [ -n "$code" ] || { log "no band for $target GHz"; exit 1; }
    period=$(awk -v a="$period_0" -v b="$period_64" -v code="$code" 'BEGIN { printf "%.4f", a + (b - a) * code / 64 }')
    name=band$code

    # Time the deck from the period at vmid: the low end runs up to 15 % slower and the top 10 %
    # faster. The first window opens once the tile is on the PLL, two PLL falls after the select
    # chain clears at 0.4 ns, and each window holds three and a half periods. The step is 50 a
    # cycle at the top, within the oscillator decks' largest step.
    read -r step low_from low_to high_from stop < <(awk -v p="$period" -v most="$largest_step" 'BEGIN {
        p *= 1e-12
        from = 0.45e-9 + 2.5 * 1.15 * p; if (from < 1.1e-9) from = 1.1e-9
        to = from + 3.5 * 1.15 * p
        step = 0.9 * p / 50; if (step > most) step = most
        printf "%.3e %.4e %.4e %.4e %.4e\n", step, from, to, to + 0.5e-9, to + 0.5e-9 + 3.5 * 0.9 * p }')
    log "$name: $(( die_count + 1 )) dies for $target GHz, near $(awk -v p="$period" 'BEGIN { printf "%.3f", 1e3 / p }') GHz at $search_level V, step $step s, $stop s"
    die_deck "$name" "$code" $(( die_count + 1 )) "$(smooth_steps "$window_low" "$(awk -v t="$low_to" 'BEGIN { printf "%.4e", t + 30e-12 }')" "$window_high")" \
        "$follower_low" "$step" "$stop"
    simulate "$name"

    for (( die = 0; die <= die_count; die++ )); do
        for window in "low $window_low $low_from $low_to" "high $window_high $high_from $stop"; do
            read -r end level from to <<< "$window"
            period_ps=$(window_period "$name" "$die" "$from" "$to")
            pct=$("$measure/pulse_measure" --table "$name.txt" --column "v(tile$die)" --period-ps "$period_ps" --from "$from" --to "$to" \
                --threshold "$half" | awk '$1 == "min_pulse_pct" { printf "%.2f", $3 }')
            [ -n "$pct" ] || { log "$name die $die: no tile pulse from $from to $to s"; exit 1; }
            log "$name die $die at $level V: $(awk -v p="$period_ps" 'BEGIN { printf "%.3f", 1e3 / p }') GHz, narrowest tile pulse $pct %"

            if (( die == 0 )); then
                printf -v "nominal_period_$end" "%s" "$period_ps"
                if below "$pct" "$oscillator_nominal"; then oscillator_nominal=$pct; fi
            fi
            if below "$pct" "$oscillator_worst"; then
                oscillator_worst=$pct; oscillator_case="code $code, die $die, $level V"
            fi
        done

        # Require the nominal die's band to reach the target within the window
        if (( die == 0 )) && ! awk -v slow="$nominal_period_low" -v fast="$nominal_period_high" -v f="$target" \
            'BEGIN { exit !(1e3 / slow <= f && 1e3 / fast >= f) }'; then
            log "$name: the nominal die does not reach $target GHz between $window_low and $window_high V"
            exit 1
        fi
    done
    printf -v "code_$(tr . _ <<< "$target")" "%d" "$code"
    log "$name done, $(cpu_children) s of CPU so far"
done
log "on the oscillator, narrowest tile pulse $oscillator_worst % ($oscillator_case)"
if below "$oscillator_worst" "$worst"; then worst=$oscillator_worst; fi

echo "min_pulse_pct = $worst"
echo "oscillator_pulse_pct = $oscillator_worst"
echo "oscillator_pulse_nominal_pct = $oscillator_nominal"
echo "oscillator_code_high = $code_6_5"
echo "oscillator_code_low = $code_3_25"
echo "handover_pulse_pct = $handover_worst"
echo "handover_pulse_nominal_pct = $nominal"
echo "handover_worst_seed = $worst_seed"
echo "handover_worst_copy = $worst_copy"
echo "stopped_pll_pct = $stopped_pct"
echo "stopped_pll_cycles = $stopped_cycles"
cpu=$(cpu_children)
log "took $cpu s of CPU"
echo "cpu_seconds = $cpu"
