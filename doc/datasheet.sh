#!/usr/bin/env bash
# Datasheet from the last sign-off run
set -euo pipefail
cd "$(dirname "$0")/.."

run=${1:-build/signoff/portile}
out=${2:-doc/datasheet.md}
limits=signoff/portile.limits.toml
config=signoff/portile.toml
work=build/datasheet
plots=doc/plots

log() { echo "datasheet: $*" >&2; }
fail() { echo "datasheet: $*" >&2; exit 1; }

# Check the tools and the run's records
for tool in jq gnuplot git awk python3; do
    command -v $tool > /dev/null || fail "$tool is not on this machine"
done
for file in "$limits" "$config"; do
    [ -s "$file" ] || fail "$file is missing or empty, so the run's rows can't be named"
done
for file in "$run/report.json" "$run/spec/table.md" "$run/spec/values.csv"; do
    [ -s "$file" ] || fail "$file is missing or empty, so there is no sign-off run to report (run signoff run signoff/portile.toml)"
done
jq -e '.checks.spec.items | length > 0' "$run/report.json" > /dev/null || fail "$run/report.json holds no spec check"
[ "$(head -1 "$run/spec/values.csv" | tr -d "\r")" = "row,where,value,unit,netlist" ] || fail "$run/spec/values.csv has an unknown header"
rm -rf "$work"
mkdir -p "$work"

# Name the run
log "reading the run in $run"
stamp() { date -u -d "@$1" '+%Y-%m-%d %H:%M UTC'; }
finished=$(stat -c %Y "$run/report.json")
if [ -e "$run/.signoff" ]; then started=$(stat -c %Y "$run/.signoff"); else started=$finished; fi
verdict=$(jq -r '.verdict' "$run/report.json")
version=$(jq -r '.version' "$run/report.json")

# Name the run by its commit, as its record in doc/results.md does, which refuses a changed tree
naming=$(python3 doc/results.py --run "$run" --name) || fail "the run has no commit to name it by (see above)"
IFS=$'\t' read -r commit _ _ <<< "$naming"
head_commit=$(git rev-parse --short HEAD)
run_name="the sign-off run of commit $commit"
log "the run was made on commit $commit"

