#!/usr/bin/env bash
# Runs of signoff sim outside CI, and their tables

config=signoff/portile.toml

# Keep the fit to three decks at once in every run, so that the pool's weights hold
export fit_cores=${fit_cores:-3}
limits=signoff/portile.limits.toml

sweep_log() { echo "$sweep_name: $*" >&2; }

# Give the estimated CPU minutes of one run of a bench, rounded up from the longest that each printed
# in the crossing runs of commit eaac5cd, and the bias's from the architecture's budget of a block.
# The loop's two-run form took about 15 minutes at tt and ff beside one other run, and the loop's
# whole run at ss rose by 1.4 times on the loaded machine of CI, so 30 minutes are allowed a corner.
sweep_cpu_estimate() {
    case $1:$2 in
        model:*) echo 20 ;;
        loop:*) echo 30 ;;
        divider:*) echo 15 ;;
        vco:*) echo 8 ;;
        pump:*|switch:*) echo 6 ;;
        bias:*) echo 5 ;;
        *) echo 10 ;;
    esac
}

# Give the cores that one run of a bench keeps busy. The model's fit runs fit_cores decks at once,
# and the loop runs three.
sweep_weight() {
    case $1 in
        model) echo "$fit_cores" ;;
        loop) echo 3 ;;
        *) echo 1 ;;
    esac
}

