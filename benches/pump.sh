#!/usr/bin/env bash
# Charge pump at lock and the reference spur
set -euo pipefail

root=$(pwd)
dir=${SIGNOFF_DIR:?run from signoff, or set SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD}
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}
vdd=${SIGNOFF_VDD:?}
corner=${SIGNOFF_CORNER:-tt}
measure=$root/build/measure/bin

target_ghz=6.5
reference_hz=250e6
dies=32
pump_trims="00 01 10 11"
pump_levels="0.20 0.35 0.50"

source "$root/benches/fit.sh"
fit_tools

cd "$dir"
log() { echo "pump: $*" >&2; }

# Give the CPU seconds of this shell's finished child processes so far, from /proc, because a
# command substitution's own count of children starts at zero
cpu_children() {
    awk -v hz="$(getconf CLK_TCK)" '{ sub(/^.*\) /, ""); printf "%.0f", ($14 + $15) / hz }' "/proc/$$/stat"
}

# Oscillator

# Run the oscillator sweeps at the step in ring_step, which sweep sets as a local from the sweep's
# highest frequency, in place of the fit's estimate from code 0's period. Every other oscillator deck
# takes the fit's step.
ring_step=""
eval "fit_$(declare -f oscillator_step)"
oscillator_step() {
    if [ -n "$ring_step" ]; then echo "$ring_step"; else fit_oscillator_step "$1"; fi
}

# Give the step (ps) for 50 steps a cycle at a frequency in GHz
step_at() {
    awk -v f="$1" 'BEGIN { printf "%.2fp", int(1e5 / (50 * f)) / 100 }'
}

# Run a sweep at 50 steps a cycle of the highest frequency in GHz that it should reach. The fit's
# sweep fails on a level that runs faster than that, and the sweep then runs again at the step of
# that level's frequency and a tenth more.
sweep() {
    local name=$1 code=$2 bound=$3 levels=$4 steps highest ring_step
    ring_step=$(step_at "$bound")
    if ( oscillator_sweep "$name" "$code" "$(period_estimate "$period" "$code")" "$levels" ) 2> "$name.err"; then
        cat "$name.err" >&2
        return
    fi
    steps=$(sed -n 's/^fit: .* runs \([0-9.]*\) steps a cycle at .*/\1/p' "$name.err" | head -n 1)
    [ -n "$steps" ] || { cat "$name.err" >&2; exit 1; }
    highest=$(awk -v n="$steps" -v step="${ring_step%p}" 'BEGIN { printf "%.4f", 1.1 * 1e3 / (n * step) }')
    log "$name ran $steps steps a cycle at $ring_step, so it runs again for $highest GHz"
    ring_step=$(step_at "$highest")
    oscillator_sweep "$name" "$code" "$(period_estimate "$period" "$code")" "$levels"
}

# Run a code at 0.35 V and keep its frequency. Every sweep leads in with its first level written
# with a trailing zero, which gives that level's figure a name of its own, because at ss and -40 C
# the ring is still speeding up from its start until 2.2 ns, after the sweep's first level has begun.
declare -A frequency
trial() {
    local code=$1
    sweep "band_$code" "$code" "$(code_bound "$code")" 0.350,0.35
    frequency[$code]=$(figure "band_$code" frequency_at_0.35)
    log "code $code runs at ${frequency[$code]} GHz at 0.35 V"
}

# Tell whether a frequency in GHz reaches the target
reaches() {
    awk -v f="$1" -v t="$target_ghz" 'BEGIN { exit !(f >= t) }'
}

log "corner $corner at $vdd V and $(corner_temperature) C, target $target_ghz GHz"
header_start
period=$("$measure/freq_measure" --table kick.txt --column "v(clk_pll)" --from 0.3e-9 | awk '$1 == "f_ghz" { printf "%.4e", 1e-9 / $3 }')
[ -n "$period" ] || { echo "pump: no period in $dir/kick.txt" >&2; exit 1; }
log "header filter starts at $head_start V, code 0 runs near $period s"

