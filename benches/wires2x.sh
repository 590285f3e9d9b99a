#!/usr/bin/env bash
# Every bench with doubled wire loads
set -uo pipefail

cd "$(dirname "$0")/.."
sweep_name=wires2x
source benches/sweep.sh || exit 1

usage() {
    echo "usage: benches/wires2x.sh [-j CORES] [--dry-run] [--table] [--bench LIST] [--corner LIST] [--baseline FILE | --own-baseline]" >&2
    exit 2
}

cores=4
dry_run=0
table_only=0
chosen_benches=""
chosen_corners=""
baseline=build/signoff/portile/spec/values.csv
while (( $# )); do
    case $1 in
        -j) cores=${2:?}; shift ;;
        -j*) cores=${1#-j} ;;
        --dry-run) dry_run=1 ;;
        --table) table_only=1 ;;
        --bench) chosen_benches=${2:?}; shift ;;
        --corner) chosen_corners=${2:?}; shift ;;
        --baseline) baseline=${2:?}; shift ;;
        --own-baseline) baseline="" ;;
        *) usage ;;
    esac
    shift
done
[[ $cores =~ ^[1-9][0-9]*$ ]] || usage
if [ -n "$baseline" ] && [ ! -s "$baseline" ]; then
    sweep_log "no figures of a signoff run in $baseline, so the target runs wire_scale = 1 itself"
    baseline=""
fi

out=build/wires2x
document=doc/wires2x.md
mkdir -p "$out"

# Take every bench that runs at a corner, the named ones first. The logic bench and the flow have
# no corner and no wire loads.
benches=$(sweep_benches "model loop vco divider pump switch bias" "$chosen_benches") || exit 1
[ -n "$benches" ] || { sweep_log "nothing chosen"; exit 2; }

rows=$(sweep_limits) || exit 1

