# Mismatch dies shared by the benches

# The caller defines log() and sets header to the corner's header.

# Tell whether an ngspice log holds an error
dies_failed() {
    grep -q -E "^Error|simulation\(s\) aborted|Timestep too small|interrupted due to error|could not be simulated|iteration limit" "$1"
}

# Print a list of seeds, given as ranges such as 0-32 or single seeds separated by spaces or commas,
# one a line
dies_seeds() {
    tr ',' ' ' <<< "$1" | awk '{ for (i = 1; i <= NF; i++) { n = split($i, r, "-"); if (n == 2) for (s = r[1]; s <= r[2]; s++) print s; else print $i } }'
}

# Write die_SEED.sp for each seed, with a copy of each named subcircuit of the mismatch netlist
# (from measure/bin/mismatch) renamed NAME_seedSEED, whose draws are replaced by the seed's offsets
# as numbers. ngspice draws agauss() instance by instance in deck order, so the same seed gives
# other offsets in a deck with other instances or another order, and a die must carry numbers to
# share a deck. The offsets are read from the expanded listing of a deck that holds one instance of
# each subcircuit, in the order given, under the seed alone.
dies_write() {
    local netlist=$1 cells=$2 seed cell
    shift 2
    for seed in "$@"; do
        {
            echo "portile $cells, offsets of seed $seed"
            echo ".option seed=$seed"
            echo ".include $header"
            echo ".include $netlist"
            echo ".param mismatch=1"
            for cell in $cells; do
                awk -v cell="$cell" '
                    { line = $0; sub(/[ \t]*\$.*$/, "", line) }
                    tolower($1) == ".subckt" && tolower($2) == cell { inside = 1; ports = ""; for (i = 3; i <= NF; i++) if ($i !~ /=/) ports = ports " " cell "_" $i; next }
                    inside && /^\+/ { n = split(substr(line, 2), word, " "); for (i = 1; i <= n; i++) if (word[i] !~ /=/) ports = ports " " cell "_" word[i]; next }
                    inside { print "x" cell ports " " cell; exit }' "$netlist"
            done
            echo ".control"
            echo "listing e"
            echo "quit"
            echo ".endc"
            echo ".end"
        } > "offsets_$seed.sp"
        ngspice -b "offsets_$seed.sp" > "offsets_$seed.log" 2>&1 || true
        if dies_failed "offsets_$seed.log"; then
            log "no offsets for seed $seed, see $PWD/offsets_$seed.log"
            exit 1
        fi
        awk '{
                for (i = 1; i < NF; i++) {
                    if ($i ~ /^n\.x[a-z0-9_]*\./) { split($i, part, "."); device = substr(part[2], 2) " " part[3] }
                    if ($i == "delvtrand=" && device != "") print device, $(i + 1)
                }
                device = ""
            }' "offsets_$seed.log" > "offsets_$seed.txt"

        # Copy each subcircuit with its devices' offsets in place of their draws
        awk -v seed="$seed" -v cells="$cells" '
            BEGIN { count = split(cells, list, " "); for (k = 1; k <= count; k++) wanted[list[k]] = 1 }
            FILENAME == ARGV[1] { offset[$1, $2] = $3; drawn++; next }
            tolower($1) == ".subckt" && (tolower($2) in wanted) { cell = tolower($2); $2 = cell "_seed" seed; print; next }
            cell == "" { next }
            tolower($1) == ".ends" { print ".ends " cell "_seed" seed; cell = ""; next }
            /^[^*+]/ { device = tolower($1) }
            /delvtrand=\{/ {
                if (!((cell, device) in offset)) { printf "dies: no offset for %s in %s\n", device, cell > "/dev/stderr"; exit 1 }
                sub(/delvtrand=\{[^}]*\}/, "delvtrand=" offset[cell, device]); written++
            }
            { print }
            END { if (written != drawn || written == 0) { printf "dies: %d of %d offsets written\n", written, drawn > "/dev/stderr"; exit 1 } }' \
            "offsets_$seed.txt" "$netlist" > "die_$seed.sp" || { log "no offsets for seed $seed, see $PWD/offsets_$seed.log"; exit 1; }
    done
}

# Run a group of dies through a function that writes, runs and reads one deck of them (called
# with a deck name and the seeds, and returning non-zero on failure). A group that fails is split
# into halves, down to single dies, so that no die is dropped. A die that fails alone stops the
# bench.
dies_split() {
    local runner=$1 name=$2 half
    shift 2
    if "$runner" "$name" "$@"; then
        log "seeds $* ran in $name"
        return
    fi
    if (( $# == 1 )); then
        log "seed $1 did not run alone, see $PWD/$name.log"
        exit 1
    fi
    log "seeds $* did not run together in $name, split in two"
    half=$(( $# / 2 ))
    dies_split "$runner" "${name}a" "${@:1:half}"
    dies_split "$runner" "${name}b" "${@:half + 1}"
}

# Run the given items through dies_split in groups of SIZE, the decks named PREFIX_INDEX
dies_groups() {
    local runner=$1 prefix=$2 size=$3 index=0 count
    shift 3
    while (( $# > 0 )); do
        count=$(( $# < size ? $# : size ))
        dies_split "$runner" "${prefix}_$index" "${@:1:count}"
        shift "$count"
        index=$((index + 1))
    done
}
