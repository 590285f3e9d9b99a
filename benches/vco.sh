#!/usr/bin/env bash
# Oscillator bands at the window's ends
set -euo pipefail

root=$(pwd)
dir=${SIGNOFF_DIR:?run from signoff, or set SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST}
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}
vdd=${SIGNOFF_VDD:?}
corner=${SIGNOFF_CORNER:-tt}
measure=$root/build/measure/bin

low=0.20
high=0.50
range_low=3.25
range_high=6.5
steps_per_cycle=50

# Each group of codes is one run at each end of the window. The groups are smaller where the
# bands are fast, so that the step, set by the group's fastest band, wastes little on its slowest.
groups="0:7 8:15 16:23 24:31 32:47 48:63 64:79 80:95 96:111 112:127"

# Settling after the start, in the time constants below, with the footer's and the header's rails
# started where the codes just below the group left them, or else from 0 V. At ss and vctrl = 0.20 V
# the first code of a group ran 1.4 % fast after 1.1 ns from 0 V, and 0.1 % fast from the rails' levels.
start_settle=7
start_settle_bare=11

# After a band change, the footer's decoupling settles with a time constant of about 0.10 ns at the
# window's top and 0.14 ns at its bottom at tt, scaled here with the corner's capacitors. Wait that
# long (in ns) for the change's share of the period, averaged over the one or two periods that are
# measured, to fall below the tolerance, and less where a bit is cleared, which settles faster. A
# band that lies above or below the range at both ends enters only the table, so it is given a
# looser tolerance.
settle_top=0.11
settle_bottom=0.15
settle_tolerance=0.002
outside_tolerance=0.01
clear_share=0.6
least_settle=0.12

# Take the frequency from the crossings that this many estimated periods hold
window_periods=1.6

source "$root/benches/fit.sh"
fit_tools
temperature=$(corner_temperature)
largest_step=$(oscillator_largest_step "$temperature")

log() { echo "vco: $*" >&2; }

# Give the CPU seconds of this shell's finished child processes so far, from /proc, because a
# command substitution runs in a subshell, whose own count of children starts at zero
cpu_children() {
    awk -v hz="$(getconf CLK_TCK)" '{ sub(/^.*\) /, ""); printf "%.1f", ($14 + $15) / hz }' "/proc/$$/stat"
}

work=$dir/vco
rm -rf "$work"
mkdir -p "$work"
cd "$work"
log "corner $corner at $vdd V and $temperature C, decks in $work"

# Print a period in s from the table of measured "code level period" lines, or fail
period() {
    local value
    value=$(awk -v code="$1" -v level="$2" '$1 == code && $2 == level { value = $3 } END { print value }' periods.txt)
    [ -n "$value" ] || { echo "vco: no period for code $1 at $2 V" >&2; exit 1; }
    echo "$value"
}

# Print the codes of a group in Gray order, each with the highest bit that changed on the way to it
# (-1 first). Codes above the one to keep are left out, which clears no bit above bit 2.
gray_codes() {
    local first=$1 last=$2 keep=${3:-$2} index gray previous=-1 changed bit
    for (( index = 0; index <= last - first; index++ )); do
        gray=$(( index ^ (index >> 1) ))
        (( first + gray <= keep )) || continue
        bit=-1
        if (( previous >= 0 )); then
            changed=$(( gray ^ previous ))
            for (( bit = 0; changed > 1; bit++ )); do changed=$(( changed >> 1 )); done
        fi
        echo "$(( first + gray )) $bit"
        previous=$gray
    done
}

