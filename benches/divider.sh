#!/usr/bin/env bash
# Feedback divider over the frequency ladder
set -euo pipefail

root=$(pwd)
dir=${SIGNOFF_DIR:?run from signoff, or set SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST}
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}
vdd=${SIGNOFF_VDD:?}
corner=${SIGNOFF_CORNER:-tt}
measure=$root/build/measure/bin

ladder="3.25 5.0 6.5 7.8 8.4 9.0 9.6"
counts="13 14 15 16 17 18 19 20 21 22 23 24 25 26"
slack_ghz=7.8
# One seed costs about 50 s of CPU at 7.8 GHz, so five fit the bench's 10 minutes with the ladder
seeds=5
# Runs with a step of 9 ps or more aborted in the buffer's keepers, so every frequency runs at 6 ps
step=6e-12
# Reset of the counters, released at this time (s)
release=0.31e-9
parents="prescaler program_counter swallow_counter divider"
oscillator_parents="vco prescaler clock_switch"

[ -x "$measure/mismatch" ] || { echo "divider: $measure/mismatch is missing, build it with make" >&2; exit 1; }
source "$root/benches/fit.sh"

log() { echo "divider: $*" >&2; }

# Give the CPU seconds of this shell's finished child processes so far
cpu_children() {
    awk -v hz="$(getconf CLK_TCK)" '{ sub(/^.*\) /, ""); printf "%.0f", ($14 + $15) / hz }' "/proc/$1/stat"
}

work=$dir/divider
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# Measure the ring's swing and edges

# Run the fastest band at the top of the control window, the ring's highest frequency at this corner.
# The bench's sources take its swing, and its mean 20-80 % edge as a share of the cycle, because a
# ring's edges scale with the band's load. Above the ring's top they keep its edge in ps. The ring
# is read from 1.5 ns for 1.3 ns, about ten cycles at ss.
header_start
oscillator_deck ring 0 "$(reference 0)
vforce vctrl 0 0.50
$(start_nodes 0 xvco)
.tran 2p 2.8n uic
.control
set wr_singlescale
set wr_vecnames
save v(xvco.n3)
run
wrdata ring.txt v(xvco.n3)
.endc"
simulate ring
read -r ring_low ring_high ring_ghz ring_share <<< "$(awk '
    NR == 1 || $1 < 1.5e-9 { next }
    { n++; t[n] = $1; v[n] = $2; if (n == 1 || $2 < low) low = $2; if (n == 1 || $2 > high) high = $2 }
    function cross(i, level) { return t[i - 1] + (level - v[i - 1]) / (v[i] - v[i - 1]) * (t[i] - t[i - 1]) }
    END {
        a = low + 0.2 * (high - low); b = low + 0.8 * (high - low); m = (low + high) / 2
        for (i = 2; i <= n; i++) {
            if (v[i - 1] < a && v[i] >= a) start_up = cross(i, a)
            if (v[i - 1] < b && v[i] >= b && start_up) { edges += cross(i, b) - start_up; count++ }
            if (v[i - 1] >= b && v[i] < b) start_down = cross(i, b)
            if (v[i - 1] >= a && v[i] < a && start_down) { edges += cross(i, a) - start_down; count++ }
            if (v[i - 1] < m && v[i] >= m) { if (!rises++) first = cross(i, m); last = cross(i, m) }
        }
        if (rises < 5 || count < 8) exit 1
        period = (last - first) / (rises - 1)
        printf "%.4f %.4f %.4f %.4f\n", low, high, 1e-9 / period, edges / count / period }' ring.txt)" ||
    { log "the ring did not run in $work/ring.txt"; exit 1; }