# Read the corners, and the rows of the specification and of the configuration
awk -v corners="$work/corners.tsv" -v rows="$work/rows.tsv" '
    function value(text) {
        sub(/^[a-z_]+ *= */, "", text)
        sub(/ *#.*$/, "", text)
        gsub(/^"|"$/, "", text)
        return text
    }
    function flush() {
        if (kind == "corner")
            print field["name"], field["process"], field["vdd"], field["temp"], field["params"] > corners
        if (kind == "spec")
            print field["name"], field["figure"], field["min"], field["max"], field["unit"], field["stretch"], \
                field["about"], field["corners"], field["temps"], field["reason"] > rows
        split("", field)
    }
    BEGIN { OFS = "\t" }
    FNR == 1 { flush(); kind = "" }
    /^\[\[/ { flush(); kind = $0; gsub(/[\[\] ]/, "", kind); next }
    /^\[/ { flush(); kind = ""; next }
    kind != "" && /^[a-z_]+ *=/ {
        key = $1
        sub(/ *=.*$/, "", key)
        if (key == "corners") { text = value($0); gsub(/[\[\]" ]/, "", text); field[key] = text }
        else if (key == "at") {
            text = $0
            if (match(text, /temp *= *\[[^]]*\]/)) {
                text = substr(text, RSTART, RLENGTH)
                sub(/temp *= *\[/, "", text); sub(/\]/, "", text); gsub(/ /, "", text)
                field["temps"] = text
            }
        }
        else if (key == "params") { text = value($0); gsub(/[{} ]/, "", text); field[key] = text }
        else field[key] = value($0)
    }
    END { flush() }
' "$limits" "$config"
[ -s "$work/rows.tsv" ] && [ -s "$work/corners.tsv" ] || fail "$limits and $config gave no rows or no corners"

# Read the values, with the corner and the temperature apart
awk -v out="$work/values.tsv" '
    function split_csv(line, fields,    count, i, c, text, quoted) {
        count = 0; text = ""; quoted = 0
        for (i = 1; i <= length(line); i++) {
            c = substr(line, i, 1)
            if (quoted) {
                if (c == "\"" && substr(line, i + 1, 1) == "\"") { text = text c; i++ }
                else if (c == "\"") quoted = 0
                else text = text c
            }
            else if (c == "\"") quoted = 1
            else if (c == ",") { fields[++count] = text; text = "" }
            else text = text c
        }
        fields[++count] = text
        return count
    }
    NR == 1 { next }
    {
        sub(/\r$/, "")
        if (split_csv($0, part) != 5) { print "datasheet: unreadable line " NR " of values.csv: " $0 > "/dev/stderr"; bad = 1; exit }
        words = split(part[2], where, " ")
        temp = ""
        for (i = 2; i <= words; i++)
            if (where[i] ~ /^temp=/) { temp = where[i]; sub(/^temp=/, "", temp); temp += 0 }
            else { print "datasheet: unknown condition " where[i] " in values.csv" > "/dev/stderr"; bad = 1; exit }
        print part[1] "\t" where[1] "\t" temp "\t" part[3] "\t" part[5] > out
    }
    END { exit bad }
' "$run/spec/values.csv" || fail "$run/spec/values.csv could not be read"
touch "$work/values.tsv"

# Read each row's limit and status as the run printed them
awk -F ' [|] ' -v OFS='\t' 'NR > 2 && /^\| / { sub(/^\| /, "", $1); sub(/ \|$/, "", $8); print $1, $2, $8 }' \
    "$run/spec/table.md" > "$work/status.tsv"
[ "$(wc -l < "$work/status.tsv")" -eq "$(wc -l < "$work/rows.tsv")" ] \
    || fail "$run/spec/table.md has $(wc -l < "$work/status.tsv") rows and $limits and $config have $(wc -l < "$work/rows.tsv")"
jq -r '.checks.spec.items[] | [.name, .status, .text] | @tsv' "$run/report.json" > "$work/items.tsv"
jq -r '.checks.spec.notes[] | select(startswith("stretch row "))' "$run/report.json" \
    | sed -E 's/^stretch row ([a-z_0-9]+), ([^:]*): (.*)$/\1\t\2\t\3/' > "$work/stretch.tsv"

corner_list=$(cut -f1 "$work/corners.tsv" | tr '\n' ' ')

# Give a figure that a bench printed at a corner, or nothing
logged() {
    local file="$run/spec/$1/$2/command.log"
    [ -f "$file" ] || return 0
    awk -v name="$3" '$1 == name && $2 == "=" { value = $3 } END { if (value != "") print value }' "$file"
}

# Give a parameter of the model's table at a corner, or nothing
parameter() {
    local file="$run/spec/model/$1/params.txt"
    [ -f "$file" ] || return 0
    awk -v name="$2" '$1 == name { value = $2 } END { if (value != "") print value }' "$file"
}

# Give a row's value at a corner at its own temperature, or nothing
measured() {
    awk -F '\t' -v row="$1" -v corner="$2" '$1 == row && $2 == corner && $3 == "" { print $4 }' "$work/values.tsv"
}

number() { [ -n "$1" ] && printf "%.4g" "$1" || printf "%s" "${2:-not measured}"; }

# Find the form of the loop run at each corner
loop_forms=""
for corner in $corner_list; do
    case $(logged loop "$corner" two_run) in
        1) loop_forms+="$corner two_run " ;;
        0) loop_forms+="$corner whole " ;;
        *) loop_forms+="$corner none " ;;
    esac
done
loop_form=$(echo $loop_forms | awk '{ form = $2; for (i = 4; i <= NF; i += 2) if ($i != form) form = "mixed"; print form }')
log "loop runs: $loop_forms"

# Draw the plots from the run's folders
plot_notes=""
drawn() { plot_notes+="$1"$'\n'; }

lock_errors="$run/spec/loop/tt/phase_error.txt"
case $(logged loop tt two_run) in
    1) lock_waves="$run/spec/loop/tt/settle.txt"
       lock_label="Settling run at tt, N = 26, 6.5 GHz, with the oscillator and divider fitted and the other blocks on transistors" ;;
    0) lock_waves="$run/spec/loop/tt/loop.txt"
       lock_label="Whole PLL on transistors at tt, N = 26, 6.5 GHz" ;;
    *) lock_waves="" ;;