# Write the plan of one run, a line per code: code, start of its window, end of its window (s).
# The estimates give the period as base + slope * (code - origin), and the codes listed last lie
# outside the range at both ends.
plan_run() {
    local first=$1 last=$2 level=$3 estimates=$4 outside=$5 start=$6 keep=$7
    gray_codes "$first" "$last" "$keep" | awk -v estimates="$estimates" -v outside="$outside" -v start="$start" \
        -v periods="$window_periods" -v tolerance="$settle_tolerance" -v loose="$outside_tolerance" \
        -v tau="$(awk -v v="$level" -v a="$settle_bottom" -v b="$settle_top" -v low="$low" -v high="$high" -v scale="${SIGNOFF_CAP_SCALE:-1}" \
            'BEGIN { print scale * (a + (b - a) * (v - low) / (high - low)) }')" \
        -v share="$clear_share" -v least="$least_settle" '
        BEGIN {
            split(estimates, field, " "); base = field[1]; slope = field[2]; origin = field[3]
            count = split(outside, list, " "); for (i = 1; i <= count; i++) out[list[i]] = 1
        }
        {
            code = $1; bit = $2
            period = base + slope * (code - origin)
            if (bit < 0) wait = start * tau
            else {
                cycle = 1e9 * period / 1.05
                average = tau / cycle * (1 - exp(-cycle / tau))
                wait = tau * log(2 ^ bit * slope / period * average / ((code in out) ? loose : tolerance))
                if (int(code / 2 ^ bit) % 2 == 0) wait *= share
                if (wait < least) wait = least
            }
            from = t + wait * 1e-9
            t = from + periods * period
            printf "%d %.6e %.6e\n", code, from, t
        }'
}

# List the codes of a group that lie outside the range at both ends: above it where the estimate's
# frequency at the bottom (or the top's over the given ratio of the ends) exceeds the range's top,
# below it where the frequency at the top, measured or estimated with 10 % to spare, is under the
# range's bottom
outside_codes() {
    local first=$1 last=$2 level=$3 estimates=$4 ratio=$5
    awk -v first="$first" -v last="$last" -v level="$level" -v high="$high" -v estimates="$estimates" -v ratio="$ratio" \
        -v bottom="$range_low" -v top="$range_high" '
        BEGIN { split(estimates, field, " "); base = field[1]; slope = field[2]; origin = field[3] }
        $2 == high { measured[$1] = 1e-9 / $3 }
        END {
            for (code = first; code <= last; code++) {
                estimate = 1e-9 / (base + slope * (code - origin))
                if (level == high) { slowest = estimate / ratio; fastest = 1.1 * estimate }
                else { slowest = estimate; fastest = measured[code] }
                if (slowest > top || fastest < bottom) printf "%d ", code
            }
        }' periods.txt
}

# Give the B sources of the band pins for a plan: each pin starts at the first code's bit and steps
# smoothly where the plan moves to the next code, 10 ps after the window before it ends
band_sources() {
    local plan=$1 bit start steps
    for bit in 0 1 2 3 4 5 6; do
        read -r start steps <<< "$(awk -v bit="$bit" '
            { level = int($1 / 2 ^ bit) % 2 }
            NR == 1 { printf "%s", level ? "{vdd}" : "0" }
            NR > 1 && level != previous { printf " %.6e %s", end + 10e-12, level ? "{vdd}" : "0" }
            { previous = level; end = $3 }' <<< "$plan")"
        echo "bb${bit}_drive b${bit}_drive 0 $(smooth_steps "$start" $steps)"
    done
}

# Print the follower's output at the operating point for a level of vctrl. The transient starts it
# there, because from 0 V it takes about 1 ns to settle.
shift_operating_point() {
    local level=$1
    {
        echo "portile follower bias"
        echo ".include $header"
        echo ".include $netlist"
        echo ".include $root/spice/vco.sp"
        echo ".option rshunt=1e10 itl1=500"
        echo "vdd vdd 0 {vdd}"
        echo "vctrl vctrl 0 $level"
        echo "xbias vdd 0 0 ib_pump ib_amp ib_vco vmid bias"
        echo "rpump ib_pump vdd 100k"
        echo "ramp ib_amp vdd 100k"
        echo "xvco vdd 0 vctrl ib_vco 0 0 0 0 0 0 0 clk_p clk_n clk_pll vco"
        echo ".ic v(xvco.p1)=0.6 v(xvco.n1)=0.2"
    } | operating_point "shift_$level" xvco.shift "the follower at $level V"
}

