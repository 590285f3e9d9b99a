#!/usr/bin/env bash
# Pump currents over mismatch dies
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
header=${SIGNOFF_HEADER:?set SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD}
netlist=${SIGNOFF_NETLIST:?}
vdd=${SIGNOFF_VDD:?}
measure=$root/build/measure/bin
seeds=0-32
trims="00 01 10 11"
levels="0.20 0.35 0.50"
out=""

# Run one die a deck by default, because the ordering of the matrix made a deck of four dies take
# 2.5 s a die against 0.9 s for one die alone
group_size=1

usage() {
    echo "usage: pump_dies.sh [--seeds 0-32] [--trims \"00 01 10 11\"] [--levels \"0.20 0.35 0.50\"] [--group N] --out FILE" >&2
    exit 2
}
while (( $# > 0 )); do
    case $1 in
        --seeds) seeds=$2; shift 2 ;;
        --trims) trims=$2; shift 2 ;;
        --levels) levels=$2; shift 2 ;;
        --group) group_size=$2; shift 2 ;;
        --out) out=$2; shift 2 ;;
        *) usage ;;
    esac
done
[ -n "$out" ] || usage

source "$root/benches/dies.sh"
log() { echo "pump_dies: $*" >&2; }
[ -x "$measure/mismatch" ] || { log "$measure/mismatch is missing, build it with make measure"; exit 1; }

seed_list=$(dies_seeds "$seeds")
for trim in $trims; do
    [[ $trim =~ ^[01][01]$ ]] || { log "trim $trim is not two bits"; exit 1; }
done
for level in $levels; do
    [[ $level =~ ^[0-9]*\.?[0-9]+$ ]] || { log "level $level is not a voltage"; exit 1; }
done

# Sweep the levels as one DC sweep, which needs them on a grid
read -r first last step < <(tr ' ' '\n' <<< "$levels" | awk 'NF { v[++n] = $1 + 0 }
    END {
        for (i = 2; i <= n; i++) for (j = i; j > 1 && v[j - 1] > v[j]; j--) { t = v[j]; v[j] = v[j - 1]; v[j - 1] = t }
        step = 1
        for (i = 2; i <= n; i++) if (v[i] - v[i - 1] < step) step = v[i] - v[i - 1]
        if (n == 1) step = 0.05
        for (i = 2; i <= n; i++) { k = (v[i] - v[1]) / step; if (k - int(k + 0.5) > 1e-6 || int(k + 0.5) - k > 1e-6) exit 1 }
        if (step > 0.05) step /= int(step / 0.05 - 1e-9) + 1
        printf "%.4f %.4f %.6f\n", v[1], v[n], step
    }') || { log "levels $levels are not on an even grid"; exit 1; }

log "seeds $(wc -w <<< "$seed_list"), trims $trims, levels $levels, at $vdd V"

# Draw the dies of the bias, PFD and pump
"$measure/mismatch" "$netlist" pump_mismatch.sp > /dev/null
dies_write pump_mismatch.sp "bias pfd pump" $(for seed in $seed_list; do (( seed > 0 )) && echo "$seed"; done)

# Run the dies of a group side by side. Each die has one bias and, at each trim, an idle pump
# (up and dn low, both currents into vdum) and a steered twin (up and dn high) whose vbp and vdum
# are held at the idle copy's, as Ccomp and vdum's own capacitance hold them over a pulse. A free
# vdum in the twin floats, and its operating point then needed gmin stepping. The copies of a die share its ib_pump and
# ib_amp through ideal followers, so that one bias feeds them as it feeds one pump. vctrl is swept
# over the levels, and the twin's up and down currents are read from NP4 and NN8.
deck() {
    local name=$1 analysis=$2 trims=$3 seed trim suffix cell columns="" first_copy ib ib_amp
    shift 3
    {
        echo "portile pump operating points, seeds $*"
        echo ".include $header"
        echo ".include pump_mismatch.sp"
        for seed in "$@"; do if (( seed > 0 )); then echo ".include die_$seed.sp"; fi; done
        echo ".param mismatch=0"
        echo ".option method=trap rshunt=1e10"
        echo "vsup vdd 0 $vdd"
        echo "vlevel level 0 $first"
        echo "vpd pd 0 0"
        for seed in "$@"; do
            suffix=$( (( seed > 0 )) && echo "_seed$seed" || true)
            echo "xbias_$seed vdd 0 pd ib_pump_$seed ib_amp_$seed ib_vco_$seed vmid_$seed bias$suffix"
            echo "Nvco_$seed ib_vco_$seed ib_vco_$seed vdd vdd pmos_rvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15"
            echo "eib_$seed ib_$seed 0 ib_pump_$seed 0 1"
            echo "eib_amp_$seed ib_amp_copy_$seed 0 ib_amp_$seed 0 1"
            first_copy=1
            for trim in $trims; do
                cell="${seed}_$trim"
                ib=ib_$seed ib_amp=ib_amp_copy_$seed
                if (( first_copy )); then ib=ib_pump_$seed ib_amp=ib_amp_$seed; first_copy=0; fi
                echo "xidle_$cell vdd 0 0 vdd 0 vdd $ib $ib_amp 0 $(trim_pins "$trim") vmid_$seed level level pump$suffix"
                echo "xtwin_$cell vdd 0 vdd 0 vdd 0 ib_$seed ib_amp_copy_$seed 0 $(trim_pins "$trim") vmid_$seed level level pump$suffix"
                echo "ehold_$cell xtwin_$cell.vbp 0 xidle_$cell.vbp 0 1"
                echo "edummy_$cell xtwin_$cell.vdum 0 xidle_$cell.vdum 0 1"
                columns="$columns v(xidle_$cell.vbp) @n.xtwin_$cell.np4[ids] @n.xtwin_$cell.nn8[ids]"
            done
        done
        case $analysis in
            dc) for seed in "$@"; do sed "s/_0\([._)]\)/_${seed}\1/g" nominal.nodeset; done ;;
            first) cat bias.nodeset ;;
            nominal) cat first.nodeset ;;
        esac
        echo ".control"
        echo "set num_threads=1"
        if [ "$analysis" = dc ]; then
            echo "set wr_singlescale"
            echo "set wr_vecnames"
            echo "save$columns"
            echo "dc vlevel $first $last $step"
            echo "wrdata $name.txt$columns"
        else
            echo "op"
            echo "print all"
        fi
        echo ".endc"
        echo ".end"
    } > "$name.sp"
}