# Bound a code's frequency at 0.35 V by that of the nearest faster code already run, or else from
# code 0's period and a fortieth of it a code with 10 % to spare. That estimate read 5 % slow at
# ff, where a 3 % margin made every trial run twice. A sweep that runs faster than its bound runs
# again.
code_bound() {
    local code=$1 other nearest=-1
    for other in "${!frequency[@]}"; do
        if (( other < code && other > nearest )); then nearest=$other; fi
    done
    if (( nearest >= 0 )); then
        echo "${frequency[$nearest]}"
    else
        awk -v p="$period" -v c="$code" 'BEGIN { printf "%.4f", 1.10e-9 / (p * (1 + c / 40)) }'
    fi
}

# Close in on the fastest code below the target and its faster neighbour. The first code is
# guessed from code 0's period with a step of a fortieth of it a code, near what the bank gives
# towards the target at the corners, and each next code from the periods of the last two codes
# run (of code 0 and the last, after the first).
code=$(awk -v p="$period" -v t="$target_ghz" 'BEGIN {
    c = int(40 * (1 / (t * 1e9 * p) - 1) + 0.5); print (c < 0) ? 0 : (c > 127) ? 127 : c }')
fast=-1
slow=128
trials=0
previous=""
while :; do
    trial "$code"
    trials=$((trials + 1))
    if reaches "${frequency[$code]}"; then fast=$code; else slow=$code; fi
    (( slow == fast + 1 || slow == 0 || fast == 127 )) && break
    (( trials < 8 )) || { echo "pump: no band found for $target_ghz GHz in 8 trials" >&2; exit 1; }
    next=$(awk -v c="$code" -v f="${frequency[$code]}" -v b="${previous:-0}" -v g="${frequency[${previous:-x}]:-0}"         -v p="$period" -v t="$target_ghz" -v low="$fast" -v high="$slow" 'BEGIN {
        if (g > 0 && b != c) step = (1 / f - 1 / g) * 1e-9 / (c - b)
        else if (c > 0) step = (1e-9 / f - p) / c
        else step = p * 5 / 127
        if (!(step > 0)) step = p * 5 / 127
        n = c + (1 / t - 1 / f) * 1e-9 / step; n = (n < 0) ? int(n - 0.5) : int(n + 0.5)
        if (n <= low) n = low + 1
        if (n >= high) n = high - 1
        print n }')
    previous=$code
    code=$next
done

# Keep the nearer of the two codes to the target, as the sequencer does
if (( slow == 0 )); then
    code=0
elif (( fast == 127 )); then
    code=127
else
    code=$(awk -v a="${frequency[$fast]}" -v b="${frequency[$slow]}" -v t="$target_ghz" -v fast="$fast" -v slow="$slow" \
        'BEGIN { print (t - b < a - t) ? slow : fast }')
fi

# Guess vctrl for the target from a gain of 0.65 of f per volt, the middle of its budget
vstart=$(awk -v f="${frequency[$code]}" -v t="$target_ghz" 'BEGIN { printf "%.4f", 0.35 + (t - f) / (0.65 * t) }')
log "band $code after $trials trials, $target_ghz GHz near $vstart V"

# Take the gain 25 mV either side, and move vctrl onto the target by it. A second sweep is centred
# on that vctrl when it lies more than 10 mV from the first's centre.
for sweep in 1 2; do
    levels=$(awk -v v="$vstart" 'BEGIN { printf "%.4f,%.4f,%.4f", v - 0.025, v, v + 0.025 }')
    bound=$(awk -v f="${frequency[$code]}" -v v="${levels##*,}" 'BEGIN { printf "%.4f", 1.03 * f * (1 + 0.65 * (v - 0.35)) }')
    sweep "gain_$sweep" "$code" "$bound" "${levels%%,*}0,$levels"
    IFS=, read -r low middle high <<< "$levels"
    at_low=$(figure "gain_$sweep" "frequency_at_$low")
    at_middle=$(figure "gain_$sweep" "frequency_at_$middle")
    at_high=$(figure "gain_$sweep" "frequency_at_$high")
    kvco=$(awk -v a="$at_low" -v c="$at_high" 'BEGIN { k = (c - a) / 0.05; if (!(k > 0)) exit 1; printf "%.4f", k }') ||
        { echo "pump: the oscillator gain is not positive ($at_low to $at_high GHz)" >&2; exit 1; }
    vlock=$(awk -v b="$at_middle" -v k="$kvco" -v v="$middle" -v t="$target_ghz" 'BEGIN { printf "%.4f", v + (t - b) / k }')
    log "band $code runs at $at_middle GHz at $middle V with $kvco GHz/V, and at $target_ghz GHz at $vlock V"
    awk -v a="$vlock" -v b="$middle" 'BEGIN { exit !((a - b) ^ 2 > 0.01 ^ 2) }' || break
    vstart=$vlock