# Run one group of codes at one level of vctrl, with the given step, and add its periods to
# periods.txt. A code measured before at this level gives the footer's and the header's start. The
# codes above the given code to keep are left out.
run_group() {
    local name=$1 first=$2 last=$3 level=$4 step=$5 estimates=$6 ratio=$7 near=${8:-} keep=${9:-$3} plan stop start rails=""
    step=$(awk -v step="$step" -v most="$largest_step" 'BEGIN { printf "%.3e", step < most ? step : most }')
    start=$start_settle_bare
    if [ -n "$near" ]; then
        rails=$(awk -v code="$near" -v level="$level" '$1 == code && $2 == level { rails = sprintf(".ic v(xvco.bot)=%s v(xvco.top)=%s", $5, $6) } END { print rails }' periods.txt)
        [ -n "$rails" ] || { echo "vco: no rails for code $near at $level V" >&2; exit 1; }
        start=$start_settle
    fi
    plan=$(plan_run "$first" "$last" "$level" "$estimates" "$(outside_codes "$first" "$last" "$level" "$estimates" "$ratio")" "$start" "$keep")
    echo "$plan" > "$name.plan"
    stop=$(tail -n 1 <<< "$plan" | awk '{ printf "%.4e", $3 }')
    log "$name: codes $first to $last at $level V$( (( keep < last )) && echo ", $(wc -l <<< "$plan") of them up to code $keep"), step $step s, $stop s"
    oscillator_deck "$name" "$first" "$(smooth_reference)
vforce vctrl 0 $level
$(band_sources "$plan")
$(start_nodes "$first" xvco)
.ic v(xvco.shift)=$(shift_operating_point "$level")
$rails
.tran $step $stop uic
.control
set wr_singlescale
set wr_vecnames
save v(clk_pll) v(xvco.head) v(ib_vco) v(xvco.bot) v(xvco.top)
run
wrdata $name.txt v(clk_pll) v(xvco.head) v(ib_vco) v(xvco.bot) v(xvco.top)
.endc"
    # Drive the band pins from their sources, and release the switch's reset at 0.2 ns, well before
    # the first window, because its chain changes the load on clk_pll once it runs
    reset="brstb rstb_src 0 $(smooth_steps 0 0.2e-9 "{vdd}")" awk '
        /^vrstb / { print ENVIRON["reset"]; next }
        /^rb[0-6] b[0-6] / { bit = substr($1, 3); print "rb" bit " b" bit "_drive b" bit " 1k"; next }
        { print }' "$name.sp" > "$name.part"
    mv "$name.part" "$name.sp"
    simulate "$name"
    table_columns "$name.txt" "v(clk_pll) v(xvco.head) v(ib_vco) v(xvco.bot) v(xvco.top)"

    # Take the period between crossings of one direction, over the largest even number of periods
    # in each window, or one
    awk -v plan="$plan" -v level="$level" -v step="$step" -v half="$(awk -v s="$vdd" 'BEGIN { print s / 2 }')" \
        -v least="$steps_per_cycle" -v name="$name" '
        BEGIN {
            count = split(plan, line, "\n")
            for (i = 1; i <= count; i++) { split(line[i], field, " "); code[i] = field[1]; from[i] = field[2]; to[i] = field[3] }
        }
        NR == 1 { next }
        {
            t = $1; v = $2
            for (i = 1; i <= count; i++)
                if (t > from[i] && t <= to[i]) {
                    offset[i] += ($3 - $4) * (t - last); bottom[i] += $5 * (t - last); top[i] += $6 * (t - last); span[i] += t - last
                }
            if (NR > 2 && (previous - half) * (v - half) < 0) {
                edge = last + (half - previous) / (v - previous) * (t - last)
                for (i = 1; i <= count; i++)
                    if (edge >= from[i] && edge <= to[i]) edges[i, ++found[i]] = edge
            }
            last = t; previous = v
        }
        END {
            for (i = 1; i <= count; i++) {
                periods = int((found[i] - 1) / 2)
                if (periods > 2) periods = 2 * int(periods / 2)
                if (periods < 1 || span[i] == 0) {
                    printf "vco: %s has %d crossings in the window of code %d\n", name, found[i], code[i] > "/dev/stderr"
                    exit 1
                }
                period = (edges[i, found[i]] - edges[i, found[i] - 2 * periods]) / periods
                if (period / step < least) {
                    printf "vco: %s ran code %d at %.1f steps a cycle, below %d\n", name, code[i], period / step, least > "/dev/stderr"
                    exit 1
                }
                printf "%d %s %.6e %.3f %.4f %.4f\n", code[i], level, period, 1e3 * offset[i] / span[i], bottom[i] / span[i], top[i] / span[i]
            }
        }' "$name.txt" >> periods.txt
}

