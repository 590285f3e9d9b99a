#!/usr/bin/env bash
# Zero-charge phase over mismatch dies
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
header=${SIGNOFF_HEADER:?set SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD}
netlist=${SIGNOFF_NETLIST:?}
vdd=${SIGNOFF_VDD:?}
measure=$root/build/measure/bin
seeds=0-32
out=""
group_size=4
bracket="-20 20"
paired_count=4

usage() {
    echo "usage: pump_phases.sh [--seeds 0-32] [--group N] [--bracket \"-20 20\"] [--pairs N] --out FILE" >&2
    exit 2
}
while (( $# > 0 )); do
    case $1 in
        --seeds) seeds=$2; shift 2 ;;
        --group) group_size=$2; shift 2 ;;
        --bracket) bracket=$2; shift 2 ;;
        --pairs) paired_count=$2; shift 2 ;;
        --out) out=$2; shift 2 ;;
        *) usage ;;
    esac
done
[ -n "$out" ] || usage

source "$root/benches/dies.sh"
source "$root/benches/fit.sh"
log() { echo "pump_phases: $*" >&2; }
[ -x "$measure/mismatch" ] || { log "$measure/mismatch is missing, build it with make measure"; exit 1; }

seed_list=$(dies_seeds "$seeds")
read -r bracket_low bracket_high <<< "$bracket"
[[ $bracket_low =~ ^-?[0-9]+$ && $bracket_high =~ ^-?[0-9]+$ ]] && (( bracket_low < bracket_high )) ||
    { log "bracket $bracket is not two whole ps in rising order"; exit 1; }
log "seeds $(wc -w <<< "$seed_list"), div $bracket_low and $bracket_high ps after ref, trim 01, vctrl 0.35 V, at $vdd V"

# Draw the dies of the bias, PFD and pump as pump_dies.sh does
"$measure/mismatch" "$netlist" pump_mismatch.sp > /dev/null
dies_write pump_mismatch.sp "bias pfd pump" $(for seed in $seed_list; do (( seed > 0 )) && echo "$seed"; done)