done
log "oscillator took $(cpu_children) s of CPU"

# Pump

# Write a pump deck whose divider edges follow the given offsets (ps), from a netlist, with vctrl
# forced through 1 ohm, or released from the force at 0.5 ns when free is set
pump_run() {
    local name=$1 vctrl=$2 offsets=$3 cells=$4 free=$5 body=$6
    netlist=$cells pump_deck "$name" "$vctrl" "$offsets" pump "$body"
    if [ -n "$free" ]; then
        # Release with a smooth source, which sets no breakpoint and leaves the filter at vctrl
        sed -i 's/^rforce vctrl vctrl_force 1$/bforce vctrl vctrl_force i = v(vctrl, vctrl_force) * (1 - tanh((time - 0.5e-9) \/ 50e-12)) \/ 2/' "$name.sp"
        grep -q "^bforce " "$name.sp" || { echo "pump: no force to release in $name.sp" >&2; exit 1; }
    fi
    if [ -s pump_start.nodeset ]; then
        # Start from the nominal deck's nodes, from which the operating point takes a few
        # iterations in place of about 1600 of gmin stepping
        awk '/^\.nodeset / { next } /^\.control$/ && !done { while ((getline line < "pump_start.nodeset") > 0) print line; done = 1 } { print }' \
            "$name.sp" > "$name.part"
        mv "$name.part" "$name.sp"
    fi
    simulate "$name"
}

# Write every node of the nominal deck at its operating point to pump_start.nodeset as a .nodeset
# line. The divider and the reference hold their first level until 1 ns, so the offsets do not
# move this point.
pump_start() {
    pump_deck pump_start "$1" 0 pump ".control
op
print all
.endc"
    ngspice -b pump_start.sp > pump_start.log 2>&1 || true
    if grep -q -E "^Error|simulation\(s\) aborted|Timestep too small|interrupted due to error|could not be simulated" pump_start.log; then
        echo "pump: no operating point for the nominal deck, see $dir/pump_start.log" >&2
        exit 1
    fi
    awk '$2 == "=" && $1 ~ /^[a-z_][a-z0-9_.]*$/ { printf "%s v(%s)=%s", (count++ % 4) ? "" : (count == 1) ? ".nodeset" : "\n+", $1, $3 }
        END { if (count < 100) exit 1; printf "\n" }' pump_start.log > pump_start.nodeset ||
        { echo "pump: too few nodes in $dir/pump_start.log" >&2; exit 1; }
    log "nominal operating point: $(grep -o "v(" pump_start.nodeset | wc -l) nodes"
}

# Print the phase (ps, div after ref) at which the net charge per cycle is zero, from a pair of
# offsets 5 ps apart on a 5 ps grid, the lower one given. A pair that misses the crossing is run
# again at the pair of the grid that holds the crossing extrapolated from its charges, six times
# at most. The first cycle after the operating point already carries the settled charge within
# 0.003 fC, so a pair needs no cycle ahead of it.
zero_phase() {
    local name=$1 vctrl=$2 cells=$3 low=${4:-0} attempt result
    for attempt in 1 2 3 4 5 6; do
        pump_run "$name" "$vctrl" "$low $((low + 5))" "$cells" "" ".control
set wr_singlescale
set wr_vecnames
tran 2p 8.5n 0 5p
wrdata $name.txt i(vforce)
.endc"
        table_columns "$name.txt" "i(vforce)"
        result=$(cycle_charges "$name.txt" 0.5e-9 2 | pair_crossing "$low")
        case $result in
            none) echo "pump: no charges in $dir/$name.txt" >&2; exit 1 ;;
            miss*) log "$name: no crossing between $low and $((low + 5)) ps, next pair from ${result#miss } ps"; low=${result#miss } ;;
            *) echo "$result"; return ;;
        esac
    done
    echo "pump: no zero charge in six pairs in $dir/$name.txt" >&2
    exit 1
}