# Find the header's start and the period of code 0 at the window's centre
header_start
centre_period=$("$measure/freq_measure" --table kick.txt --column "v(clk_pll)" --from 0.3e-9 | awk '$1 == "f_ghz" { printf "%.4e", 1e-9 / $3 }')
[ -n "$centre_period" ] || { echo "vco: no period in $work/kick.txt" >&2; exit 1; }
log "header filter settles at $head V and starts at $head_start V, code 0 runs near $centre_period s at 0.35 V"
: > periods.txt

# Print the highest code below the given one that was measured at every level given, or nothing
measured_below() {
    local code=$1
    shift
    awk -v code="$code" -v levels="$*" '
        BEGIN { count = split(levels, level, " ") }
        $1 < code { seen[$1, $2] = 1; codes[$1] = 1 }
        END {
            best = -1
            for (c in codes) {
                all = 1
                for (i = 1; i <= count; i++) if (!((c, level[i]) in seen)) all = 0
                if (all && c + 0 > best) best = c + 0
            }
            if (best >= 0) print best
        }' periods.txt
}

# Print the period at the top of the window that a line through two measured codes gives for a code
top_estimate() {
    local code=$1 before=$2 below=$3
    awk -v a="$(period "$before" "$high")" -v b="$(period "$below" "$high")" -v first="$before" -v last="$below" -v code="$code" \
        'BEGIN { printf "%.4e", b + (b - a) / (last - first) * (code - last) }'
}