esac
if [ -n "$lock_waves" ] && [ -s "$lock_errors" ] && [ -s "$lock_waves" ]; then
    log "drawing $plots/lock_tt.png"
    gnuplot -e "errors='$lock_errors'; waves='$lock_waves'; label='$lock_label'; out='$plots/lock_tt.png'" $plots/lock.gp \
        || fail "gnuplot failed on $plots/lock.gp"
    drawn "lock|$lock_label."
else
    rm -f $plots/lock_tt.png
    drawn "lock|not drawn, because the run holds no loop bench at tt with its phase error and waveform tables."
fi

spectra="$run/spec/model/tt/spectra.txt"
if [ -s "$spectra" ]; then
    log "drawing $plots/phase_noise_tt.png"
    gnuplot -e "spectra='$spectra'; corner='tt'; out='$plots/phase_noise_tt.png'" $plots/phase_noise.gp \
        || fail "gnuplot failed on $plots/phase_noise.gp"
    drawn "phase_noise|From the model bench at tt."
else
    rm -f $plots/phase_noise_tt.png
    drawn "phase_noise|not drawn, because the run holds no spectra from the model bench at tt."
fi

tables=""
[ -d "$run/spec/vco" ] && tables=$(find "$run/spec/vco" -name tuning.txt | sort | tr '\n' ' ')
if [ -f $plots/tuning.gp ] && [ -n "$tables" ]; then
    log "drawing $plots/tuning.png from $(echo $tables | wc -w) tables"
    gnuplot -c $plots/tuning.gp $tables || fail "gnuplot failed on $plots/tuning.gp"
    drawn "tuning|From the oscillator bench's tuning tables in $(echo $tables | wc -w) runs."
elif [ -f $plots/tuning.gp ]; then
    rm -f $plots/tuning.png
    drawn "tuning|not drawn, because the run holds no tuning tables from the oscillator bench."
else
    rm -f $plots/tuning.png
    drawn "tuning|not drawn, because the project has no tuning plot script yet, and the run holds no oscillator bench."
fi
gds=build/flow/results/asap7/pll_ctrl/base/6_final.gds
layer_colours=${PDK_ROOT:-/opt/pdk}/asap7/klayout/asap7.lyp
if [ -s "$gds" ]; then
    [ -s "$layer_colours" ] || fail "$layer_colours is missing, so the layout can't be drawn"
    log "drawing $plots/layout.png from $gds"
    "${PYTHON_EXE:-python3}" $plots/layout.py "$gds" "$layer_colours" $plots/layout.png || fail "$plots/layout.py failed on $gds"
    drawn "layout|From the flow's routed GDS of the control logic in this run's tree."
else
    rm -f $plots/layout.png
    drawn "layout|not drawn, because the tree holds no routed GDS from the flow."
fi
plot_note() { printf "%s" "$plot_notes" | awk -F '|' -v name="$1" '$1 == name { print $2 }'; }