# Write a deck of the nominal bias alone, with diodes for the loads of its outputs as in the bias
# bench
bias_deck() {
    {
        echo "portile bias operating point"
        echo ".include $header"
        echo ".include pump_mismatch.sp"
        echo ".param mismatch=0"
        echo ".option rshunt=1e10"
        echo "vsup vdd 0 $vdd"
        echo "vpd pd 0 0"
        echo "xbias vdd 0 pd ib_pump ib_amp ib_vco vmid bias"
        echo "Nload_pump ib_pump ib_pump vdd vdd pmos_rvt l=20n nfin=7"
        echo "Nload_amp ib_amp ib_amp vdd vdd pmos_rvt l=20n nfin=4"
        echo "Nload_vco ib_vco ib_vco vdd vdd pmos_rvt l=20n nfin=2"
        echo ".control"
        echo "set num_threads=1"
        echo "op"
        echo "print all"
        echo ".endc"
        echo ".end"
    } > bias.sp
}

# Write the nodes of an operating point's log as .nodeset lines, with the nodes of the copies at
# the given trim repeated for every trim
nodeset() {
    local log=$1 from=$2
    awk -v from="$from" -v trims="$trims" '
        BEGIN { count = split(trims, trim, " ") }
        $2 == "=" && $1 ~ /^[a-z_][a-z0-9_.]*$/ {
            if (from != "" && index($1, "_0_" from ".")) for (k = 1; k <= count; k++) { node = $1; sub("_0_" from "\\.", "_0_" trim[k] ".", node); put(node, $3) }
            else put($1, $3)
        }
        function put(node, level) { printf "%s v(%s)=%s", (lines++ % 4) ? "" : (lines == 1) ? ".nodeset" : "\n+", node, level }
        END { if (lines < 20) exit 1; printf "\n" }' "$log"
}