# Run the groups in turn from the fastest, each at the window's top, then at its bottom. A step of a
# fiftieth of the group's fastest period comes from the codes below it, measured before, and each
# window from a line through the period of those codes, with a margin. A group that lies above or
# below the range at both ends is not run, because no row reads it. Its place is judged from that
# line, and at the bottom of the window through the ratio of the two ends' periods at the nearest
# code measured at both. The line from the group just below missed the next group's periods by
# 0.3 % at tt and -40 C, so 3 % is spared below the range. Above it the line reaches across the
# groups left out and the bank's larger carries, so 10 % is spared there.
margin_above=1.1
margin_below=1.03
previous=""
for group in $groups; do
    IFS=: read -r first last <<< "$group"

    if [ -z "$previous" ]; then
        ratio=1.35
        slower=1
        step=$(awk -v p="$centre_period" -v n="$steps_per_cycle" 'BEGIN { printf "%.3e", 0.8 * p / n }')
        estimates=$(awk -v p="$centre_period" 'BEGIN { printf "%.4e %.4e 0", 1.05 * p, 1.05 * p * 5 / 127 }')
        near=""
    else
        before=${previous%%:*}
        below=$(measured_below "$first" "$high")
        both=$(measured_below "$first" "$low" "$high")
        ratio=$(awk -v a="$(period "$both" "$low")" -v b="$(period "$both" "$high")" 'BEGIN { printf "%.4f", a / b }')
        slower=$(awk -v r="$ratio" 'BEGIN { print 0.98 * r }')
        fastest=$(top_estimate "$first" "$before" "$below")
        slowest=$(top_estimate "$last" "$before" "$below")

        # Skip the groups below the range at both ends, and those above it
        if awk -v p="$fastest" -v m="$margin_below" -v f="$range_low" 'BEGIN { exit !(1e-9 / p * m < f) }'; then
            log "codes $first to $last and above lie below $range_low GHz at both ends, near $(awk -v p="$fastest" 'BEGIN { printf "%.2f", 1e-9 / p }') GHz at most, and are not run"
            break
        fi
        if awk -v p="$slowest" -v r="$ratio" -v m="$margin_above" -v f="$range_high" 'BEGIN { exit !(1e-9 / (r * p) > m * f) }'; then
            log "codes $first to $last lie above $range_high GHz at both ends, near $(awk -v p="$slowest" -v r="$ratio" 'BEGIN { printf "%.2f", 1e-9 / (r * p) }') GHz at least, and are not run"
            continue
        fi

        if [ "$below" = $(( first - 1 )) ]; then
            step=$(awk -v p="$(period "$below" "$high")" -v n="$steps_per_cycle" 'BEGIN { printf "%.3e", p / n }')
        else
            step=$(awk -v p="$fastest" -v n="$steps_per_cycle" 'BEGIN { printf "%.3e", 0.97 * p / n }')
        fi
        estimates=$(awk -v a="$(period "$before" "$high")" -v b="$(period "$below" "$high")" -v first="$before" -v last="$below" \
            'BEGIN { printf "%.4e %.4e %d", 1.05 * b, 1.05 * (b - a) / (last - first), last }')
        near=$(measured_below "$first" "$high")
    fi
    # Keep the codes that may reach the range's bottom at the top
    keep=$(awk -v estimates="$estimates" -v first="$first" -v last="$last" -v m="$margin_below" -v f="$range_low" 'BEGIN {
        split(estimates, field, " "); keep = first
        for (code = first; code <= last; code++) if (1.05e-9 / (field[1] + field[2] * (code - field[3])) * m >= f) keep = code
        print keep }')
    run_group "top_$first" "$first" "$last" "$high" "$step" "$estimates" "$(awk -v r="$ratio" 'BEGIN { print 1.05 * r }')" "$near" "$keep"

    # Try the first group's slowest code at the bottom on its own, and leave the group out there if it
    # lies above the range
    if [ -z "$previous" ]; then
        step=$(awk -v p="$(period "$last" "$high")" -v n="$steps_per_cycle" 'BEGIN { printf "%.3e", p / n }')
        run_group "probe_$last" "$last" "$last" "$low" "$step" "$(awk -v p="$(period "$last" "$high")" -v code="$last" 'BEGIN { printf "%.4e 0 %d", 1.05 * 1.5 * p, code }')" 1.5
        ratio=$(awk -v a="$(period "$last" "$low")" -v b="$(period "$last" "$high")" 'BEGIN { printf "%.4f", a / b }')
        if awk -v p="$(period "$last" "$low")" -v f="$range_high" 'BEGIN { exit !(1e-9 / p > 1.01 * f) }'; then
            log "codes $first to $last lie above $range_high GHz at both ends, and run only at the top"
            previous=$group
            continue
        fi
        slower=$(awk -v r="$ratio" 'BEGIN { print 0.98 * r }')
    fi

    # Keep the codes that reach the range's bottom at the top, and leave the group out if none does
    keep=$(awk -v first="$first" -v last="$last" -v level="$high" -v f="$range_low" \
        '$1 >= first && $1 <= last && $2 == level && 1e-9 / $3 >= f && (!found || $1 > keep) { keep = $1; found = 1 } END { print keep }' periods.txt)
    if [ -z "$keep" ]; then
        log "codes $first to $last lie below $range_low GHz at both ends, and run only at the top"
        break
    fi
    keep_top=$(measured_below $(( last + 1 )) "$high")
    step=$(awk -v p="$(period "$first" "$high")" -v r="$slower" -v n="$steps_per_cycle" 'BEGIN { printf "%.3e", p * r / n }')
    estimates=$(awk -v a="$(period "$first" "$high")" -v b="$(period "$keep_top" "$high")" -v r="$ratio" -v first="$first" -v last="$keep_top" \
        'BEGIN { printf "%.4e %.4e %d", 1.05 * r * a, (last > first ? 1.05 * r * (b - a) / (last - first) : 0), first }')
    run_group "bottom_$first" "$first" "$last" "$low" "$step" "$estimates" "$ratio" "$(measured_below "$first" "$low")" "$keep"
    log "codes $first to $last done, $(cpu_children) s of CPU so far"
    previous=$group
done

# Run the slowest code at the bottom on its own for f_low_ghz, if its group was not run
if [ -z "$(awk '$1 == 127 && $2 == "'"$low"'"' periods.txt)" ]; then
    before=${previous%%:*}
    below=$(measured_below 128 "$high")
    both=$(measured_below 128 "$low" "$high")
    slowest=$(awk -v p="$(top_estimate 127 "$before" "$below")" -v a="$(period "$both" "$low")" -v b="$(period "$both" "$high")" \
        'BEGIN { printf "%.4e", p * a / b }')
    step=$(awk -v p="$slowest" -v n="$steps_per_cycle" 'BEGIN { printf "%.3e", 0.95 * p / n }')
    run_group bottom_127 127 127 "$low" "$step" "$(awk -v p="$slowest" 'BEGIN { printf "%.4e 0 127", 1.25 * p }')" 1 "$(measured_below 127 "$low")"
    log "code 127 done, $(cpu_children) s of CPU so far"
fi