# List the benches of the configuration that run at a corner, one a line
sweep_corner_benches() {
    [ -s "$config" ] || { sweep_log "$config is missing"; return 1; }
    awk '
        function flush() { if (inside && name != "" && !flat) print name; inside = 0; name = ""; flat = 0 }
        /^\[\[bench\]\]/ { flush(); inside = 1; next }
        /^\[/ { flush(); next }
        inside && /^[ \t]*name[ \t]*=/ { name = $0; sub(/^[^=]*=[ \t]*"/, "", name); sub(/".*/, "", name) }
        inside && /^[ \t]*no_corners[ \t]*=/ { flat = 1 }
        END { flush() }' "$config"
}

# Give the benches to sweep: the named ones, each of which must be in the configuration, and every
# other bench there that runs at a corner, so that a bench added later is never left out. A chosen
# list in place of all of them must name benches of the configuration too.
sweep_benches() {
    local named=$1 chosen=${2:-} found bench missing=""
    found=$(sweep_corner_benches) || return 1
    [ -n "$chosen" ] && named=${chosen//,/ }
    for bench in $named; do
        grep -qx "$bench" <<< "$found" || missing+=" $bench"
    done
    if [ -n "$missing" ]; then
        sweep_log "no [[bench]] with corners named$missing in $config"
        return 1
    fi
    if [ -n "$chosen" ]; then
        echo $named
        return 0
    fi
    { for bench in $named; do echo "$bench"; done; grep -vxF -f <(tr ' ' '\n' <<< "$named" | grep .) <<< "$found" || true; } | xargs
}

# List the corners of the limits file and the rows of the limits file and the configuration, a line
# each, with - for an empty field
#   corner NAME VDD TEMP RES_SCALE CAP_SCALE WIRE_SCALE
#   row NAME BENCH FIGURE MIN MAX UNIT STRETCH CORNERS TEMPERATURES
sweep_limits() {
    [ -s "$limits" ] || { sweep_log "$limits is missing"; return 1; }
    [ -s "$config" ] || { sweep_log "$config is missing"; return 1; }
    awk '
        function flush() {
            if (kind == "corner") print "corner", name, vdd, temp, res, cap, wire
            if (kind == "spec") {
                split(figure, part, ".")
                print "row", name, part[1], part[2], low, high, unit, stretch, corners, temps
            }
            kind = ""
        }
        function text(value) { gsub(/^[ \t]*"|"[ \t]*$/, "", value); return value == "" ? "-" : value }
        function param(list, key,    found) {
            if (match(list, key "[ \t]*=[ \t]*[-0-9.eE+]+")) {
                found = substr(list, RSTART, RLENGTH); sub(/.*=[ \t]*/, "", found); return found
            }
            return "-"
        }
        FNR == 1 { flush() }
        /^\[\[corner\]\]/ { flush(); kind = "corner"; name = vdd = temp = res = cap = wire = "-"; next }
        /^\[\[spec\]\]/ {
            flush(); kind = "spec"
            name = figure = unit = corners = temps = low = high = "-"; stretch = 0; next
        }
        /^\[/ { flush(); next }
        kind == "" || !/=/ { next }
        {
            key = $0; sub(/[ \t]*=.*/, "", key); gsub(/[ \t]/, "", key)
            value = $0; sub(/^[^=]*=[ \t]*/, "", value)
            if (value !~ /^"/) sub(/[ \t]*#.*/, "", value)
        }
        key == "name" { name = text(value) }
        key == "figure" { figure = text(value) }
        key == "unit" { unit = text(value) }
        key == "min" { low = value + 0 }
        key == "max" { high = value + 0 }
        key == "stretch" { stretch = value == "true" }
        key == "vdd" { vdd = value + 0 }
        key == "temp" { temp = value + 0 }
        key == "params" { res = param(value, "res_scale"); cap = param(value, "cap_scale"); wire = param(value, "wire_scale") }
        key == "corners" { corners = value; gsub(/[][" \t]/, "", corners) }
        key == "at" {
            if (match(value, /temp[ \t]*=[ \t]*\[[^]]*\]/)) {
                temps = substr(value, RSTART, RLENGTH); sub(/^[^[]*\[/, "", temps); sub(/\]$/, "", temps); gsub(/[ \t]/, "", temps)
            } else if (match(value, /temp[ \t]*=[ \t]*[-0-9.]+/)) {
                temps = substr(value, RSTART, RLENGTH); sub(/.*=[ \t]*/, "", temps)
            }
        }
        END { flush() }' "$limits" "$config"
}

# Run one bench at one point into its own folder, and write beside the run its state, CPU and figures.
# Arguments: FOLDER BENCH CORNER [NAME=VALUE ...]
sweep_run() {
    local folder=$1 bench=$2 corner=$3 setting
    shift 3
    local at=()
    for setting in "$@"; do at+=(--at "$setting"); done

    # Start from an empty folder, so that nothing of an earlier run is read as this one's
    rm -rf "$folder"
    mkdir -p "$folder"
    printf '%s\t%s\t%s\n' "$bench" "$corner" "$*" > "$folder/point.txt"
    git rev-parse --short HEAD > "$folder/commit.txt"
    git status --porcelain --untracked-files=no | grep -q . && echo "with uncommitted changes" >> "$folder/commit.txt"
    date -u '+%Y-%m-%d %H:%M UTC' > "$folder/date.txt"

    # Run it, counting the CPU of signoff and every process below it
    /usr/bin/time -f "cpu %U %S" -o "$folder/time.txt" \
        signoff sim "$config" "$bench" --corner "$corner" "${at[@]}" -j 1 --out "$folder/signoff" \
        > "$folder/sim.log" 2>&1 < /dev/null
    echo $? > "$folder/exit.txt"
    sweep_judge "$folder" "$bench"
}

# Write state.txt (ran, failed or voided, and the reason), cpu.txt and figures.txt of a run folder
sweep_judge() {
    local folder=$1 bench=$2 log summary state reason
    awk '$1 == "cpu" { printf "%.0f\n", $2 + $3 }' "$folder/time.txt" > "$folder/cpu.txt" 2> /dev/null || true
    log=$(find "$folder/signoff/spec/$bench" -name command.log 2> /dev/null | head -1)

    # Read every line "name = number" as signoff reads it, and the fit's vmid from the model's table
    : > "$folder/figures.txt"
    if [ -n "$log" ]; then
        awk '
            match($0, /^[ \t]*[A-Za-z_][A-Za-z0-9_]*[ \t]*=[ \t]*[^ \t]*/) {
                line = substr($0, RSTART, RLENGTH); name = line; sub(/[ \t]*=.*/, "", name); gsub(/[ \t]/, "", name)
                value = line; sub(/^[^=]*=[ \t]*/, "", value)
                if (value !~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/) value = "nan"
                print tolower(name), value
            }' "$log" > "$folder/figures.txt"
        if [ -s "$(dirname "$log")/params.txt" ]; then
            awk '$1 == "vmid" && $2 ~ /^[0-9.]+$/ { print "fit_vmid", $2 }' "$(dirname "$log")/params.txt" >> "$folder/figures.txt"
        fi
    fi

    # Take the run's line from signoff, "BENCH POINT: figures" or "BENCH POINT: why it failed"
    summary=$(awk -v bench="$bench" 'index($0, bench " ") == 1 && /: / { sub(/^[^:]*: /, ""); print; exit }' "$folder/sim.log")
    if [ -z "$summary" ]; then
        state=failed
        reason=$(grep -v '^[[:space:]]*$' "$folder/sim.log" | tail -1)
        [ -n "$reason" ] || reason="signoff sim printed nothing"
    elif [[ $summary =~ ^[A-Za-z_][A-Za-z0-9_]*= ]]; then
        state=ran
        reason=""
    else
        state=failed
        reason=$summary
    fi
    if [ "$state" = failed ] && grep -qE 'simulation\(s\) aborted|Timestep too small' "$folder/sim.log" ${log:+"$log"}; then
        state=voided
    fi
    [ -s "$folder/cpu.txt" ] || { state=failed; reason="no CPU time was recorded${reason:+; $reason}"; }
    printf '%s\t%s\n' "$state" "$(sweep_clean "$reason")" > "$folder/state.txt"
}

# Shorten a message for a table, with paths from the project's root and no bars
sweep_clean() {
    local root
    root=$(pwd)
    printf '%s' "$1" | tr '\n\t' '  ' | sed -e "s|$root/||g" -e 's/|/\\|/g' | cut -c 1-300
}

# Run the listed runs, a line "FOLDER BENCH CORNER [NAME=VALUE ...]" each, with at most CORES busy
sweep_pool() {
    local cores=$1 list=$2 line weight busy=0 finished total started=0 ended=0
    local -A weights=() names=()
    local -a run
    total=$(grep -c . <<< "$list")

    # Log a finished run with its state and CPU
    sweep_finished() {
        ended=$((ended + 1))
        busy=$((busy - weights[$finished]))
        sweep_log "done $ended of $total, ${names[$finished]}: $(cut -f 1 "${names[$finished]}/state.txt" 2> /dev/null || echo "no state"), $(cat "${names[$finished]}/cpu.txt" 2> /dev/null || echo '?') s of CPU"
        unset "weights[$finished]" "names[$finished]"
    }

    # Start the first waiting run that fits the free cores, so that small runs fill the cores that a
    # model or loop run leaves, and wait for a run to finish when none fits
    local -a waiting=() costs=()
    local index chosen
    while read -r line; do
        [ -n "$line" ] || continue
        read -r -a run <<< "$line"
        weight=$(sweep_weight "${run[1]}")
        (( weight > cores )) && weight=$cores
        waiting+=("$line")
        costs+=("$weight")
    done <<< "$list"

    while (( ${#waiting[@]} > 0 )); do
        chosen=-1
        for index in "${!waiting[@]}"; do
            if (( busy + costs[index] <= cores )); then chosen=$index; break; fi
        done
        if (( chosen < 0 )); then
            wait -n -p finished || true
            sweep_finished
            continue
        fi

        read -r -a run <<< "${waiting[chosen]}"
        started=$((started + 1))
        sweep_log "start $started of $total, ${run[*]}"
        sweep_run "${run[@]}" &
        weights[$!]=${costs[chosen]}
        names[$!]=${run[0]}
        busy=$((busy + costs[chosen]))
        unset "waiting[chosen]" "costs[chosen]"
        waiting=("${waiting[@]}")
        costs=("${costs[@]}")
    done

    # Wait for the last runs
    while (( ${#weights[@]} > 0 )); do
        wait -n -p finished || true
        sweep_finished
    done
}

# Run the listed runs on at most CORES, with their folders under OUT
sweep_start() {
    local cores=$1 runs=$2 out=$3
    command -v signoff > /dev/null || { sweep_log "signoff is not installed"; return 1; }
    command -v /usr/bin/time > /dev/null || { sweep_log "/usr/bin/time is not installed (apt-get install time)"; return 1; }
    sweep_log "$(sweep_estimate "$cores" "$runs"), folders under $out"
    sweep_pool "$cores" "$runs"
}

# Mark every listed run that left no state, as not run where it never began and as stopped where
# it began and did not finish, so the table shows it and never as a failure of the design
sweep_settle() {
    local folder rest
    while read -r folder rest; do
        [ -n "$folder" ] || continue
        [ -s "$folder/state.txt" ] && continue
        mkdir -p "$folder"
        if [ -s "$folder/point.txt" ]; then
            printf 'stopped\tthe run began and was stopped before it finished; run the target again\n' > "$folder/state.txt"
        else
            printf 'not run\tthe sweep never began this run\n' > "$folder/state.txt"
        fi
    done <<< "$1"
}

# Give the estimated CPU minutes of each listed run, appended to its line
sweep_costs() {
    local line
    local -a run
    while read -r line; do
        [ -n "$line" ] || continue
        read -r -a run <<< "$line"
        echo "$line $(sweep_weight "${run[1]}") $(sweep_cpu_estimate "${run[1]}" "${run[2]}")"
    done <<< "$1"
}

# Estimate the sweep's CPU and its wall time on CORES. The wall time replays the pool, which starts
# the first waiting run that fits, with each run spreading its CPU evenly over the cores that it
# holds, so it is a lower bound.
sweep_estimate() {
    local cores=$1
    sweep_costs "$2" | awk -v cores="$cores" '
        { weight[NR] = $(NF - 1) > cores ? cores : $(NF - 1); cpu[NR] = $NF; total += $NF; count++ }
        END {
            left = count
            while (left > 0) {
                chosen = 0
                for (i = 1; i <= count; i++) if (!(i in started) && busy + weight[i] <= cores) { chosen = i; break }
                if (!chosen) {
                    first = 0
                    for (i in end) if (!first || end[i] < end[first]) first = i
                    now = end[first]; busy -= held[first]; delete end[first]; delete held[first]
                    continue
                }
                started[chosen] = 1; left--
                end[chosen] = now + cpu[chosen] / weight[chosen]; held[chosen] = weight[chosen]; busy += weight[chosen]
                if (end[chosen] > last) last = end[chosen]
            }
            printf "%d run%s, about %.1f hours of CPU and at least %.1f hours of wall time on %d core%s", count, count == 1 ? "" : "s", total / 60, last / 60, cores, cores == 1 ? "" : "s"
        }'
}

# Print the planned runs with their estimated CPU, and the estimate of the whole sweep
sweep_plan() {
    local cores=$1 list=$2
    sweep_costs "$list" | awk '
        { at = ""; for (i = 4; i < NF - 1; i++) at = at " " $i
          printf "%-44s %-8s %-4s%-40s %4d min\n", $1, $2, $3, at, $NF }'
    sweep_estimate "$cores" "$list"
    echo
}

# Print a sentence of the runs' counts, read from the state column (COLUMN, from 1) of a table
sweep_tally() {
    awk -F ' [|] ' -v column="$2" '
        function were(n) { return n == 1 ? "was" : "were" }
        /^\| / && !/^\|---/ && NR > 1 {
            state = $column; sub(/:.*/, "", state)
            count[state]++; total++
        }
        END {
            if (!total) { print "The table holds no run."; exit }
            text = total == 1 ? sprintf("The sweep holds one run, and %d ran to its end", count["ran"]) : sprintf("%d of the %d runs of the sweep ran to their end", count["ran"], total)
            if (count["failed"]) text = text sprintf(", %d failed", count["failed"])
            if (count["voided"]) text = text sprintf(", %d %s voided", count["voided"], were(count["voided"]))
            if (count["stopped"]) text = text sprintf(", %d %s stopped while running", count["stopped"], were(count["stopped"]))
            for (state in count) if (state !~ /^(ran|failed|voided|stopped|not run)$/) text = text sprintf(", %d read %s", count[state], state)
            if (count["not run"]) text = text sprintf(", and %d %s not run", count["not run"], were(count["not run"]))
            print text "."
        }' <<< "$1"
}

# Join words with commas and a last "and"
sweep_join() {
    awk '{ for (i = 1; i <= NF; i++) printf "%s%s", $i, (i == NF) ? "\n" : (i == NF - 1) ? " and " : ", " }' <<< "$*"
}

# Print "commit X|DATES" of the given run folders, or "commits X and Y|DATES"
sweep_origin() {
    local folder commits dates
    commits=$(for folder in "$@"; do paste -s -d '+' "$folder/commit.txt" 2> /dev/null | tr ' ' '+'; done | sort -u)
    if [ -z "$commits" ]; then
        commits="an unknown commit"
    elif [ "$(wc -l <<< "$commits")" = 1 ]; then
        commits="commit $commits"
    else
        commits="commits $(sweep_join $commits)"
    fi
    dates=$(for folder in "$@"; do cat "$folder/date.txt" 2> /dev/null; done | sort | sed -n '1p;$p' | uniq | paste -s -d ',' | sed 's/,/ to /')
    echo "${commits//+/ }|${dates:-an unknown date}"
}

# Print "VALUE MARGIN SHARE" for a quantity in a figure file: the printed value nearest its limit,
# its distance to the limit in the row's unit (negative when missed), and that distance over the
# limit in percent. A figure that is absent or not a number prints nothing.
sweep_value() {
    local figures=$1 quantity=$2 low=$3 high=$4
    [ -s "$figures" ] || return 0
    awk -v quantity="$quantity" -v low="$low" -v high="$high" '
        function margin(v,    m) {
            m = ""
            if (low != "-") m = v - low
            if (high != "-" && (m == "" || high - v < m)) m = high - v
            return m
        }
        function bar(v) {
            if (low != "-" && (high == "-" || v - low <= high - v)) return low
            if (high != "-") return high
            return ""
        }
        $1 == quantity {
            if ($2 == "nan") { broken = 1; next }
            m = margin($2 + 0)
            if (!found || (m != "" && m < best)) { value = $2; best = m; found = 1 }
        }
        END {
            if (!found || broken) exit
            limit = bar(value + 0)
            share = (best == "" || limit == "" || limit + 0 == 0) ? "-" : sprintf("%.4g", 100 * best / (limit < 0 ? -limit : limit))
            printf "%s %s %s\n", value, best == "" ? "-" : sprintf("%.6g", best), share
        }' "$figures"
}

# Print a row's limits as text
sweep_limit_text() {
    local low=$1 high=$2 unit=$3 words=()
    [ "$unit" = - ] && unit=""
    [ "$low" != - ] && words+=("at least $low${unit:+ $unit}")
    [ "$high" != - ] && words+=("at most $high${unit:+ $unit}")
    (( ${#words[@]} )) || words=("no limit")
    local IFS=,
    echo "${words[*]}" | sed 's/,/, /'
}