# Write the table of rows, one line for each row and temperature
spec_table() {
    awk -F '\t' -v corner_list="$corner_list" -v loop_form="$loop_form" '
        FILENAME == ARGV[1] { value[$1 "|" $2 "|" $3] = $4; netlist[$1] = $5; next }
        FILENAME == ARGV[2] { limit[$1] = $2; status[$1] = $3; next }
        function shown(x) { return sprintf("%.4g", x) }
        function source(figure, name,    bench) {
            bench = figure; sub(/\..*$/, "", bench)
            if (bench == "model") return "model"
            if (figure == "logic.failures") return "logic bench, model"
            if (figure == "logic.reset_unknowns") return "logic, Icarus"
            if (bench == "flow") return "routed logic"
            if (bench == "loop" && loop_form == "two_run") {
                if (figure == "loop.locked") return "schematic, both runs"
                if (figure == "loop.phase_offset_ps") return "schematic, settling run"
                if (figure == "loop.power_mw") return "schematic, ten cycles"
                if (figure == "loop.model_error_pct") return "model against settling run"
            }
            if (bench == "loop" && loop_form == "whole" && figure == "loop.model_error_pct") return "model against whole run"
            if (bench == "loop" && loop_form == "whole") return "schematic, whole run"
            if (netlist[name] == "layout") return "extracted layout"
            return "schematic"
        }
        {
            name = $1; figure = $2; unit = $5; about = $7; temps = $9
            count = split(corner_list, every, " ")
            if ($8 == "") own = " " corner_list " "; else { own = " " $8 " "; gsub(/,/, " ", own) }
            if (temps == "") { temp_count = 1; temp[1] = "" } else temp_count = split(temps, temp, ",")
            for (t = 1; t <= temp_count; t++) {
                label = about
                if (temp[t] != "") { temp[t] += 0; label = label ", at " temp[t] " °C" }
                line = "| `" name "` | " label " | " source(figure, name)
                found = 0; typical = "—"; least = ""; greatest = ""
                for (i = 1; i <= count; i++) {
                    corner = every[i]
                    if (index(own, " " corner " ") == 0) { line = line " | —"; continue }
                    key = name "|" corner "|" temp[t]
                    if (!(key in value)) { line = line " | not measured"; if (corner == "tt") typical = ""; continue }
                    x = value[key] + 0
                    line = line " | " shown(x)
                    if (corner == "tt") typical = shown(x)
                    if (!found || x < least) least = x
                    if (!found || x > greatest) greatest = x
                    found = 1
                }
                if (found) line = line " | " shown(least) " | " typical " | " shown(greatest)
                else line = line " | | " (typical == "—" ? "—" : "") " | "
                print line " | " unit " | " limit[about] " | " status[about] " |"
            }
        }
    ' "$work/values.tsv" "$work/status.tsv" "$work/rows.tsv"
}

# Give the reasons of rows that are set at fewer corners
corner_reasons() {
    awk -F '\t' '$10 != "" { names[$10] = names[$10] (names[$10] == "" ? "" : ", ") "`" $1 "`" }
        END { for (reason in names) print "- " names[reason] ", because " reason "." }' "$work/rows.tsv" | sort
}

# Give the rows that the run did not measure, with the reason it printed
unmeasured() {
    awk -F '\t' '
        FILENAME == ARGV[1] { status[$1] = $3; next }
        FILENAME == ARGV[2] { reason[$1] = $3; next }
        FILENAME == ARGV[3] { reason[$1] = $3; next }
        status[$7] ~ /^not measured/ {
            text = ($1 in reason) ? reason[$1] : "no reason printed"
            gsub(/\[\[bench\]\]/, "bench", text)
            names[text] = names[text] (names[text] == "" ? "" : ", ") "`" $1 "`"
        }
        END { for (text in names) print "- " names[text] " (" text ")" }
    ' "$work/status.tsv" "$work/items.tsv" "$work/stretch.tsv" "$work/rows.tsv" | sort
}

# Give one line of the datasheet figures, with a value at each corner
figure_line() {
    local text=$1 unit=$2 source=$3 missing=$4
    shift 4
    local line="| $text"
    for value in "$@"; do line+=" | $(number "$value" "$missing")"; done
    echo "$line | $unit | $source |"
}

# Give a figure at every corner, with commas between, from a row, a bench's log or the model's table
at_corners() {
    local kind=$1 bench=$2 name=$3
    for corner in $corner_list; do
        case $kind in
            row) measured "$name" "$corner" ;;
            log) logged "$bench" "$corner" "$name" ;;
            parameter) parameter "$corner" "$name" ;;
        esac
        echo ","
    done | tr -d '\n' | sed 's/,$//'
}

# Give one line of the datasheet figures from a row, a bench's log or the model's table
figure_from() {
    local text=$1 unit=$2 source=$3 missing=$4 kind=$5 bench=$6 name=$7 values
    IFS=, read -ra values <<< "$(at_corners "$kind" "$bench" "$name"),"
    figure_line "$text" "$unit" "$source" "$missing" "${values[@]:0:$(echo $corner_list | wc -w)}"
}

case $loop_form in
    two_run) power_source="schematic, ten cycles of the whole PLL on transistors (\`loop\` bench)"
             offset_source="schematic, settling run with the oscillator and divider fitted and \`div\` through the bench's inverters, so the divider's own output edge is not included (\`loop\` bench)" ;;
    whole) power_source="schematic, whole PLL on transistors for 400 ns (\`loop\` bench)"
           offset_source="schematic, whole PLL on transistors for 400 ns (\`loop\` bench)" ;;
    *) power_source="schematic (\`loop\` bench), run forms differ between corners"
       offset_source="schematic (\`loop\` bench), run forms differ between corners" ;;