# List each bench's points, "BENCH CORNER TEMPERATURE" with - for the corner's own, as its rows name
# them, and every corner at its own temperature for a bench with no row
points=$(awk -v benches="$benches" -v chosen=",$chosen_corners," '
    function wanted(name) { return chosen == ",," || index(chosen, "," name ",") }
    $1 == "corner" { corner[++count] = $2 }
    $1 == "row" && index(" " benches " ", " " $3 " ") {
        held[$3] = 1
        for (c = 1; c <= count; c++) {
            if ($9 != "-" && index("," $9 ",", "," corner[c] ",") == 0) continue
            if (!wanted(corner[c])) continue
            n = split($10, temps, ",")
            for (t = 1; t <= n; t++) {
                point = $3 " " corner[c] " " temps[t]
                if (!(point in seen)) { seen[point] = 1; list[++points] = point }
            }
        }
    }
    END {
        n = split(benches, bench, " ")
        for (b = 1; b <= n; b++) {
            if (!(bench[b] in held))
                for (c = 1; c <= count; c++) if (wanted(corner[c])) list[++points] = bench[b] " " corner[c] " -"
            for (p = 1; p <= points; p++) { split(list[p], part, " "); if (part[1] == bench[b]) print list[p] }
        }
    }' <<< "$rows")
[ -n "$points" ] || { sweep_log "no row names these benches and corners"; exit 2; }

# Give signoff's name of a point, as values.csv writes it
where() {
    local corner=$1 temp=$2 wire=${3:-}
    local words=("$corner")
    [ "$temp" != - ] && words+=("temp=$(awk -v t="$temp" 'BEGIN { printf "%g", t }')")
    [ -n "$wire" ] && words+=("wire_scale=$wire.0")
    echo "${words[*]}"
}

# Read a place of the baseline as where() writes it, since signoff run writes temp=-40 and signoff sim temp=-40.0
place_rule='function place_of(text) { if (match(text, /temp=-?[0-9]+\.0$/)) text = substr(text, 1, length(text) - 2); return text }'

# Tell whether the baseline file holds every row of a bench at a point
in_baseline() {
    local bench=$1 corner=$2 temp=$3 place
    [ -n "$baseline" ] || return 1
    place=$(where "$corner" "$temp")
    awk -F, -v bench="$bench" -v corner="$corner" -v temp="$temp" -v place="$place" -v csv="$baseline" "$place_rule"'
        FILENAME == csv { if (FNR > 1) held[$1 "|" place_of($2)] = 1; next }
        { split($0, f, " ") }
        f[1] == "row" && f[3] == bench && (f[9] == "-" || index("," f[9] ",", "," corner ",")) && (temp == "-" || index("," f[10] ",", "," temp ",")) {
            if (!((f[2] "|" place) in held)) missing = 1
        }
        END { exit missing }' "$baseline" - <<< "$rows"
}

# List the runs: doubled loads at every point, and the usual loads where the baseline lacks them
runs=$(while read -r bench corner temp; do
    name=$corner
    settings=""
    if [ "$temp" != - ]; then name="${corner}_temp$temp"; settings="temp=$temp"; fi
    echo "$out/$bench/${name}_wire2 $bench $corner $settings wire_scale=2"
    in_baseline "$bench" "$corner" "$temp" || echo "$out/$bench/${name}_wire1 $bench $corner $settings wire_scale=1"
done <<< "$points")

if (( dry_run )); then
    [ -n "$baseline" ] && echo "figures at wire_scale = 1 from $baseline where it holds them"
    sweep_plan "$cores" "$runs"
    exit 0
fi

if (( ! table_only )); then
    sweep_log "benches $(sweep_join $benches)${chosen_corners:+ at $(sweep_join ${chosen_corners//,/ })}"
    sweep_start "$cores" "$runs" "$out" || exit 1
fi
sweep_settle "$runs"
mapfile -t folders < <(awk '{ print $1 }' <<< "$runs")

IFS='|' read -r commits dates <<< "$(sweep_origin "${folders[@]}")"

# Tabulate the runs, so that the text's counts are read from the same lines
run_table=$(
    echo "| Bench | Corner | Temperature (C) | wire_scale | Run | CPU (s) | Folder |"
    echo "|---|---|---|---|---|---|---|"
    while read -r folder bench corner settings; do
        IFS=$'\t' read -r state reason < "$folder/state.txt"
        temp=$(grep -o 'temp=[^ ]*' <<< "$settings" | cut -d = -f 2)
        [ -n "$temp" ] || temp=$(awk -v corner="$corner" '$1 == "corner" && $2 == corner { print $4 }' <<< "$rows")
        wire=$(grep -o 'wire_scale=[^ ]*' <<< "$settings" | cut -d = -f 2)
        echo "| $bench | $corner | $temp | $wire | $state${reason:+: $reason} | $(cat "$folder/cpu.txt" 2> /dev/null || echo '') | $folder |"
    done <<< "$runs"
)
problems=$(grep -c '^| [^|]* | [^|]* | [^|]* | [^|]* | \(failed\|voided\|stopped\|not run\)' <<< "$run_table")

# Give the figures at the usual loads of a point: from its own run, or from the baseline's rows
usual_figures() {
    local bench=$1 corner=$2 temp=$3 folder=$4
    if grep -q "^$folder " <<< "$runs"; then
        cat "$folder/figures.txt"
        return
    fi
    awk -F, -v bench="$bench" -v place="$(where "$corner" "$temp")" -v csv="$baseline" "$place_rule"'
        FILENAME == csv { if (FNR > 1 && place_of($2) == place) value[$1] = $3; next }
        { split($0, f, " ") }
        f[1] == "row" && f[3] == bench && (f[2] in value) { print f[4], value[f[2]] }' "$baseline" - <<< "$rows"
}

{
    echo "# Doubled wire loads, the layout step on ASAP7"
    echo
    echo "This file is generated by benches/wires2x.sh (\`make wires2x\`) from the runs of $commits, made $dates. Run the target again rather than editing it."
    echo
    echo "No analog block of portile is drawn on ASAP7, so every schematic carries stated wire loads in place of extracted ones, and doubling them is the project's layout step. Every bench that runs at a corner is run with wire_scale = 2 at every corner and temperature that its rows name (a bench with no row at each corner's own temperature), and every row's margin is compared with the same bench at wire_scale = 1. The runs table below says which of them ran. The margin is the distance from the figure to the row's limit, in the row's unit, negative where the row is missed, and its share is that distance over the limit."
    echo
    if [ -n "$chosen_benches$chosen_corners" ]; then
        echo "Only part of the sweep was run for this file: the benches $(sweep_join $benches)${chosen_corners:+ at $(sweep_join ${chosen_corners//,/ })}."
        echo
    fi
    echo "The logic bench and the flow have no wire loads. The logic bench simulates the logic cycle by cycle around the loop model, and the flow times the routed logic with the kit's own parasitics, so neither is run here."
    echo
    if [ -n "$baseline" ]; then
        baseline_run=$(dirname "$(dirname "$baseline")")
        if naming=$(python3 doc/results.py --run "$baseline_run" --name 2> /dev/null); then
            baseline_name="the sign-off run of commit $(cut -f 1 <<< "$naming")"
        else
            baseline_name="a run whose commit can't be named from this tree"
        fi
        echo "The figures at wire_scale = 1 come from $baseline, written by $baseline_name at $(date -u -r "$baseline" '+%Y-%m-%d %H:%M UTC'), where it holds every row of a point, and from the target's own runs elsewhere."
    else
        echo "The figures at wire_scale = 1 come from the target's own runs."
    fi
    echo
    echo "## Runs"
    echo
    echo "$(sweep_tally "$run_table" 5) A run that failed or was voided stands in the tables as such, and signoff voids a run whose log shows an aborted simulation or a time step too small. A run that was stopped, or that the sweep never began, stands as such and is no result of the design. The target exits non-zero unless every run ran to its end."
    echo
    echo "$run_table"
    echo
    echo "## Margins"
    echo
    echo "| Row | Bench | Corner | Limit | At 1 | At 2 | Margin at 1 | Margin at 2 | Move | Move of the share (points) |"
    echo "|---|---|---|---|---|---|---|---|---|---|"
    while read -r bench corner temp; do
        name=$corner
        [ "$temp" != - ] && name="${corner}_temp$temp"
        doubled=$out/$bench/${name}_wire2
        usual=$out/$bench/${name}_wire1
        state=$(cut -f 1 "$doubled/state.txt")
        usual_state=ran
        grep -q "^$usual " <<< "$runs" && usual_state=$(cut -f 1 "$usual/state.txt")
        usual_figures "$bench" "$corner" "$temp" "$usual" > "$out/usual.txt"
        while read -r _ row row_bench quantity low high unit stretch corners temps; do
            [ "$row_bench" = "$bench" ] || continue
            [ "$corners" = - ] || [[ ",$corners," == *",$corner,"* ]] || continue
            [ "$temps" = - ] || [[ ",$temps," == *",$temp,"* ]] || continue
            read -r value1 margin1 share1 <<< "$(sweep_value "$out/usual.txt" "$quantity" "$low" "$high")"
            read -r value2 margin2 share2 <<< "$(sweep_value "$doubled/figures.txt" "$quantity" "$low" "$high")"
            [ "$usual_state" = ran ] || value1="run $usual_state"
            [ "$state" = ran ] || value2="run $state"
            [ "$usual_state" = "not run" ] && value1="not run"
            [ "$state" = "not run" ] && value2="not run"
            if [ "$usual_state" = ran ] && [ -z "$value1" ]; then value1="not printed"; problems=$((problems + 1)); fi
            if [ "$state" = ran ] && [ -z "$value2" ]; then value2="not printed"; problems=$((problems + 1)); fi
            move=""
            share_move=""
            if [[ ${margin1:-x} =~ ^-?[0-9] && ${margin2:-x} =~ ^-?[0-9] ]]; then
                move=$(awk -v a="$margin1" -v b="$margin2" 'BEGIN { printf "%+.4g", b - a }')
                [[ $share1 =~ ^-?[0-9] && $share2 =~ ^-?[0-9] ]] && share_move=$(awk -v a="$share1" -v b="$share2" 'BEGIN { printf "%+.3g", b - a }')
            fi
            [ "$unit" = - ] && unit=""
            place=$corner
            [ "$temp" != - ] && place="$corner, $temp C"
            label=$row
            (( stretch )) && label="$row (stretch)"
            show() { [[ ${1:-x} =~ ^[-+]?[0-9] ]] && echo "$1${unit:+ $unit}" || echo "${1:-}"; }
            share_text() { [[ ${1:-x} =~ ^-?[0-9] ]] && echo " ($1 %)"; }
            echo "| $label | $bench | $place | $(sweep_limit_text "$low" "$high" "$unit") | $(show "$value1") | $(show "$value2") | $(show "$margin1")$(share_text "$share1") | $(show "$margin2")$(share_text "$share2") | $(show "$move") | $share_move |"
        done <<< "$(grep '^row ' <<< "$rows")"
    done <<< "$points"
    echo "$problems" > "$out/problems.txt"
} > "$document.part"
mv "$document.part" "$document"
rm -f "$out/usual.txt"

problems=$(cat "$out/problems.txt")
sweep_log "wrote $document"
if (( problems )); then
    sweep_log "$problems of the runs and figures were not made; see $document"
    exit 1
fi