# Print the 250 MHz and 500 MHz amplitudes of vctrl (uV), its peak-to-peak ripple (mV) and its drift
# per cycle (uV), with the filter free from 0.5 ns and div offset by the given phase in every cycle.
# The first two cycles are taken, with their drift removed. Two cycles later the fundamental moved by
# 1.6 % at most, against 5 % between steps of 2 and 1 ps.
ripple() {
    local name=$1 vctrl=$2 phase=$3 cells=$4
    pump_run "$name" "$vctrl" "$phase $phase" "$cells" free ".control
set wr_singlescale
set wr_vecnames
tran 2p 8.5n 0 2p
wrdata $name.txt v(vctrl)
.endc"
    table_columns "$name.txt" "v(vctrl)"
    awk -v f="$reference_hz" -v name="$name" -v start=0.5e-9 -v middle=4.5e-9 -v stop=8.5e-9 '
        NR == 1 { next }
        { time[NR] = $1; value[NR] = $2 }
        function integrate(from, to, kind,    i, a, b, va, vb, total) {
            total = 0
            for (i = 3; i <= NR; i++) {
                a = time[i - 1]; b = time[i]
                if (b <= from || a >= to) continue
                va = value[i - 1]; vb = value[i]
                if (a < from) { va += (vb - va) * (from - a) / (b - a); a = from }
                if (b > to) { vb = va + (vb - va) * (to - a) / (b - a); b = to }
                va = level(a, va); vb = level(b, vb)
                if (kind == 0) total += (b - a) * (va + vb) / 2
                else if (kind > 0) total += (b - a) * (va * cos(w * kind * a) + vb * cos(w * kind * b)) / 2
                else total += (b - a) * (va * sin(-w * kind * a) + vb * sin(-w * kind * b)) / 2
                if (kind == 0 && from >= middle) { if (va < low) low = va; if (vb > high) high = vb; if (vb < low) low = vb; if (va > high) high = va }
            }
            return total
        }
        function level(t, v) { return v - mean - slope * (t - middle) }
        END {
            if (time[NR] < stop) { printf "pump: %s stops before its last cycle\n", name > "/dev/stderr"; exit 1 }
            w = 2 * atan2(0, -1) * f; mean = 0; slope = 0
            early = integrate(start, middle, 0) / (middle - start); late = integrate(middle, stop, 0) / (stop - middle)
            mean = (early + late) / 2; slope = (late - early) / (middle - start)
            low = 1e9; high = -1e9
            integrate(middle, stop, 0)
            for (h = 1; h <= 2; h++)
                amplitude[h] = 2 / (stop - start) * sqrt(integrate(start, stop, h) ^ 2 + integrate(start, stop, -h) ^ 2) * 1e6
            printf "%.4f %.4f %.5f %.3f\n", amplitude[1], amplitude[2], (high - low) * 1e3, slope * (middle - start) * 1e6
        }' "$name.txt"
}

# Give the spur in dBc from the amplitude of a harmonic of vctrl (uV) and its harmonic number, by
# narrow-band FM with the measured gain
spur() {
    awk -v v="$1" -v h="$2" -v k="$kvco" -v f="$reference_hz" 'BEGIN {
        x = k * 1e9 * v * 1e-6 / (2 * h * f)
        if (!(x > 0)) { print "pump: no ripple to judge" > "/dev/stderr"; exit 1 }
        printf "%.2f", 20 * log(x) / log(10) }'
}