ring_edge=$(awk -v s="$ring_share" -v f="$ring_ghz" 'BEGIN { printf "%.2f", 1e3 * s / f }')
log "corner $corner at $vdd V: the ring runs at $ring_ghz GHz in band 0 at 0.50 V, swings $ring_low to $ring_high V, edges $ring_edge ps (share $ring_share of the cycle)"
echo "ring_ghz = $ring_ghz"
echo "ring_low_v = $ring_low"
echo "ring_high_v = $ring_high"
echo "ring_edge_ps = $ring_edge"

# Decks

# Copy the cells and the divider's levels with a threshold offset on every transistor of every instance
# Keep the tool's device counts off the log, where signoff would read them as figures
for part in $parents; do "$measure/mismatch" "$root/spice/$part.sp" "${part}_mismatch.sp" > /dev/null; done
"$measure/mismatch" "$netlist" cells_mismatch.sp > /dev/null

# Give the sharpness of tanh(k sin) whose 20-80 % edge takes the given share of the cycle
sharpness() {
    awk -v share="$1" '
        function atanh(x) { return 0.5 * log((1 + x) / (1 - x)) }
        function edge(k, x) { x = atanh(0.6 * (exp(2 * k) - 1) / (exp(2 * k) + 1)) / k; return atan2(x, sqrt(1 - x * x)) / 3.14159265 }
        BEGIN {
            if (share >= 0.2) { print 0.01; exit }
            low = 0.01; high = 50
            for (i = 0; i < 60; i++) { k = (low + high) / 2; if (edge(k) > share) low = k; else high = k }
            printf "%.4f\n", k }'
}

# Print the schedule "N change rise expected" for a frequency (GHz), from the first rise of div after
# reset. Each N's pins change two input cycles after a rise, while div is high and before P and S are
# loaded, so the next period is the new N's. The period from that rise to the next keeps the old N's
# last prescaler cycle, which divides by 5 only when S = P, so it counts N + last(old) - last(new)
# input cycles. Reset leaves mc high, so the first period keeps a last cycle of 4.
schedule() {
    awk -v f="$1" -v first="$2" -v counts="$counts" 'BEGIN {
        period = 1e-9 / f; rise = first
        count = split(counts, n, " ")
        for (i = 1; i <= count; i++) {
            expected = n[i]
            expected += ((i > 1) ? last(n[i - 1]) : 4) - last(n[i])
            printf "%d %.6e %.6e %d\n", n[i], (i == 1) ? 0 : rise + 2 * period, rise, expected
            rise += expected * period
        }
        printf "end %.6e %.6e 0\n", rise + period, rise }
    function last(count) { return (count % 4 == int(count / 4)) ? 5 : 4 }'
}