# Write the tuning curve, with NaN for a code and level that was not run
awk -v low="$low" -v high="$high" -v corner="$corner" -v temperature="$temperature" -v vdd="$vdd" \
    -v range_low="$range_low" -v range_high="$range_high" '
    function ghz(code, level) { return ((code, level) in period) ? sprintf("%.5f", 1e-9 / period[code, level]) : "NaN" }
    { period[$1, $2] = $3 }
    END {
        printf "# %s at %s C and %s V: code, GHz at vctrl = %s V, GHz at %s V\n", corner, temperature, vdd, low, high
        printf "# NaN: not run, because the band lies outside %s to %s GHz at both ends\n", range_low, range_high
        for (code = 0; code < 128; code++) printf "%d %s %s\n", code, ghz(code, low), ghz(code, high)
    }' periods.txt > "$dir/tuning.part"
mv "$dir/tuning.part" "$dir/tuning.txt"

# Print the figures. The overlap and the steps are taken over the adjacent pairs whose bands reach
# into the range, and the steps at both ends of the window, each over the slower code. A pair with a
# band that was not run lies outside the range. The band that holds the range's top is the one whose
# mean of the two ends lies nearest it, and its gain is taken over that mean.
awk -v low="$low" -v high="$high" -v range_low="$range_low" -v range_high="$range_high" '
    /^#/ { next }
    {
        if ($2 != "NaN") slow[$1] = $2
        if ($3 != "NaN") fast[$1] = $3
    }
    END {
        if (!(127 in slow) || !(0 in fast)) { print "vco: codes 127 at the bottom and 0 at the top were not run" > "/dev/stderr"; exit 1 }
        f_low = 1e9; f_high = 0
        for (code in slow) { if (slow[code] < f_low) f_low = slow[code]; if (slow[code] > f_high) f_high = slow[code] }
        for (code in fast) { if (fast[code] < f_low) f_low = fast[code]; if (fast[code] > f_high) f_high = fast[code] }
        overlap = 1e9; step = -1e9; pairs = 0
        for (code = 0; code < 127; code++) {
            if (!(code in slow) || !(code in fast) || !((code + 1) in slow) || !((code + 1) in fast)) continue
            if (fast[code + 1] < range_low || slow[code] > range_high) continue
            pairs++
            value = 100 * (fast[code + 1] - slow[code]) / slow[code]
            if (value < overlap) { overlap = value; overlap_code = code }
            value = 100 * (slow[code] - slow[code + 1]) / slow[code + 1]
            if (value > step) { step = value; step_code = code; step_level = low }
            value = 100 * (fast[code] - fast[code + 1]) / fast[code + 1]
            if (value > step) { step = value; step_code = code; step_level = high }
        }
        if (pairs == 0) { print "vco: no pair of bands reaches into the range" > "/dev/stderr"; exit 1 }
        nearest = 1e9
        for (code = 0; code < 128; code++) {
            if (!(code in slow) || !(code in fast)) continue
            middle = (slow[code] + fast[code]) / 2
            if ((middle - range_high) ^ 2 < nearest) { nearest = (middle - range_high) ^ 2; held = code }
        }
        middle = (slow[held] + fast[held]) / 2
        gain = (fast[held] - slow[held]) / (high - low)
        printf "f_low_ghz = %.4f\nf_high_ghz = %.4f\n", f_low, f_high
        printf "overlap_pct = %.3f\noverlap_code = %d\n", overlap, overlap_code
        printf "step_max_pct = %.3f\nstep_max_code = %d\nstep_max_vctrl = %s\n", step, step_code, step_level
        printf "code_6g5 = %d\nf_6g5_ghz = %.4f\n", held, middle
        printf "kvco_ghz_per_v = %.4f\nkvco_per_v = %.4f\n", gain, gain / middle
    }' "$dir/tuning.txt"

# Print the header gate's largest mean offset from its bias over the windows
awk '{ offset = $4 < 0 ? -$4 : $4; if (offset > most) most = offset } END { printf "header_offset_mv = %.2f\n", most }' periods.txt

# Print the CPU time of the bench's shell and of every process that it ran
cpu=$(awk -v hz="$(getconf CLK_TCK)" '{ sub(/^.*\) /, ""); printf "%.0f", ($12 + $13 + $14 + $15) / hz }' "/proc/$$/stat")
log "$cpu s of CPU"
echo "cpu_seconds = $cpu"