# Find the nominal zero-charge phase, and start the worst die's pair from its pair
cpu_start=$(cpu_children)
pump_start "$vlock"
offset=$(zero_phase nominal_phase "$vlock" "$netlist")
start=$(awk -v o="$offset" 'BEGIN { printf "%d", 5 * int((o + 1000) / 5) - 1000 }')
log "nominal: zero charge at $offset ps, the worst die's pair starts from $start ps"
log "nominal lock took $(( $(cpu_children) - cpu_start )) s of CPU"

# Dies

# Read the up and down currents of the bias and pump together over 32 dies at every trim and level,
# from operating points
cpu_start=$(cpu_children)
mkdir -p dies
(cd dies && bash "$root/benches/pump_dies.sh" --seeds "0-$dies" --trims "$pump_trims" --levels "$pump_levels" --out ../dies.txt)
log "operating points of $dies dies took $(( $(cpu_children) - cpu_start )) s of CPU"

# Fold the dies into figures: at each trim and level the nominal die's currents and match, and the
# match's offset and 3 sigma over dies 1 to 32; at each trim the down current's 3 sigma over the
# nominal die's, worst level; the range of vbp; and the die of largest |match| at trim 01 and 0.35 V
awk -v dies="$dies" '
    NR == 1 { next }
    {
        key = $2 "_v" $3; gsub(/\./, "", key)
        if (!(key in seen)) { seen[key] = 1; order[++keys] = key; trim[key] = $2 }
        if ($1 == 0) { up[key] = $4; down[key] = $5; match0[key] = $6 }
        else { count[key]++; sum[key] += $6; squares[key] += $6 * $6; dsum[key] += $5; dsquares[key] += $5 * $5 }
        if (lines++ == 0 || $7 < low) low = $7
        if (lines == 1 || $7 > high) high = $7
        if ($1 > 0 && $2 == "01" && $3 + 0 == 0.35) { a = ($6 < 0) ? -$6 : $6; if (a > worst_abs) { worst_abs = a; worst = $1; worst_match = $6 } }
    }
    END {
        for (k = 1; k <= keys; k++) {
            key = order[k]
            if (count[key] != dies || !(key in up)) { printf "pump: %d dies at %s\n", count[key], key > "/dev/stderr"; exit 1 }
            m = sum[key] / dies; sd = sqrt((squares[key] - dies * m * m) / (dies - 1))
            dm = dsum[key] / dies; dsd = sqrt((dsquares[key] - dies * dm * dm) / (dies - 1))
            a = (match0[key] < 0) ? -match0[key] : match0[key]
            printf "up_ua_t%s = %.4f\ndown_ua_t%s = %.4f\n", key, up[key], key, down[key]
            printf "match_nominal_pct_t%s = %.3f\nmatch_sigma_pct_t%s = %.3f\nmatch_pct_t%s = %.3f\n", key, match0[key], key, sd, key, a + 3 * sd
            spread = 300 * dsd / down[key]
            if (spread > worst_spread[trim[key]]) worst_spread[trim[key]] = spread
        }
        for (t in worst_spread) printf "down_spread_pct_t%s = %.3f\n", t, worst_spread[t]
        printf "vbp_min_v = %.4f\nvbp_max_v = %.4f\n", low, high
        printf "match_worst_seed = %d\nmatch_worst_seed_pct = %.3f\n", worst, worst_match
    }' dies.txt > dies.fig || { echo "pump: no figures from $dir/dies.txt" >&2; exit 1; }
log "die $(awk '$1 == "match_worst_seed" { print $3 }' dies.fig) has the largest |match| at trim 01 and 0.35 V ($(awk '$1 == "match_worst_seed_pct" { print $3 }' dies.fig) %)"

# Find every die's zero-charge phase, because most of a die's phase comes from the PFD's and the
# switches' edges, which the static currents miss
cpu_start=$(cpu_children)
mkdir -p phases
(cd phases && bash "$root/benches/pump_phases.sh" --seeds "0-$dies" --out ../phases.txt) 2> phases.log ||
    { echo "pump: pump_phases.sh failed, see $dir/phases.log" >&2; exit 1; }