# Give a pin's smooth source over the schedule, for bit BIT of P (pin p) or of S (pin s)
pin_source() {
    local pin=$1 bit=$2 plan=$3
    smooth_steps $(awk -v pin="$pin" -v bit="$bit" -v vdd="$vdd" '
        $1 == "end" { exit }
        { value = (pin == "p") ? int($1 / 4) : $1 % 4; level = (int(value / 2 ^ bit) % 2) * vdd
          if (NR == 1) printf "%s", level; else printf " %.6e %s", $2, level }' <<< "$plan")
}

# Write the divider behind the oscillator's buffer, clocked at a frequency (GHz) until a stop time,
# with the pins of a schedule, with mismatch drawn by a seed if one is given, and stopped at a count
# of rises of div if one is given
divider_deck() {
    local name=$1 ghz=$2 stop=$3 plan=$4 seed=$5 rises=${6:-} share k part
    share=$(awk -v s="$ring_share" -v e="$ring_edge" -v f="$ghz" 'BEGIN { share = e * f / 1e3; if (share < s) share = s; printf "%.4f", share }')
    k=$(sharpness "$share")
    {
        echo "portile divider at $ghz GHz"
        # Give the seed ahead of the header's, because ngspice keeps the first seed option it reads
        if [ -n "$seed" ]; then echo ".option seed=$seed"; fi
        echo ".include $header"
        if [ -n "$seed" ]; then
            echo ".param mismatch=1"
            echo ".include $work/cells_mismatch.sp"
            for part in $parents; do echo ".include $work/${part}_mismatch.sp"; done
        else
            echo ".include $netlist"
            for part in $parents; do echo ".include $root/spice/$part.sp"; done
        fi
        echo ".option method=trap rshunt=1e10 itl1=500 klu"
        echo "vdd vdd 0 {vdd}"

        # Drive the buffer's ring inputs with the ring's swing and edges, starting with ring_p low.
        # The source stands for the ring stage and its node, 100 ohm into 10 fF, whose 1 ps time
        # constant adds little to the edge.
        for side in p n; do
            local sign=+
            [ "$side" = n ] && sign=-
            echo "bring_$side ring_${side}_src 0 v = $ring_low + ($ring_high - $ring_low) / 2 *" \
                "(1 $sign tanh($k * sin(2 * pi * ${ghz}e9 * time - pi / 2)) / tanh($k))"
            echo "rring_$side ring_${side}_src ring_$side 100"
            echo "cring_$side ring_$side 0 10f"
        done
        echo "xbuffer vdd 0 ring_p ring_n clk_p clk_n vco_buffer"

        # Set the program pins through 1 kohm, and release reset at 0.31 ns
        for bit in 0 1 2; do
            echo "bp${bit}_src p${bit}_src 0 $(pin_source p "$bit" "$plan")"
            echo "rp$bit p${bit}_src p$bit 1k"
        done
        for bit in 0 1; do
            echo "bs${bit}_src s${bit}_src 0 $(pin_source s "$bit" "$plan")"
            echo "rs$bit s${bit}_src s$bit 1k"
        done
        echo "breset rstb_src 0 $(smooth_steps 0 "$release" "{vdd}")"
        echo "rreset rstb_src rstb 1k"

        echo "xdivider vdd 0 clk_p clk_n p0 p1 p2 s0 s1 rstb div divider"

        # Load div with a PFD input
        echo "Nppfd pfd_in div vdd vdd pmos_rvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15"
        echo "Nnpfd pfd_in div 0 0 nmos_rvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15"
        echo "cpfd_in pfd_in 0 {0.15f*wire_scale}"
        for net in clk_p clk_n div p0 p1 p2 s0 s1 rstb; do echo "c$net $net 0 {1f*wire_scale}"; done

        # Start from the sources' first values, with the prescaler off its symmetric point
        echo ".ic v(vdd)=$vdd v(xbuffer.bufp)=$vdd v(clk_p)=0 v(xbuffer.bufn)=0 v(clk_n)=$vdd" \
            "v(xdivider.xprescaler.q1_p)=0 v(xdivider.xprescaler.q2_p)=0"
        # Count the rises of div through vdd/2 on a node of its own, one volt a rise, and stop the run
        # near the end of the last one that is wanted. The count follows a sharp tanh of div, so that
        # small steps of div near a rail do not add to it. It starts with the release of reset,
        # because div can rise once from the start while reset is held (seed 3 at ss, -40 C).
        if [ -n "$rises" ]; then
            echo "bcount 0 count i = 0.5f * max(ddt(tanh(30 * (v(div) / $vdd - 0.5))), 0) * v(rstb_src) / $vdd"
            echo "ccount count 0 1f"
        fi
        echo ".tran $step $stop 0 $step uic"
        echo ".control"
        echo "set wr_singlescale"
        echo "set wr_vecnames"
        echo "save v(div) v(clk_p) v(xdivider.mc) v(xdivider.prescaled)${rises:+ v(count)}"
        if [ -n "$rises" ]; then echo "stop when v(count) > $(awk -v n="$rises" 'BEGIN { print n - 0.1 }')"; fi
        echo "run"
        echo "wrdata $name.txt v(div) v(clk_p) v(xdivider.mc) v(xdivider.prescaled)"
        echo ".endc"
        echo ".end"
    } > "$name.sp"
}

# Print the rising crossings of div at vdd/2 in a table
div_rises() {
    awk -v half="$(awk -v v="$vdd" 'BEGIN { print v / 2 }')" '
        FNR == 1 { next }
        FNR > 2 && previous < half && $2 >= half { printf "%.6e\n", last + (half - previous) / ($2 - previous) * ($1 - last) }
        { last = $1; previous = $2 }' "$1"
}

# Check each period of a run against its schedule, and print "pass" or "fail" with the first N that
# miscounted, then the worst modulus-control slack in ps
divider_check() {
    local name=$1 ghz=$2
    table_columns "$name.txt" "v(div) v(clk_p) v(xdivider.mc) v(xdivider.prescaled)"
    awk -v half="$(awk -v v="$vdd" 'BEGIN { print v / 2 }')" -v period="$(awk -v f="$ghz" 'BEGIN { print 1e-9 / f }')" '
        FILENAME == ARGV[1] { if ($1 != "end") { n[++slots] = $1; at[slots] = $3; expected[slots] = $4 } else at[slots + 1] = $3; next }
        FNR == 1 { next }
        {
            if (FNR > 2)
                for (c = 2; c <= 5; c++)
                    if ((previous[c] - half) * ($c - half) < 0) {
                        time = last + (half - previous[c]) / ($c - previous[c]) * ($1 - last)
                        if ($c > previous[c]) rise[c, ++rises[c]] = time
                        if (c == 4) change[++changes] = time
                    }
            last = $1
            for (c = 2; c <= 5; c++) previous[c] = $c
        }
        END {
            # Line the rises of div up with the schedule from its first rise
            for (i = 1; i <= rises[2] && rise[2, i] < at[1] - period / 2; i++);
            start = rise[2, i]
            verdict = "pass"
            if (i > rises[2] || (start - at[1]) / period > 0.5 || (at[1] - start) / period > 0.5) {
                printf "divider: div does not rise at %.4e s as in the short run\n", at[1] > "/dev/stderr"
                verdict = "fail"
            }
            for (s = 1; s <= slots && verdict == "pass"; s++) {
                cycles = (i + 1 <= rises[2]) ? (rise[2, i + 1] - rise[2, i]) / period : 0
                if (cycles - expected[s] >= 0.5 || expected[s] - cycles >= 0.5) {
                    printf "divider: N %d miscounts, %.2f input cycles where %d were due\n", n[s], cycles, expected[s] > "/dev/stderr"
                    verdict = "fail " n[s]
                }
                i++
            }

            # Take the mc slack at each change after the first checked rise of div
            worst = 1e9
            for (j = 1; j <= changes; j++) {
                if (change[j] <= start) continue
                out = 0
                for (k = 1; k <= rises[5] && rise[5, k] < change[j]; k++) out = rise[5, k]
                launch = 0
                for (k = 1; k <= rises[3] && rise[3, k] < out; k++) launch = k
                if (!out || !launch || launch + 2 > rises[3]) continue
                slack = rise[3, launch + 2] - change[j]
                if (slack < worst) worst = slack
            }
            printf "%s %.1f\n", verdict, (worst == 1e9 ? -1e3 : 1e12 * worst)
        }' "$name.plan" "$name.txt"
}

# Run the divider at one frequency and print its check. A short run to the first rise of div after
# reset places the schedule. It stops once div has risen, and 12 input cycles after the first N's
# count at the latest.
divider_run() {
    local name=$1 ghz=$2 seed=${3:-} shell=$BASHPID started plan first stop result
    started=$(cpu_children "$shell")
    plan=$(schedule "$ghz" 1)
    stop=$(awk -v f="$ghz" -v n="${counts%% *}" -v release="$release" 'BEGIN { printf "%.4e", release + (n + 12) / f * 1e-9 }')
    divider_deck "${name}_start" "$ghz" "$stop" "$plan" "$seed" 1
    simulate "${name}_start"
    first=$(div_rises "${name}_start.txt" | awk -v release="$release" '$1 > release { print; exit }')
    [ -n "$first" ] || { log "div did not rise in $work/${name}_start.txt"; echo "fail -1000"; return; }
    plan=$(schedule "$ghz" "$first")
    echo "$plan" > "$name.plan"
    divider_deck "$name" "$ghz" "$(awk '$1 == "end" { print $2 }' <<< "$plan")" "$plan" "$seed"
    simulate "$name"
    result=$(divider_check "$name" "$ghz") || exit 1
    [[ $result =~ ^(pass|fail( [0-9]+)?)\ -?[0-9]+\.[0-9]$ ]] || { log "no check from $work/$name.txt"; exit 1; }
    log "$name: $ghz GHz ${seed:+seed $seed }${result% *}, worst mc slack ${result##* } ps, $(( $(cpu_children "$shell") - started )) s of CPU"
    echo "$result"
}

# Run the ladder

f_max=0
slack=""
for ghz in $ladder; do
    result=$(divider_run "nominal_$ghz" "$ghz")
    if awk -v a="$ghz" -v b="$slack_ghz" 'BEGIN { exit !(a <= b) }'; then slack=${result##* }; fi
    [ "${result%% *}" = pass ] || break
    f_max=$ghz
done
log "nominal run counts every N up to $f_max GHz"

# Run each seed at the slack frequency. Every seed must count right there, or the range falls to the
# ladder frequency below it.
below=$(tr ' ' '\n' <<< "$ladder" | awk -v b="$slack_ghz" '$1 < b { last = $1 } END { print last }')
seeds_failed=0
worst_seed=0
worst_slack=""
if awk -v a="$f_max" -v b="$slack_ghz" 'BEGIN { exit !(a >= b) }'; then
    for (( seed = 1; seed <= seeds; seed++ )); do
        result=$(divider_run "seed_${seed}_$slack_ghz" "$slack_ghz" "$seed")
        seed_slack=${result##* }

        # Keep the first seed that miscounts, or the least slack while every seed counts right
        if [ "${result%% *}" != pass ]; then
            seeds_failed=$((seeds_failed + 1))
            if [ "$seeds_failed" = 1 ]; then worst_seed=$seed; worst_slack=$seed_slack; fi
        elif [ "$seeds_failed" = 0 ] && { [ "$worst_seed" = 0 ] || awk -v a="$seed_slack" -v b="$worst_slack" 'BEGIN { exit !(a < b) }'; }; then
            worst_seed=$seed
            worst_slack=$seed_slack
        fi
    done
    log "$seeds_failed of $seeds seeds miscount at $slack_ghz GHz, worst seed $worst_seed"
    if [ "$seeds_failed" -gt 0 ]; then f_mismatch=$below; else f_mismatch=$f_max; fi
else
    # Count every seed as failed, because none was run
    log "no seeds run, because the nominal run miscounts below $slack_ghz GHz"
    seeds_failed=$seeds
    f_mismatch=$f_max
    worst_slack=-1000.0
fi

echo "f_max_nominal_ghz = $f_max"
echo "seeds = $seeds"
echo "seeds_failed = $seeds_failed"
echo "worst_seed = $worst_seed"
echo "f_max_ghz = $(awk -v a="$f_max" -v b="$f_mismatch" 'BEGIN { print (a < b) ? a : b }')"
echo "mc_slack_ps = $slack"
echo "mc_slack_mismatch_ps = $worst_slack"
cpu=$(awk -v hz="$(getconf CLK_TCK)" '{ sub(/^.*\) /, ""); printf "%.0f", ($12 + $13 + $14 + $15) / hz }' "/proc/$$/stat")
log "$cpu s of CPU"
echo "cpu_seconds = $cpu"