esac

# Give the supply pushing as a share of f per volt, and the slow drift that 2.8 % of the fine range covers
pushing_share() { local value; value=$(parameter "$1" supply_pushing); [ -n "$value" ] && awk -v k="$value" 'BEGIN { printf "%.3g", k / 6.5 }' || true; }
drift_range() { local value; value=$(parameter "$1" supply_pushing); [ -n "$value" ] && awk -v k="$value" 'BEGIN { printf "%.3g", 0.028 / (k / 6.5) * 1000 }' || true; }

# Give the relock after a voltage-scaling request from the model's review case, or nothing
request_relock() {
    local file="$run/spec/model/$1/command.log"
    [ -f "$file" ] || return 0
    sed -n 's/^case_supply_step_after_request = 1 *(relock \([0-9.]*\) us after the request.*$/\1/p' "$file" | tail -1
}

# Give the jitter estimate by source at tt
jitter_sources() {
    local file="$run/spec/model/tt/command.log"
    [ -f "$file" ] || return 0
    awk '$1 ~ /^jitter_[a-z]+_ps$/ && $2 == "=" {
        name = $1; sub(/^jitter_/, "", name); sub(/_ps$/, "", name)
        text = name
        if (name == "ring") text = "Ring oscillator devices"
        if (name == "bias") text = "Bias, through the oscillator header"
        if (name == "pump") text = "Charge pump"
        if (name == "divider") text = "Divider and PFD edges"
        if (name == "reference") text = "Reference, an assumed floor"
        if (name == "resistor") text = "Filter resistor"
        share = $0; sub(/^.*estimate, /, "", share); sub(/ of the variance.*$/, "", share)
        printf "| %s | %.3g | %s |\n", text, $3, share
    }' "$file"
}

# Give a sentence with a bracket of the jitter estimate at tt, or the given text when the run has none
jitter_bracket() {
    local value
    value=$(logged model tt "$1")
    if [ -n "$value" ]; then printf "$2" "$(printf "%.2f ps" "$value")"; else printf "%s" "${3:-}"; fi
}

reference_floor=$(awk '$1 == "reference_floor" { print $2 }' "$run/spec/model/tt/noise.txt" 2> /dev/null || true)