# Start every die from the nominal die's nodes at the first level, from which a die takes a few
# iterations in place of minutes of gmin stepping. Steps of 0.05 V then carry the sweep from level
# to level, where steps of 0.15 V fell back on gmin stepping at every level. The nominal die
# itself starts from its copies at the first trim alone, because all four trims together found no
# operating point at ff even by source stepping.
nominal() {
    local name from=${trims%% *}
    for name in bias first nominal; do
        if [ "$name" = bias ]; then
            bias_deck
        elif [ "$name" = first ]; then
            awk '$2 == "=" && $1 ~ /^xbias\.[a-z0-9_]+$/ { sub(/^xbias/, "xbias_0", $1); printf "%s v(%s)=%s", (lines++ % 4) ? "" : (lines == 1) ? ".nodeset" : "\n+", $1, $3 }
                END { if (lines < 20) exit 1; printf "\n" }' bias.log > bias.nodeset || { log "too few nodes in $PWD/bias.log"; exit 1; }
            deck first first "$from" 0
        else
            nodeset first.log "$from" > first.nodeset || { log "too few nodes in $PWD/first.log"; exit 1; }
            deck nominal nominal "$trims" 0
        fi
        ngspice -b "$name.sp" > "$name.log" 2>&1 || true
        if dies_failed "$name.log"; then
            log "no operating point for the nominal die, see $PWD/$name.log"
            exit 1
        fi
    done
    nodeset nominal.log "" > nominal.nodeset || { log "too few nodes in $PWD/nominal.log"; exit 1; }
}

# Run one group's sweep and append its lines to points.txt
group() {
    local name=$1
    shift
    deck "$name" dc "$trims" "$@"
    ngspice -b "$name.sp" > "$name.log" 2>&1 || true
    dies_failed "$name.log" && return 1
    [ -s "$name.txt" ] || return 1

    # Keep every level of every copy, or none
    awk -v seeds="$*" -v trims="$trims" -v levels="$levels" '
        NR == 1 { for (i = 1; i <= NF; i++) column[$i] = i; next }
        { rows++; for (i = 1; i <= NF; i++) value[rows, i] = $i }
        END {
            count = split(seeds, seed, " "); kinds = split(trims, trim, " "); steps = split(levels, level, " ")
            for (k = 1; k <= count; k++) for (t = 1; t <= kinds; t++) {
                cell = seed[k] "_" trim[t]
                b = column["v(xidle_" cell ".vbp)"]; u = column["@n.xtwin_" cell ".np4[ids]"]; d = column["@n.xtwin_" cell ".nn8[ids]"]
                if (!b || !u || !d) exit 1
                for (l = 1; l <= steps; l++) {
                    row = 0
                    for (r = 1; r <= rows; r++) { x = value[r, 1] - level[l]; if (x < 1e-6 && x > -1e-6) row = r }
                    if (!row) exit 1
                    up = value[row, u]; if (up < 0) up = -up
                    down = value[row, d]; if (down < 0) down = -down
                    if (!(up > 0 && down > 0)) exit 1
                    printf "%d %s %s %.4f %.4f %.3f %.5f\n", seed[k], trim[t], level[l], 1e6 * up, 1e6 * down, 200 * (up - down) / (up + down), value[row, b]
                }
            }
        }' "$name.txt" > "$name.part" || return 1
    cat "$name.part" >> points.txt
}

# Give the trim pins trim0 and trim1 for a trim written as trim1 trim0
trim_pins() {
    echo "$( [ "${1:1:1}" = 1 ] && echo vdd || echo 0 ) $( [ "${1:0:1}" = 1 ] && echo vdd || echo 0 )"
}

nominal
: > points.txt
dies_groups group points "$group_size" $seed_list

# Order the lines by seed, trim and level
{
    echo "seed trim level up_ua down_ua match_pct vbp_v"
    sort -k1,1n -k2,2 -k3,3n points.txt
} > "$out"
expected=$(( $(wc -w <<< "$seed_list") * $(wc -w <<< "$trims") * $(wc -w <<< "$levels") ))
[ "$(( $(wc -l < "$out") - 1 ))" = "$expected" ] || { log "$(( $(wc -l < "$out") - 1 )) lines in $out against $expected"; exit 1; }
log "wrote $expected lines to $out"