# Write a deck of dies side by side, each given as SEED:OFFSETS, the offsets (ps of div after ref)
# of its cycles separated by commas. Each die is the fit's pump deck (its own bias, PFD and pump,
# the filter, and vctrl forced to 0.35 V through 1 ohm) with its own ref and div drivers, and every
# die of a deck runs the same number of cycles. Nets end in _dieSEED, so that the nominal die's
# nodes can be renamed for any other die.
deck() {
    local name=$1 analysis=$2 spec seed offsets suffix net columns="" cycles=1
    shift 2
    {
        echo "portile pump zero-charge phases, dies $*"
        echo ".include $header"
        echo ".include pump_mismatch.sp"
        for spec in "$@"; do
            seed=${spec%%:*}
            if (( seed > 0 )); then echo ".include die_$seed.sp"; fi
        done
        echo ".param mismatch=0"
        echo ".option method=trap rshunt=1e10 itl1=500"
        echo "vdd vdd 0 {vdd}"
        echo "vdrive vdd_drive 0 {vdd}"
        for spec in "$@"; do
            IFS=: read -r seed offsets <<< "$spec"
            offsets=${offsets//,/ }
            cycles=$(wc -w <<< "$offsets")
            echo "rpd_die$seed pd_die$seed 0 1k"
            echo "rhold_die$seed hold_die$seed 0 1k"
            echo "rtrim0_die$seed trim0_die$seed vdd_drive 1k"
            echo "rtrim1_die$seed trim1_die$seed 0 1k"
            suffix=$( (( seed > 0 )) && echo "_seed$seed" || true)
            # Give ref the same edges as div, as the fit's pump deck does
            gate_driven "ref_die$seed" "$(divider_edges $(for offset in $offsets; do echo 0; done))" 2
            gate_driven "div_die$seed" "$(divider_edges $offsets)" 2
            echo "xbias_die$seed vdd 0 pd_die$seed ib_pump_die$seed ib_amp_die$seed ib_vco_die$seed vmid_die$seed bias$suffix"
            echo "xpfd_die$seed vdd 0 ref_die$seed div_die$seed up_die$seed upb_die$seed dn_die$seed dnb_die$seed pfd$suffix"
            echo "xpump_die$seed vdd 0 up_die$seed upb_die$seed dn_die$seed dnb_die$seed ib_pump_die$seed ib_amp_die$seed hold_die$seed trim0_die$seed trim1_die$seed vmid_die$seed vctrl_die$seed zero_die$seed pump$suffix"
            echo "xfilter_die$seed vctrl_die$seed 0 zero_die$seed filter"
            echo "Npvco_die$seed ib_vco_die$seed ib_vco_die$seed vdd_drive vdd_drive pmos_rvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15"
            echo "rforce_die$seed vctrl_die$seed vctrl_force_die$seed 1"
            echo "vforce_die$seed vctrl_force_die$seed 0 0.35"
            for net in ref div up upb dn dnb ib_pump ib_amp ib_vco vmid vctrl; do
                echo "c${net}_die$seed ${net}_die$seed 0 {1f*wire_scale}"
            done
            columns="$columns i(vforce_die$seed)"
        done
        if [ "$analysis" = tran ]; then
            for spec in "$@"; do sed "s/_die0\([._)_]\)/_die${spec%%:*}\1/g" nominal.nodeset; done
        else
            echo ".nodeset v(xbias_die0.vgn)=0.37 v(xbias_die0.pg)=0.29 v(xpump_die0.vbp)=0.4 v(xpump_die0.vdum)=0.35"
        fi
        echo ".control"
        echo "set num_threads=1"
        if [ "$analysis" = tran ]; then
            echo "set wr_singlescale"
            echo "set wr_vecnames"
            echo "tran 2p $((4 * cycles)).5n 0 5p"
            echo "wrdata $name.txt$columns"
        else
            echo "op"
            echo "print all"
        fi
        echo ".endc"
        echo ".end"
    } > "$name.sp"
}

# Start every die from the nominal die's operating point, as the fit starts its dies
nominal() {
    deck nominal op 0:0
    ngspice -b nominal.sp > nominal.log 2>&1 || true
    if dies_failed nominal.log; then
        log "no operating point for the nominal die, see $PWD/nominal.log"
        exit 1
    fi
    awk '$2 == "=" && $1 ~ /^[a-z_][a-z0-9_.]*$/ { printf "%s v(%s)=%s", (count++ % 4) ? "" : (count == 1) ? ".nodeset" : "\n+", $1, $3 }
        END { if (count < 100) exit 1; printf "\n" }' nominal.log > nominal.nodeset ||
        { log "too few nodes in $PWD/nominal.log"; exit 1; }
}

# Run one group's deck and append "seed offset charge" lines (fC) to charges.txt, a line a cycle
group() {
    local name=$1
    shift
    deck "$name" tran "$@"
    ngspice -b "$name.sp" > "$name.log" 2>&1 || true
    dies_failed "$name.log" && return 1
    [ -s "$name.txt" ] || return 1
    awk -v specs="$*" '
        BEGIN { count = split(specs, spec, " "); split(spec[1], part, ":"); cycles = split(part[2], list, ",") }
        NR == 1 { for (i = 1; i <= NF; i++) column[$i] = i; next }
        {
            t = $1
            if (NR > 2)
                for (k = 0; k < cycles; k++) {
                    a = 0.5e-9 + 4e-9 * k; b = a + 4e-9
                    low = (last > a) ? last : a; high = (t < b) ? t : b
                    if (high > low) for (i = 2; i <= NF; i++) charge[i, k] += (high - low) * (previous[i] + $i) / 2
                }
            last = t
            for (i = 2; i <= NF; i++) previous[i] = $i
        }
        END {
            if (last < (4 * cycles + 0.5) * 1e-9 * 0.999) exit 1
            for (d = 1; d <= count; d++) {
                split(spec[d], part, ":")
                i = column["i(vforce_die" part[1] ")"]
                if (!i || split(part[2], offset, ",") != cycles) exit 1
                for (k = 1; k <= cycles; k++) printf "%d %s %.6f\n", part[1], offset[k], 1e15 * charge[i, k - 1]
            }
        }' "$name.txt" > "$name.part" || return 1
    cat "$name.part" >> charges.txt
}

# Give each die's phase where its charge first rises through zero between two offsets 5 ps apart,
# or the next three offsets on the 5 ps grid around the crossing extrapolated from the nearest
# offsets. Between offsets further apart the charge bends by up to a third (at tt it rose 0.045
# fC/ps from -20 to -10 ps and 0.033 fC/ps from 10 to 20 ps), so a wide pair only aims the next.
crossings() {
    sort -k1,1n -k2,2n "$1" | awk '
        function finish(   i, a, b, guess, middle) {
            for (i = 1; i < n; i++) {
                a = offset[i]; b = offset[i + 1]
                if (charge[i] <= 0 && charge[i + 1] > 0 && b - a <= 5) { printf "phase %d %.3f\n", seed, a - charge[i] * (b - a) / (charge[i + 1] - charge[i]); return }
            }
            for (i = 1; i < n && charge[i + 1] <= 0; i++) ;
            if (i == n) i = n - 1
            a = offset[i]; b = offset[i + 1]
            guess = (charge[i + 1] > charge[i]) ? a - charge[i] * (b - a) / (charge[i + 1] - charge[i]) : (charge[i] > 0) ? offset[1] - 20 : offset[n] + 20
            if (guess < offset[1] - 40) guess = offset[1] - 40
            if (guess > offset[n] + 40) guess = offset[n] + 40
            middle = 5 * int((guess + 1002.5) / 5) - 1000
            printf "miss %d:%d,%d,%d\n", seed, middle - 5, middle, middle + 5
        }
        $1 != seed && n { finish(); n = 0 }
        { seed = $1; n++; offset[n] = $2; charge[n] = $3 }
        END { if (n) finish() }'
}

# Narrow a list of SEED:OFFSETS specs to each die's 5 ps pair, pass by pass, into found.txt
narrow() {
    local specs=$1 pass=1
    while [ -n "$specs" ]; do
        if (( pass > 4 )); then log "no zero charge for seeds $(sed 's/:.*//' <<< "$specs" | xargs) in four passes"; exit 1; fi
        : > charges.txt
        # Group the dies of equal offsets, whose edges then share the short steps
        dies_groups group "$2_pass$pass" "$group_size" $(sort -t: -k2,2 -k1,1n <<< "$specs")
        crossings charges.txt > crossings.txt
        cat charges.txt >> "charges_$2.txt"
        awk '$1 == "phase" { print $2, $3 }' crossings.txt >> found.txt
        specs=$(awk '$1 == "miss" { print $2 }' crossings.txt)
        if [ -n "$specs" ]; then log "pass $pass: $(wc -l <<< "$specs") dies to narrow, next offsets $(xargs <<< "$specs")"; fi
        pass=$((pass + 1))
    done
}

nominal
: > found.txt
: > charges_nominal.txt
: > charges_pair.txt

# Find the nominal die's phase and the charge's slope across its pair
narrow "0:$bracket_low,$bracket_high" nominal
read -r nominal_phase < <(awk '$1 == 0 { print $2 }' found.txt)
[ -n "$nominal_phase" ] || { log "no phase for the nominal die"; exit 1; }
read -r grid slope < <(sort -k2,2n charges_nominal.txt | awk -v p="$nominal_phase" '
    $1 == 0 { n++; offset[n] = $2; charge[n] = $3 }
    END {
        for (i = 1; i < n; i++) if (offset[i] <= p && offset[i + 1] > p && offset[i + 1] - offset[i] <= 5) {
            printf "%d %.6f\n", offset[i], (charge[i + 1] - charge[i]) / (offset[i + 1] - offset[i]); exit }
        exit 1 }') || { log "no 5 ps pair around the nominal die's phase"; exit 1; }
log "nominal die: zero charge at $nominal_phase ps, $slope fC/ps across its pair"

# Estimate every other die's phase from its charge at the nominal pair's lower offset. The charge
# bends by up to a third over 40 ps, so an estimate only ranks the dies.
: > charges.txt
others=$(for seed in $seed_list; do (( seed > 0 )) && echo "$seed:$grid"; done)
[ -z "$others" ] || dies_groups group estimate "$group_size" $others
awk -v grid="$grid" -v slope="$slope" '{ printf "%d %.3f\n", $1, grid - $3 / slope }' charges.txt > estimates.txt
[ "$(wc -l < estimates.txt)" = "$(wc -w <<< "$others")" ] || { log "$(wc -l < estimates.txt) estimates for $(wc -w <<< "$others") dies"; exit 1; }

# Pair the dies of largest estimated phase either way, and go on while the largest phase of all is
# still an estimate
while :; do
    specs=$(awk 'NR == FNR { paired[$1] = 1; next } !($1 in paired) { print $1, $2 }' found.txt estimates.txt |
        awk '{ print ($2 < 0 ? -$2 : $2), $1, $2 }' | sort -k1,1gr | head -n "$paired_count" |
        awk '{ low = 5 * int(($3 + 1000) / 5) - 1000; printf "%d:%d,%d\n", $2, low, low + 5 }')
    [ -n "$specs" ] || break
    narrow "$specs" pair
    awk 'NR == FNR { exact[$1] = $2; next } { value = ($1 in exact) ? exact[$1] : $2; kind = ($1 in exact) ? "pair" : "estimate"
        a = value < 0 ? -value : value; if (a > worst) { worst = a; how = kind } } END { exit how != "pair" }' found.txt estimates.txt && break
    log "an estimate still exceeds every paired phase, pairing the next dies"
done

# Write every die's phase, paired or estimated, and check that every seed is there once
{
    echo "seed zero_charge_phase_ps method"
    awk 'NR == FNR { exact[$1] = $2; next } !($1 in exact) { print $1, $2, "estimate" } END { for (seed in exact) print seed, exact[seed], "pair" }' \
        found.txt estimates.txt | sort -k1,1n
} > "$out"
expected=$(wc -w <<< "$seed_list")
[ "$(awk 'NR > 1 { print $1 }' "$out" | sort -u | wc -l)" = "$expected" ] && [ "$(( $(wc -l < "$out") - 1 ))" = "$expected" ] ||
    { log "$(( $(wc -l < "$out") - 1 )) lines in $out against $expected seeds"; exit 1; }
log "wrote $expected phases to $out, $(grep -c ' pair$' "$out") of them from pairs"
awk -v tick="$(getconf CLK_TCK)" '{ printf "pump_phases: cpu_seconds = %.1f\n", ($14 + $15 + $16 + $17) / tick }' "/proc/$$/stat" >&2