# Write the datasheet
log "writing $out"
{
    echo "# portile datasheet"
    echo
    echo "This datasheet is generated by \`doc/datasheet.sh\` (\`make datasheet\`) from the records of the last \`signoff run\` in \`$run\`, and you should change the generator rather than this file. The run's files are dated from $(stamp "$started") to $(stamp "$finished") (the times of its folder's marker and of its report), and signoff $version gave it the verdict SIGNOFF $verdict."
    echo "The run was made on commit $commit, and its every figure, limit and verdict is recorded in \`doc/results.md\`. The datasheet was generated on $(date -u '+%Y-%m-%d %H:%M UTC') in a tree at commit $head_commit."
    echo
    echo "## Description"
    echo
    echo "portile is a per-tile clock PLL for a many-core accelerator. It multiplies a shared 250 MHz reference by N = 13 to 26 and gives the tile 3.25 to 6.5 GHz in steps of 250 MHz. It is an integer-N charge-pump loop with a three-stage ring oscillator, a seven-bit band bank and a pulse-swallow divider (N = 4P + S) behind a synchronous divide-by-4/5 SCL prescaler. Control logic clocked from the reference searches the band, declares lock and hands the tile clock between the PLL and the reference through a glitch-free switch."
    echo
    echo "Every figure is pre-layout. A figure marked schematic comes from ngspice runs of the hand-written transistor netlists with their stated wire loads. A figure marked model comes from the event-driven loop model around the Verilated control logic, whose parameters are fitted from transistor runs of every block at the same corner in the same bench. The logic's figures come from its own benches and from its routed netlist. $(awk -F '\t' '$5 == "layout" { drawn[$1] = 1 } END { count = 0; for (row in drawn) count++; if (count) printf "The figures of %d rows come from an extracted layout, as the rows table of \`doc/results.md\` gives them.", count; else printf "No figure of this run comes from an extracted layout." }' "$work/values.tsv")"
    echo
    echo "## Operating conditions"
    echo
    echo "| Corner | Process | Supply (V) | Temperature (°C) | Passives and wires |"
    echo "|---|---|---|---|---|"
    awk -F '\t' '{ params = $5; gsub(/,/, ", ", params); gsub(/=/, " = ", params); print "| " $1 " | " $2 " | " $3 " | " $4 " | " params " |" }' "$work/corners.tsv"
    echo
    echo "Rows that run at both ends of temperature run at −40 °C and 125 °C at each corner's process and supply. \`vt_sigma\` is the threshold offset of one fin, drawn for each device in the benches that simulate mismatch."
    echo
    echo "The tile clock \`clk_tile\` drives 20 fF, the load of every switch and power figure. A larger tile clock tree must be driven through a buffer."
    echo
    echo "## Datasheet figures"
    echo
    echo "These are the figures that you will normally need, from $run_name. The relock times include the band search, and the static phase offset is \`div\` after \`ref\` with no trim."
    echo
    echo "| Figure | $(echo $corner_list | sed 's/ / | /g') | Unit | Source |"
    echo "|---|$(for corner in $corner_list; do printf -- '---|'; done)---|---|"
    figure_from "Integrated jitter from 10 kHz to 125 MHz at 6.5 GHz, an estimate from device noise and sensitivities" ps \
        "model, with noise and sensitivities from the schematic (\`model\` bench)" "not estimated" row "" jitter
    figure_from "Integrated jitter as above with ten times the default flicker of every device, an estimate that gates nothing" ps \
        "model, the same noise table with its flicker scaled (\`model\` bench)" "not estimated" log model jitter_flicker_x10_ps
    figure_from "Jitter of a white supply noise of 100 nV/√Hz from 10 kHz to 1 GHz, 10 kHz to 125 MHz, an estimate that gates nothing" ps \
        "model, with the ring's supply pushing from the schematic (\`model\` bench)" "not estimated" log model jitter_supply_share_ps
    figure_from "Integrated jitter with that supply noise, an estimate that gates nothing" ps \
        "model, the estimate and the supply's share in rss (\`model\` bench)" "not estimated" log model jitter_with_supply_ps
    figure_from "Power of the whole PLL at 6.5 GHz, divider, switch and tile load included" mW "$power_source" "not measured" log loop power_mw
    figure_from "Relock from N = 26 to N = 13" µs "model with the Verilated logic (\`model\` bench)" "not measured" row "" relock
    figure_from "Relock from N = 13 back to N = 26" µs "model with the Verilated logic (\`model\` bench)" "not measured" log model relock_back_us
    requests=()
    for corner in $corner_list; do requests+=("$(request_relock "$corner")"); done
    figure_line "Relock after a voltage-scaling request with a 35 mV supply step, N = 26" µs "model with the Verilated logic (\`model\` bench)" "not measured" "${requests[@]}"
    figure_from "Untrimmed static phase offset at lock" ps "$offset_source" "not measured" row "" phase_offset
    figure_from "Zero-charge phase of the PFD and pump, no mismatch" ps "schematic, pump deck of the model bench's fit" "not measured" parameter "" zero_charge_phase
    figure_from "Untrimmed static phase offset, worst mismatch seed" ps "schematic, pump bench" "not measured" log pump static_offset_worst_ps
    echo
    echo "The power row of the specification is set at tt, and the ss and ff figures are printed by the same bench for information. The jitter is estimated at tt alone. The kit's model cards set no flicker parameters, so the flicker in every jitter figure comes from the default parameters of the BSIM-CMG model, the same for every flavour and type, and the two figures below the estimate bracket it (see Jitter by source). The static phase offset with mismatch comes from the pump bench, and a cell that reads not measured means that this run did not hold that bench."
    echo
    echo "### Jitter by source"
    echo
    sources=$(jitter_sources)
    if [ -n "$sources" ]; then
        echo "The jitter is an estimate, not a measurement of random jitter in a transient. Device noise comes from \`.noise\` at the bias points of the cycle, and the oscillator's sensitivity from charge kicks into its nodes in one transient. The reference's noise is an assumed floor of ${reference_floor:-an unrecorded value} dBc/Hz and is not simulated. The estimate is for tt at 6.5 GHz, from the model bench of $run_name."
        echo
        echo "| Source | Jitter (ps rms) | Share of the variance |"
        echo "|---|---|---|"
        echo "$sources"
        echo
        echo "The kit's model cards leave their noise sections empty, so the flicker of every device comes from the default NOIA, NOIB and NOIC of the BSIM-CMG model. These defaults are the same for every flavour and type and are fitted to no process, so the estimate is bracketed by two figures that gate nothing."
        echo
        echo "With the flicker part of every device's noise ten times larger in power, each source's flicker corner grows tenfold, while the white parts, the divider's edges, the reference and the filter resistor stay as they are. $(jitter_bracket jitter_flicker_x10_ps "The estimate is then %s." "This run holds no such figure.")"
        echo
        echo "A white noise of 100 nV/√Hz from 10 kHz to 1 GHz on the PLL's supply moves the ring's frequency through the supply pushing k, which the fit measures at DC at the band for 6.5 GHz and which is taken as flat over frequency. Its phase noise (k·v_n/f)² is high-passed by the loop as the ring's own noise is, through 1/(1 + G), and it is integrated over the row's band of 10 kHz to 125 MHz, so that it adds in rss to the estimate. $(jitter_bracket jitter_supply_share_ps "It gives %s alone" "This run holds no such figure.")$(jitter_bracket jitter_with_supply_ps " and %s with the estimate.")"
    else
        echo "The run holds no jitter estimate by source, because it has no model bench at tt."
    fi
    echo
    echo "## Supply and temperature"
    echo
    shares=() ranges=()
    for corner in $corner_list; do shares+=("$(pushing_share "$corner")"); ranges+=("$(drift_range "$corner")"); done
    span=$(printf "%s\n" "${ranges[@]}" | awk 'NF { x = sprintf("%.0f", $1); if (low == "" || x + 0 < low + 0) low = x; if (x + 0 > high + 0) high = x }
        END { if (low == "") print "about ±13 mV, which this run does not measure"; else if (low == high) print "about ±" low " mV"; else print "about ±" low " to ±" high " mV" }')
    pushing=$(printf "%s\n" "${shares[@]}" | awk 'NF { if (low == "" || $1 + 0 < low + 0) low = $1; if ($1 + 0 > high + 0) high = $1 }
        END { if (low == "") print "by about 2.2 of f per volt, which this run does not measure"; else if (low == high) print "by " low " of f per volt in this run"; else print "by " low " to " high " of f per volt in this run" }')
    echo "The PLL has its own supply pin, and the ring's frequency follows that supply as well as \`vctrl\`, $pushing. The model bench's fit measures this pushing on the oscillator with its real loads, at the band and \`vctrl\` that give 6.5 GHz, with the supply moved 17.5 mV either side of the corner's value. A locked loop follows only slow supply drift, because the fine-range budget (portile architecture, Budgets) gives slow supply drift 2.8 % of the ±10 % fine range. With the measured pushing that is $span. Every larger move of the supply must come as a voltage-scaling request (VSCALE in CTRL), which moves the tile to the reference, holds the loop at \`vmid\` while the supply settles, and relocks. Supply noise reaches the ring through the same pushing, and Jitter by source gives the jitter under a white supply noise of 100 nV/√Hz from 10 kHz to 1 GHz."
    echo
    echo "| Figure | $(echo $corner_list | sed 's/ / | /g') | Unit | Source |"
    echo "|---|$(for corner in $corner_list; do printf -- '---|'; done)---|---|"
    figure_from "Supply pushing at 6.5 GHz" "GHz/V" "schematic, oscillator deck of the model bench's fit" "not measured" parameter "" supply_pushing
    figure_line "Supply pushing as a share of f" "1/V" "from the pushing above" "not measured" "${shares[@]}"
    figure_line "Slow supply drift that 2.8 % of the fine range follows" "±mV" "from the pushing above" "not measured" "${ranges[@]}"
    figure_from "Drift at a fixed band and \`vctrl\`" "MHz/K" "schematic, oscillator deck of the model bench's fit, over 100 K" "not measured" parameter "" temperature_drift
    echo
    echo "## Loss of the reference"
    echo
    echo "When the reference stops while the PLL runs, the reference monitor holds the loop at \`vmid\`, parks the tile clock low through the switch until the reference returns, and then relocks at the stored N before it hands the tile clock back. While the PLL is powered down (EN at 0 in CTRL), the tile runs on the reference through the switch, so a loss of the reference then stops the tile clock, and the loss is not recorded in REF_LOST."
    echo
    echo "The reference must have a duty cycle of 40 to 60 %. The monitor counts the reference's falling edges and samples the count on the rising edge of \`div\`, which in lock comes with the reference's rising edge, so the duty sets how far the sample lies from a step of the count (at least 1.6 ns in lock over that range)."
    echo
    echo "REF_LOST also records a loss of lock in which the ring runs fast. Once \`div\` has gained the reference's low time on the reference before the lock detector clears lock, the monitor sees a \`div\` cycle without a reference edge, which happens when the ring runs about 2 % or more fast (1 % clears lock first and leaves REF_LOST clear). When you read REF_LOST set while the reference is known to be present, treat it as a loss of lock. In both cases the PLL relocks at the stored N before it hands the tile clock back."
    echo
    echo "## Specification rows"
    echo
    echo "Every row of the specification is listed at every corner, from $run_name. Min and Max are the least and greatest over the corners, and Typ is the value at tt. A dash marks a corner at which the row is not set, and a row that the run did not measure reads not measured. Status is the run's own verdict on the row, in which met on the schematic also covers the model's rows that are fitted from schematic runs."
    echo
    echo "| Row | Parameter | Source | $(echo $corner_list | sed 's/ / | /g') | Min | Typ | Max | Unit | Limit | Status |"
    echo "|---|---|---|$(for corner in $corner_list; do printf -- '---|'; done)---|---|---|---|---|---|"
    spec_table
    echo
    echo "These rows are set at fewer corners:"
    echo
    corner_reasons
    missing=$(unmeasured)
    if [ -n "$missing" ]; then
        echo
        echo "The run did not measure these rows, and gave these reasons:"
        echo
        echo "$missing"
    fi
    echo
    case $loop_form in
        two_run) echo "The closed loop ran in the two-run form at every corner. The settling run has the bias, PFD, pump, filter and lock window as transistors and the oscillator and divider as a phase integrator fitted at the corner, and it gives the lock and the static phase offset. It starts from its operating point at the \`vctrl\` that gives 6.5 GHz, runs one reference cycle in phase, and then takes the 200 ps phase step as a change of the reference's delay. Ten reference cycles of the whole PLL on transistors, started from \`div\` 20 ps late with the pump's own nodes at their operating point, give the count, the sign of the correction and the power. The correction is read across the first pulse. The lock rows need the settling run locked and the transistor run correct. The model is compared with the settling run from the step on, started from the same first error." ;;
        whole) echo "The closed loop ran as the whole PLL on transistors for 400 ns at every corner, and the model is compared with that run." ;;
        *) echo "The closed loop did not run in one form at every corner ($loop_forms), so each corner's figures come from the form named there." ;;
    esac
    echo
    echo "The run also applied the planted faults, each to a copy of the project:"
    echo
    echo "| Fault | Result |"
    echo "|---|---|"
    jq -r '.checks.faults.items[] | "| `\(.name)` | \(.status), \(.text) |"' "$run/report.json"
    echo
    echo "## Plots"
    echo
    echo "\`make datasheet\` redraws the plots from the run's folders."
    echo
    echo "| Plot | File | Drawn |"
    echo "|---|---|---|"
    echo "| Lock transient at tt, phase error and \`vctrl\` | \`doc/plots/lock_tt.png\` | $(plot_note lock) |"
    echo "| Output phase noise at 6.5 GHz by source, an estimate | \`doc/plots/phase_noise_tt.png\` | $(plot_note phase_noise) |"
    echo "| Tuning curves at both ends of the control window, of the bands that reach 3.25 to 6.5 GHz | \`doc/plots/tuning.png\` | $(plot_note tuning) |"
    echo "| Routed control logic (\`pll_ctrl\`) on the kit's standard cells | \`doc/plots/layout.png\` | $(plot_note layout) |"
} > "$out.new"
mv "$out.new" "$out"
log "wrote $out from $run_name"