read -r worst_seed worst_phase <<< "$(awk 'NR > 1 && $1 > 0 { a = ($2 < 0) ? -$2 : $2; if (a > worst) { worst = a; seed = $1; phase = $2; method = $3 } }
    END { if (method != "pair") exit 1; print seed, phase }' phases.txt)" || { echo "pump: no paired largest phase in $dir/phases.txt" >&2; exit 1; }
log "zero-charge phases of $dies dies took $(( $(cpu_children) - cpu_start )) s of CPU"
log "die $worst_seed has the largest zero-charge phase of dies 1 to $dies ($worst_phase ps in the fit's pump deck), so its static offset and ripple are run"

# Write a netlist in which the bias, PFD and pump are those of a die, with its offsets as numbers
die_netlist() {
    local seed=$1
    awk -v seed="$seed" '
        FILENAME == ARGV[1] { if (tolower($1) == ".subckt") sub("_seed" seed "$", "", $2); if (tolower($1) == ".ends") sub("_seed" seed "$", "", $2); die = die $0 "\n"; next }
        tolower($1) == ".subckt" && (tolower($2) == "bias" || tolower($2) == "pfd" || tolower($2) == "pump") { skip = 1; replaced++; next }
        skip { if (tolower($1) == ".ends") skip = 0; next }
        { print }
        END { if (replaced != 3) exit 1; printf "%s", die }' "dies/die_$seed.sp" "$netlist" > "die_$seed.spice" ||
        { echo "pump: no die $seed in $dir/dies" >&2; exit 1; }
}

# Run the nominal die's ripple, then the worst die's zero-charge phase and ripple
cpu_start=$(cpu_children)
read -r first second peak drift <<< "$(ripple nominal_ripple "$vlock" "$offset" "$netlist")"
[ -n "$drift" ] || { echo "pump: no ripple from $dir/nominal_ripple.txt" >&2; exit 1; }
worst_spur=$(spur "$first" 1)
worst_peak=$peak worst_first=$first spur_seed=0
log "nominal: ripple $peak mV, 250 MHz $first uV, drift $drift uV a cycle, spur $worst_spur dBc"
die_netlist "$worst_seed"
seed_offset=$(zero_phase "seed_${worst_seed}_phase" "$vlock" "$dir/die_$worst_seed.spice" "$start")
read -r first second peak drift <<< "$(ripple "seed_${worst_seed}_ripple" "$vlock" "$seed_offset" "$dir/die_$worst_seed.spice")"
[ -n "$drift" ] || { echo "pump: no ripple from $dir/seed_${worst_seed}_ripple.txt" >&2; exit 1; }
seed_spur=$(spur "$first" 1)
log "die $worst_seed: zero charge at $seed_offset ps, ripple $peak mV, 250 MHz $first uV, drift $drift uV a cycle, spur $seed_spur dBc"
if awk -v a="$seed_spur" -v b="$worst_spur" 'BEGIN { exit !(a > b) }'; then
    worst_spur=$seed_spur worst_peak=$peak worst_first=$first spur_seed=$worst_seed
fi
worst_offset=$offset worst_offset_seed=0
if awk -v a="$seed_offset" -v b="$offset" 'BEGIN { exit !(a * a > b * b) }'; then
    worst_offset=$seed_offset worst_offset_seed=$worst_seed
fi
log "nominal ripple and die $worst_seed took $(( $(cpu_children) - cpu_start )) s of CPU"

echo "lock_code = $code"
echo "lock_vctrl_v = $vlock"
echo "kvco_ghz_per_v = $kvco"
echo "static_offset_ps = $offset"
echo "static_offset_worst_ps = $worst_offset"
echo "static_offset_worst_abs_ps = $(awk -v o="$worst_offset" 'BEGIN { print (o < 0) ? -o : o }')"
echo "static_offset_worst_seed = $worst_offset_seed"
echo "ripple_worst_mv = $worst_peak"
echo "ripple_worst_fundamental_uv = $worst_first"
echo "spur_seed = $spur_seed"
echo "spur_dbc = $worst_spur"
cat dies.fig
cpu=$(cpu_children)
log "took $cpu s of CPU"
echo "cpu_seconds = $cpu"
