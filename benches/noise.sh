# Noise sources of the jitter estimate

noise_target_ghz=6.5
noise_offset=1e6
noise_jobs=2
noise_edge_frequency=1e9
noise_phases=32

# Nodes that the ring runs save, and that the frozen decks hold
noise_saved="xvco.p1 xvco.n1 xvco.p2 xvco.n2 xvco.p3 xvco.n3 xvco.top xvco.bot xvco.head xvco.xbuffer.bufp xvco.xbuffer.bufn
clk_p clk_n xprescaler.m1_p xprescaler.m1_n xprescaler.q1_p xprescaler.q1_n xprescaler.xslave1.track
xprescaler.xslave1.hold xprescaler.m2_p xprescaler.m2_n xprescaler.q2_p xprescaler.q2_n xprescaler.m3_p xprescaler.m3_n
xprescaler.x_p xprescaler.x_n xprescaler.mirror xprescaler.cmos prescaled"

noise_log() { echo "noise: $*" >&2; }
noise_fail() { echo "noise: $*" >&2; exit 1; }

# Give the value of a name that the table holds exactly once
noise_param() {
    awk -v name="$2" '$1 == name { value = $2; count++ } END { if (count != 1) exit 1; print value }' "$1" ||
        noise_fail "$1 needs exactly one line for $2"
}

# Write the kit's lines without KLU, which breaks .noise
noise_kit() {
    local part
    echo ".include $header"
    echo ".include $netlist"
    for part in $1; do echo ".include $root/spice/$part.sp"; done
    echo ".option method=trap rshunt=1e10 itl1=500"
    echo ".subckt bench_inv a y vdd vss"
    echo "Nn y a vss vss nmos_rvt nfin=4 l=20n asej=4.4e-15 adej=4.4e-15"
    echo "Np y a vdd vdd pmos_rvt nfin=4 l=20n asej=4.4e-15 adej=4.4e-15"
    echo ".ends bench_inv"
    echo "vdd vdd 0 {vdd}"
    echo "vbench vbench 0 {vdd}"
    echo "vnoise_in noise_in 0 dc 0 ac 1"
    echo "rnoise_in noise_in 0 1k"
}

# Write a noise run at one frequency into NAME.noise. A run of one point leaves its densities in the
# current plot, where a sweep would leave the integrated noise.
noise_at() {
    local output=$1 input=$2 frequency=$3 name=$4
    echo "noise $output $input lin 1 $frequency $frequency 1"
    echo "wrdata $name.noise all"
}

# Run the decks, two at a time, and fail on any that ngspice did not finish
noise_simulate() {
    local name
    for name in "$@"; do bias_preset_check "$name.sp"; done
    printf '%s\n' "$@" | xargs -P "$noise_jobs" -I{} sh -c 'ngspice -b {}.sp > {}.log 2>&1' || true
    for name in "$@"; do
        if grep -q -E "^Error|simulation\(s\) aborted|Timestep too small|interrupted due to error|could not be simulated|doAnalyses" "$name.log" ||
            ! grep -q "^deck done" "$name.log"; then
            noise_fail "ngspice failed in $name, see $(pwd)/$name.log"
        fi
    done
}

# Give one column of a noise file by its vector's name, squared (A^2/Hz or V^2/Hz)
noise_density() {
    awk -v name="$2" 'NR == 1 { for (i = NF; i >= 1; i--) if ($i == name) column = i; next }
        column { printf "%.6e\n", $column * $column; found = 1 } END { if (!found) exit 1 }' "$1" ||
        noise_fail "no $2 in $1"
}

# Give the flicker part of a noise file, the sum of every generator's 1/f density
noise_flicker() {
    awk 'NR == 1 { for (i = 1; i <= NF; i++) if ($i ~ /_1overf$/) flicker[i] = 1; next }
        { for (i in flicker) sum += $i * $i; found = 1 } END { if (!found) exit 1; printf "%.6e\n", sum }' "$1" ||
        noise_fail "no densities in $1"
}

# Give the value that a deck's log prints for a name
noise_printed() {
    sed -n "s/^$2 = //p" "$1.log" | head -1 | grep . || noise_fail "no $2 in $1.log"
}

# Find the lock vctrl on the band's curve through its three points, by bisection inside the window
noise_lock_vctrl() {
    local file=$1 band low middle high
    band=$(printf "band_%03d" "$2")
    low=$(noise_param "$file" "${band}_at_0.20") || exit 1
    middle=$(noise_param "$file" "${band}_at_0.35") || exit 1
    high=$(noise_param "$file" "${band}_at_0.50") || exit 1
    awk -v a="$low" -v b="$middle" -v c="$high" -v t="$noise_target_ghz" '
        function f(v) { return a * (v - 0.35) * (v - 0.5) / 0.045 - b * (v - 0.2) * (v - 0.5) / 0.0225 + c * (v - 0.2) * (v - 0.35) / 0.045 }
        BEGIN {
            if ((f(0.2) - t) * (f(0.5) - t) > 0) exit 1
            lo = 0.2; hi = 0.5
            for (i = 0; i < 40; i++) { mid = (lo + hi) / 2; if ((f(lo) - t) * (f(mid) - t) <= 0) hi = mid; else lo = mid }
            printf "%.4f\n", (lo + hi) / 2 }' || noise_fail "band $2 does not reach $noise_target_ghz GHz inside the window"
}

# Print the times at which a column, or the difference of two, crosses a level in one direction
# (1 rising, -1 falling), each with the slope there in V/s
noise_crossings() {
    awk -v level="$2" -v direction="$3" -v plus="v($4)" -v minus="${5:+v($5)}" '
        NR == 1 { for (i = 1; i <= NF; i++) { if ($i == plus) a = i; if ($i == minus) b = i }
                  if (!a || (minus != "" && !b)) exit 1; next }
        { x = direction * ($a - (b ? $b : 0) - level) }
        NR > 2 && previous < 0 && x >= 0 { printf "%.12e %.6e\n", last + ($1 - last) * -previous / (x - previous), (x - previous) / ($1 - last) }
        { last = $1; previous = x }' "$1" || noise_fail "no column $4 in $1"
}

# Give the lowest and highest value of a column after a time
noise_swing() {
    awk -v name="v($2)" -v from="$3" '
        NR == 1 { for (i = 1; i <= NF; i++) if ($i == name) a = i; if (!a) exit 1; next }
        $1 >= from { if (!n++ || $a < low) low = $a; if (n == 1 || $a > high) high = $a }
        END { printf "%.6f %.6f\n", low, high }' "$1" || noise_fail "no column $2 in $1"
}

# Write the charge kicks: 14 into one ring node, three each into the ring's two rails, and one into the
# header's gate, which moves the frequency until the end. Kicks are 3 5/14 periods of the ring's
# measured period apart, so that their phases fall on the fourteenths of the cycle, each moved by the
# delay that the kicks before it have added. Kicks 3.618 periods of the target apart, which the golden
# ratio should have spread, fell in five clusters when the ring ran 0.4 % slow, because 0.604 is near 3/5.
noise_kicks() {
    awk -v period="$1" 'BEGIN {
        spacing = (3 + 5 / 14) * period; t = 1.6e-9
        for (k = 0; k < 14; k++) { printf "p2 %.6e 1e-15\n", t; t += spacing }
        for (k = 0; k < 3; k++) { printf "top %.6e 1e-14\n", t; t += spacing }
        for (k = 0; k < 3; k++) { printf "bot %.6e 1e-14\n", t; t += spacing }
        printf "head %.6e 1e-15\n", t }'
}

# Write a ring transient at one band and vctrl, with the kicks at full scale or at zero. Both runs carry
# the same sources, so that they share their breakpoints and differ only by the kicks.
noise_ring_deck() {
    local name=$1 code=$2 vctrl=$3 scale=$4 stop=$5 kicks=$6 step=$7 node vectors=""
    for node in $noise_saved; do vectors="$vectors v($node)"; done
    oscillator_deck "$name" "$code" "$(reference 0)
vforce vctrl 0 $vctrl
$(awk -v scale="$scale" '
    { pulse[$1] = pulse[$1] sprintf(" %.6e 0 %.6e %.6e %.6e 0", $2 - 2e-12, $2, scale * $3 / 2e-12, $2 + 2e-12) }
    END { for (node in pulse) printf "ikick_%s 0 xvco.%s pwl(0 0%s)\n", node, node, pulse[node] }' "$kicks")
$(start_nodes "$code" xvco)
.tran $step $stop uic
.control
set wr_singlescale
set wr_vecnames
save$vectors
run
wrdata $name.txt$vectors
echo deck done
.endc"
}

# Give the ring decks' step, 200 to a period (s) and rounded down to 1 fs
noise_ring_step() {
    awk -v period="$1" 'BEGIN { printf "%.3fp", int(period * 1e15 / 200) / 1000 }'
}

# Give each kick's phase, node and timing shift per charge (s/C), from the rising edges of the ring
# node pair in both runs. A kick's shift is read where the difference of the runs has settled before
# the next kick, extrapolated over its geometric tail. The header's kick is last, and its line gives
# the slope of the difference instead, which is minus the fractional change of the frequency. Phases
# and windows are taken from the kicked run's own edges, which lag the quiet run's by up to 0.03 of a
# cycle after the first kicks. Quiet edges let a kick just after an edge be read as one before it.
noise_isf() {
    local kicks=$1 kicked=$2 still=$3
    awk '
        FILENAME == ARGV[1] { node[++k] = $1; at[k] = $2; charge[k] = $3; next }
        FILENAME == ARGV[2] { quiet[++n] = $1; next }
        { edge[++m] = $1 }
        END {
            if (m < n) n = m
            if (n < 20) exit 1
            for (i = 1; i <= k; i++) {
                start = at[i] - 2e-12
                stop = i < k ? at[i + 1] - 2e-12 : edge[n] + 1
                for (e = 2; e < n && edge[e] <= start; e++);
                phase = (at[i] - edge[e - 1]) / (quiet[e] - quiet[e - 1])
                if (node[i] == "head") {
                    sx = sy = sxx = sxy = count = 0
                    for (j = e + 2; j <= n; j++) { x = quiet[j]; y = edge[j] - quiet[j]; sx += x; sy += y; sxx += x * x; sxy += x * y; count++ }
                    if (count < 4) exit 1
                    printf "head %.6f %.6e\n", phase, (count * sxy - sx * sy) / (count * sxx - sx * sx)
                    continue
                }
                for (last = e; last < n && edge[last + 1] < stop; last++);
                if (last - e < 2) exit 1
                settled = edge[last] - quiet[last]
                step = settled - edge[last - 1] + quiet[last - 1]
                before = edge[last - 1] - quiet[last - 1] - edge[last - 2] + quiet[last - 2]
                ratio = before != 0 ? step / before : 0
                if (ratio > 0 && ratio < 0.8) settled += step * ratio / (1 - ratio)
                printf "%s %.6f %.6e\n", node[i], phase, (settled - previous) / charge[i]
                previous = settled
            }
        }' "$kicks" "$still" "$kicked"
}

# Write the lines that hold the listed nodes at their voltages at one instant of a table and sense the
# current of some of them. The others are left free to settle.
noise_holds() {
    local table=$1 time=$2 free=$3 senses=$4 sense
    awk -v t="$time" -v free=" $free " '
        NR == 1 { n = NF; for (i = 2; i <= n; i++) node[i] = substr($i, 3, length($i) - 3); next }
        $1 <= t { for (i = 2; i <= n; i++) before[i] = $i; at = $1; next }
        { for (i = 2; i <= n; i++) if (!index(free, " " node[i] " ")) {
              source = node[i]; gsub(/\./, "_", source)
              printf "vhold_%s %s 0 %.6f\n", source, node[i], before[i] + ($i - before[i]) * (t - at) / ($1 - at) }
          done = 1; exit }
        END { if (!done) exit 1 }' "$table" || noise_fail "$table does not reach $time s"
    for sense in $senses; do
        echo "hsense_${sense//./_} sense_${sense//./_} 0 vhold_${sense//./_} 1"
    done
}

# Write the control lines of a frozen deck: the operating point, each sensed node's holding current,
# and its noise current at one frequency
noise_frozen_control() {
    local name=$1 frequency=$2 senses=$3 sense
    echo ".control"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "op"
    for sense in $senses; do echo "print i(vhold_${sense//./_})"; done
    for sense in $senses; do
        noise_at "v(sense_${sense//./_})" vnoise_in "$frequency" "${name}_${sense//./_}"
    done
    echo "echo deck done"
    echo ".endc"
}

# Write the ring and the prescaler frozen at one instant of the unkicked ring run. The loads and the
# bias are left out, because every node that they reach is held.
noise_frozen_ring() {
    local name=$1 code=$2 vctrl=$3 time=$4 frequency=$5 free=$6 senses=$7
    {
        echo "portile $name"
        noise_kit "vco prescaler"
        band_pins "$code"
        echo "vforce vctrl 0 $vctrl"
        echo "xvco vdd 0 vctrl ib_vco b0 b1 b2 b3 b4 b5 b6 clk_p clk_n clk_pll vco"
        echo "rmc mc_retimed vbench 1k"
        echo "xprescaler vdd 0 clk_p clk_n mc_retimed prescaled prescaler"
        noise_holds ring_still.txt "$time" "$free" "$senses"
        noise_frozen_control "$name" "$frequency" "$senses"
        echo ".end"
    } > "$name.sp"
}

# Nodes of the divider's last flip-flop and the PFD that the edge run saves
noise_edge_saved="prescaled end div last_b ref up upb dn dnb xlast.clk_b xlast.master xlast.master_b xlast.mnand
xlast.master_keep xlast.slave xlast.snand xpfd.refb xpfd.refd xpfd.ra xpfd.rx xpfd.ry xpfd.rm xpfd.divb xpfd.divd xpfd.da xpfd.dx xpfd.dy xpfd.dm xpfd.ro
xpfd.both xpfd.bothb xpfd.rst"

# Write the divider's last flip-flop, which registers div on the prescaler's output, and the PFD in lock.
# The flip-flop is clocked at 1.5 GHz, six clock periods a reference period, and its input is high for
# one clock period in six. The counters' gates on div and the pump's steering gates load the outputs.
noise_edge_deck() {
    local name=$1 body=$2
    {
        echo "portile $name"
        noise_kit ""
        echo "vclock_src clock_src 0 pulse(0 {vdd} 0.3n 20p 20p 313p 666.667p)"
        echo "rclock clock_src clock_a 100"
        echo "xclock1 clock_a clock_b vbench 0 bench_inv"
        echo "xclock2 clock_b prescaled vbench 0 bench_inv"
        echo "vend_src end_src 0 pulse(0 {vdd} 3.8n 20p 20p 627p 4n)"
        echo "rend end_src end_a 100"
        echo "xend1 end_a end_b vbench 0 bench_inv"
        echo "xend2 end_b end vbench 0 bench_inv"
        echo "rrstb rstb vbench 1k"
        echo "xlast vdd 0 prescaled end rstb div last_b static_dff"
        echo "Ncounters_n 0 div 0 0 nmos_lvt nfin=3 l=20n asej=3.3e-15 adej=3.3e-15"
        echo "Ncounters_p vdd div vdd vdd pmos_lvt nfin=3 l=20n asej=3.3e-15 adej=3.3e-15"
        echo "vref_src ref_src 0 pulse(0 {vdd} 0.36n 20p 20p 1980p 4n)"
        echo "rref ref_src ref_a 100"
        echo "xref1 ref_a ref_b vbench 0 bench_inv"
        echo "xref2 ref_b ref vbench 0 bench_inv"
        echo "xpfd vdd 0 ref div up upb dn dnb pfd"
        echo "Nsteer_dn 0 dn 0 0 nmos_lvt nfin=6 l=20n asej=6.6e-15 adej=6.6e-15"
        echo "Nsteer_dnb 0 dnb 0 0 nmos_lvt nfin=6 l=20n asej=6.6e-15 adej=6.6e-15"
        echo "Nsteer_up vdd up vdd vdd pmos_lvt nfin=6 l=20n asej=6.6e-15 adej=6.6e-15"
        echo "Nsteer_upb vdd upb vdd vdd pmos_lvt nfin=6 l=20n asej=6.6e-15 adej=6.6e-15"
        for net in prescaled div ref up upb dn dnb; do echo "c$net $net 0 {1f*wire_scale}"; done
        echo "$body"
        echo ".end"
    } > "$name.sp"
}

# Write the header's gate with the bias and the oscillator at their operating point, for the bias
# leg's noise after the header's RC
noise_header_deck() {
    local name=$1 vctrl=$2
    {
        echo "portile $name"
        noise_kit "vco"
        echo "vctrl vctrl 0 $vctrl"
        echo "xbias vdd 0 0 ib_pump ib_amp ib_vco vmid bias"
        echo "rpump ib_pump vdd 100k"
        echo "ramp ib_amp vdd 100k"
        echo "xvco vdd 0 vctrl ib_vco 0 0 0 0 0 0 0 clk_p clk_n clk_pll vco"
        echo ".nodeset v(xvco.p1)=0.6 v(xvco.n1)=0.2"
        echo ".control"
        echo "set wr_singlescale"
        echo "set wr_vecnames"
        echo "op"
        echo "print v(xvco.head)"
        noise_at "v(xvco.head)" vnoise_in "$noise_offset" "$name"
        echo "echo deck done"
        echo ".endc"
        echo ".end"
    } > "$name.sp"
}

# Write the pump with the bias, trim 01, vctrl held at the lock point and both switches off, for the
# noise at vctrl and at the dummy node with the replica amplifier's loop closed. Given vbp, write
# instead the dummy node's impedance at the offset with vbp held there, which opens the loop.
noise_pump_deck() {
    local name=$1 vctrl=$2 vbp=${3:-}
    {
        echo "portile $name"
        noise_kit ""
        echo "xbias vdd 0 0 ib_pump ib_amp ib_vco vmid bias"
        echo "rib_vco ib_vco vdd 30k"
        echo "xpump vdd 0 up upb dn dnb ib_pump ib_amp 0 vbench 0 vmid vctrl vctrl pump"
        echo "vup up 0 0"
        echo "vdn dn 0 0"
        echo "vupb upb 0 {vdd}"
        echo "vdnb dnb 0 {vdd}"
        echo "vsense vctrl 0 $vctrl"
        echo "hsense sense 0 vsense 1"
        [ -z "$vbp" ] || echo "vhold_vbp xpump.vbp 0 $vbp"
        [ -z "$vbp" ] || echo "iprobe 0 xpump.vdum dc 0 ac 1"
        echo ".control"
        echo "set wr_singlescale"
        echo "set wr_vecnames"
        echo "op"
        echo "print v(xpump.vbp) i(vsense)"
        if [ -z "$vbp" ]; then
            noise_at "v(sense)" vnoise_in "$noise_offset" "$name"
            noise_at "v(xpump.vdum)" vnoise_in "$noise_offset" "${name}_dummy"
        else
            echo "ac lin 1 $noise_offset $noise_offset"
            echo "let impedance = mag(v(xpump.vdum))"
            echo "print impedance"
        fi
        echo "echo deck done"
        echo ".endc"
        echo ".end"
    } > "$name.sp"
}

# Write the divider's flip-flop and the PFD frozen at one instant of the edge run
noise_frozen_edge() {
    local name=$1 time=$2 free=$3 senses=$4
    noise_edge_deck "$name" "$(noise_holds divider_edge.txt "$time" "$free" "$senses")
$(noise_frozen_control "$name" "$noise_edge_frequency" "$senses")"
}

# Find the edges of a chain of stages in a table, from the last stage's first edge after a time back to
# the first stage. Each stage is node:direction:free nodes (comma separated), and each line printed is
# the node, the time and slope of its edge, its swing, and its free nodes.
noise_chain() {
    local table=$1 after=$2 index time=
    shift 2
    local stages=("$@") lines=()
    for (( index = ${#stages[@]} - 1; index >= 0; index-- )); do
        local node direction free low high level edge
        IFS=: read -r node direction free <<< "${stages[index]}"
        read -r low high <<< "$(noise_swing "$table" "$node" 1e-9)"
        level=$(awk -v a="$low" -v b="$high" 'BEGIN { print (a + b) / 2 }')
        if [ -z "$time" ]; then
            edge=$(noise_crossings "$table" "$level" "$direction" "$node" | awk -v t="$after" '$1 > t { print; exit }')
        else
            edge=$(noise_crossings "$table" "$level" "$direction" "$node" | awk -v t="$time" '$1 < t { line = $0 } END { print line }')
        fi
        [ -n "$edge" ] || noise_fail "no edge of $node in $table"
        time=${edge%% *}
        lines[index]="$node $edge $low $high ${free//,/ }"
    done
    printf '%s\n' "${lines[@]}"
}

# Give the variance in s^2 that one stage adds to its edge. The noise current integrates on the
# switching node while it moves half its swing, and its charge delays the edge by that charge over the
# node's charging current, which the node's holding source carries in the frozen deck.
noise_stage_variance() {
    local name=$1 node=$2 slope=$3 low=$4 high=$5 file current total flicker
    file=${name}_${node//./_}.noise
    total=$(noise_density "$file" onoise_spectrum) || exit 1
    flicker=$(noise_flicker "$file") || exit 1
    current=$(noise_printed "$name" "i(vhold_${node//./_})") || exit 1
    awk -v s="$total" -v f="$flicker" -v i="$current" -v slope="$slope" -v low="$low" -v high="$high" \
        'BEGIN { if (i == 0 || slope <= 0) exit 1; printf "%.6e\n", (s - f) * (high - low) / 2 / (2 * i * i * slope) }' ||
        noise_fail "no charging current or slope at $node in $name"
}

# Give the white density and the flicker density times frequency (A^2) of each listed device in a
# noise file at the offset
noise_devices() {
    local file=$1
    shift
    awk -v list=" $* " -v offset="$noise_offset" '
        NR == 1 { for (i = 1; i <= NF; i++) { name = substr($i, 8)
                      if (substr($i, 1, 7) == "onoise_" && index(list, " " name " ")) total[name] = i
                      if ($i ~ /_1overf$/) { name = substr(name, 1, length(name) - 7); if (index(list, " " name " ")) flicker[name] = i } }
                  next }
        { for (name in total) { if (!(name in flicker)) exit 1
              t = $total[name] ^ 2; f = $flicker[name] ^ 2
              printf "%s %.6e %.6e\n", name, t - f, f * offset; count++ }
          done = 1; exit }
        END { if (!done || count != split(list, parts, " ")) exit 1 }' "$file" || noise_fail "missing devices in $file"
}

# Combine the ring's timing sensitivities with its device noise at the sampled phases, and print the
# white part (s, the variance of the timing per second) and the flicker part (dimensionless), as
# totals and by device. Every stage is alike, so the sampled node stands for all six ring nodes.
noise_ring_sums() {
    awk -v nodes=6 '
        FILENAME == ARGV[1] { if ($1 == "p2") { phase[++n] = $2; isf[n] = $3 }
                              else if ($1 == "top" || $1 == "bot") { mean[$1] += $3; square[$1] += $3 * $3; kicks[$1]++ }
                              next }
        { key = $2 " " $3; if (!(key in seen)) { seen[key] = 1; device[++d] = key }
          samples[key]++; at[key, samples[key]] = $1; white[key, samples[key]] = $4; flicker[key, samples[key]] = sqrt($5) }
        function sort(x, y, count,   i, j, a, b) {
            for (i = 2; i <= count; i++) for (j = i; j > 1 && x[j - 1] > x[j]; j--) {
                a = x[j]; x[j] = x[j - 1]; x[j - 1] = a; b = y[j]; y[j] = y[j - 1]; y[j - 1] = b } }
        function periodic(x, y, count, p,   i, lo, hi, xl, xh) {
            for (i = 1; i <= count && x[i] <= p; i++);
            if (i == 1 || i > count) { lo = count; hi = 1; xl = x[count] - (i == 1 ? 1 : 0); xh = x[1] + (i == 1 ? 0 : 1) }
            else { lo = i - 1; hi = i; xl = x[lo]; xh = x[hi] }
            return y[lo] + (y[hi] - y[lo]) * (p - xl) / (xh - xl) }
        END {
            if (n < 10) exit 1
            sort(phase, isf, n)
            for (i = 1; i <= d; i++) {
                split(device[i], part, " "); group = part[1]; count = samples[device[i]]
                delete x; delete w; delete f
                for (j = 1; j <= count; j++) { x[j] = at[device[i], j]; w[j] = white[device[i], j]; f[j] = flicker[device[i], j] }
                a = b = 0
                if (group == "p2") {
                    for (g = 0; g < 512; g++) { p = (g + 0.5) / 512; h = periodic(phase, isf, n, p)
                        a += h * h * periodic(x, w, count, p) / 512; b += h * periodic(x, f, count, p) / 512 }
                    a *= nodes; b = nodes * b * b
                } else {
                    if (!kicks[group]) exit 1
                    for (j = 1; j <= count; j++) { a += w[j] / count; b += f[j] / count }
                    a *= square[group] / kicks[group]; b = (b * mean[group] / kicks[group]) ^ 2
                }
                printf "device %s %s %.6e %.6e\n", group, part[2], a, b
                total_white += a; total_flicker += b
            }
            printf "total %.6e %.6e\n", total_white, total_flicker
        }' "$1" "$2" || noise_fail "too few kicks or phases for the ring"
}

# Estimate the noise sources at the band that holds the target and write them into the noise table.
# The decks run in the folder noise/, in a subshell, so that a failure exits the calling script.
noise_corner() {
    [ -s "${1:-}" ] && [ -n "${2:-}" ] || noise_fail "usage: noise_corner PARAMS NOISE, with a parameter table"
    declare -F oscillator_deck reference start_nodes band_pins > /dev/null && [ -n "${root:-}" ] && [ -n "${header:-}" ] &&
        [ -n "${netlist:-}" ] && [ -n "${vdd:-}" ] || noise_fail "source benches/noise.sh from benches/loop.sh"
    local params output
    params=$(realpath "$1")
    output=$(realpath -m "$2")
    mkdir -p noise
    ( cd noise && noise_estimate "$params" "$output" ) || exit 1
}

noise_estimate() {
    local params=$1 output=$2
    local code vctrl reset reference period stop step head_op frequency kicked_head still_head isf_head k_head
    code=$(noise_param "$params" vco_band_for_target) || exit 1
    vctrl=$(noise_lock_vctrl "$params" "$code") || exit 1
    reset=$(noise_param "$params" pfd_reset_delay) || exit 1
    reference=$(noise_param "$params" reference_frequency) || exit 1
    awk '$1 == "pfd_reset_delay" && $3 != "ps" || $1 == "reference_frequency" && $3 != "MHz" { exit 1 }' "$params" ||
        noise_fail "pfd_reset_delay must be in ps and reference_frequency in MHz"
    noise_log "band $code at vctrl $vctrl V for $noise_target_ghz GHz, from $params"
    bias_operating_point bias_start

    # Run the header's gate, then the pump with both switches off, the divider's edge and the ring's start
    local senses="xvco.p2 xvco.top xvco.bot"
    local body=".tran 1p 9n
.control
set wr_singlescale
set wr_vecnames
save$(for node in $noise_edge_saved; do printf ' v(%s)' "$node"; done)
run
wrdata divider_edge.txt$(for node in $noise_edge_saved; do printf ' v(%s)' "$node"; done)
echo deck done
.endc"
    noise_header_deck header_noise "$vctrl"
    noise_simulate header_noise
    head_op=$(noise_printed header_noise "v(xvco.head)") || exit 1
    local head_start=${head_start:-$head_op}
    noise_pump_deck pump_off "$vctrl"
    noise_edge_deck divider_edge "$body"
    noise_ring_deck ring_start "$code" "$vctrl" 0 3.2e-9 /dev/null "$(noise_ring_step "$(awk -v f="$noise_target_ghz" 'BEGIN { print 1e-9 / f }')")"
    noise_simulate pump_off divider_edge ring_start

    # Measure the ring's period after its start
    period=$(noise_crossings ring_start.txt 0 1 xvco.p2 xvco.n2 |
        awk '$1 > 1.6e-9 { if (!n++) first = $1; last = $1 } END { if (n > 5) printf "%.6e", (last - first) / (n - 1) }')
    [ -n "$period" ] || noise_fail "the ring did not start in ring_start.txt"

    # Run the ring with and without its kicks
    noise_kicks "$period" > kicks.txt
    stop=$(awk -v p="$period" 'END { printf "%.4e", $2 + 10 * p }' kicks.txt)
    step=$(noise_ring_step "$period")
    noise_ring_deck ring_kicked "$code" "$vctrl" 1 "$stop" kicks.txt "$step"
    noise_ring_deck ring_still "$code" "$vctrl" 0 "$stop" kicks.txt "$step"
    noise_log "ring with $(wc -l < kicks.txt) kicks and without, $stop s each at a step of $step"
    noise_simulate ring_kicked ring_still

    # Read the timing sensitivity of each kick and the header's gain
    noise_crossings ring_kicked.txt 0 1 xvco.p2 xvco.n2 > kicked.edges
    noise_crossings ring_still.txt 0 1 xvco.p2 xvco.n2 > still.edges
    noise_isf kicks.txt kicked.edges still.edges > isf.txt || noise_fail "the kicks left no settled shift in ring_kicked.txt"
    frequency=$(awk '$1 > 1.6e-9 { if (!n++) first = $1; last = $1 } END { if (n > 10) printf "%.6e", (n - 1) / (last - first) }' still.edges)
    [ -n "$frequency" ] || noise_fail "the ring did not run in ring_still.txt"
    kicked_head=$(awk 'END { print $10 }' ring_kicked.txt)
    still_head=$(awk 'END { print $10 }' ring_still.txt)
    isf_head=$(awk '$1 == "head" { print $3 }' isf.txt)
    k_head=$(awk -v s="$isf_head" -v f="$frequency" -v a="$kicked_head" -v b="$still_head" \
        'BEGIN { if (a == b) exit 1; printf "%.6e", -s * f / (a - b) }') || noise_fail "the header's kick did not move its gate"
    noise_log "ring at $(awk -v f="$frequency" 'BEGIN { printf "%.4f", f / 1e9 }') GHz, header gain $(awk -v k="$k_head" 'BEGIN { printf "%.3f", k / 1e9 }') GHz/V"
    awk '$1 != "head" { printf "noise: kick into %s at phase %.3f shifts the edges by %.0f fs/fC\n", $1, $2, $3 }' isf.txt >&2

    # Freeze the ring at phases of one cycle of the unkicked run, near its middle
    local cycle phase decks=() time index
    cycle=$(awk -v t="$(awk -v s="$stop" 'BEGIN { print (s + 1.6e-9) / 2 }')" '$1 > t { if (start) { print start, $1; exit } start = $1 }' still.edges)
    [ -n "$cycle" ] || noise_fail "no cycle in still.edges"
    for (( index = 0; index < noise_phases; index++ )); do
        time=$(awk -v c="$cycle" -v j="$index" -v m="$noise_phases" 'BEGIN { split(c, e, " "); printf "%.6e", e[1] + (j + 0.5) / m * (e[2] - e[1]) }')
        noise_frozen_ring "ring_phase_$index" "$code" "$vctrl" "$time" "$noise_offset" "" "$senses"
        decks+=("ring_phase_$index")
    done

    # Freeze each stage from the ring to the divider's clock, and from there to the PFD's output
    local oscillator_chain divider_chain reference_chain node edge slope low high free
    oscillator_chain=$(noise_chain ring_still.txt "$(awk -v s="$stop" 'BEGIN { print s - 1e-9 }')" xvco.xbuffer.bufp:-1: clk_p:1: \
        xprescaler.q1_p:1:xprescaler.xslave1.track,xprescaler.xslave1.hold xprescaler.cmos:-1:xprescaler.mirror prescaled:1:) || exit 1
    divider_chain=$(noise_chain divider_edge.txt 8e-9 xlast.clk_b:-1: xlast.slave:-1:xlast.master_b,xlast.mnand div:1: xpfd.divb:-1: xpfd.divd:1: xpfd.dy:-1:xpfd.dm dn:1:) || exit 1
    # The reference's own path through the PFD's input buffers to up adds to the same edge difference
    reference_chain=$(noise_chain divider_edge.txt 8e-9 xpfd.refb:-1: xpfd.refd:1: xpfd.ry:-1:xpfd.rm up:1:) || exit 1
    while read -r node edge slope low high free; do
        noise_frozen_ring "stage_${node//./_}" "$code" "$vctrl" "$edge" "$noise_edge_frequency" "$free" "$node"
        decks+=("stage_${node//./_}")
    done <<< "$oscillator_chain"
    while read -r node edge slope low high free; do
        noise_frozen_edge "stage_${node//./_}" "$edge" "$free" "$node"
        decks+=("stage_${node//./_}")
    done <<< "$divider_chain
$reference_chain"

    # Find the dummy node's own impedance with the amplifier's loop open
    noise_pump_deck pump_dummy "$vctrl" "$(noise_printed pump_off "v(xpump.vbp)")"
    decks+=(pump_dummy)
    noise_log "${#decks[@]} frozen and noise decks"
    noise_simulate "${decks[@]}"

    # Combine the ring's sensitivities with its devices' noise at each phase
    local stage top bottom
    : > ring_sources.txt
    for (( index = 0; index < noise_phases; index++ )); do
        phase=$(awk -v j="$index" -v m="$noise_phases" 'BEGIN { printf "%.6f", (j + 0.5) / m }')
        stage=$(noise_devices "ring_phase_${index}_xvco_p2.noise" n.xvco.xstage2.npmain_p n.xvco.xstage2.nnmain_p \
            n.xvco.xstage2.npkeep_p n.xvco.xstage2.nnkeep_p) || exit 1
        top=$(noise_devices "ring_phase_${index}_xvco_top.noise" n.xvco.nhead) || exit 1
        bottom=$(noise_devices "ring_phase_${index}_xvco_bot.noise" n.xvco.nfixed n.xvco.ntuneshift \
            n.xvco.ntunelow n.xvco.ntunehigh n.xvco.nshiftfol n.xvco.nshiftsrc) || exit 1
        sed "s/^/$phase p2 /" <<< "$stage" >> ring_sources.txt
        sed "s/^/$phase top /" <<< "$top" >> ring_sources.txt
        sed "s/^/$phase bot /" <<< "$bottom" >> ring_sources.txt
    done
    noise_ring_sums isf.txt ring_sources.txt > ring_sums.txt || exit 1
    awk -v f="$frequency" '$1 == "device" { printf "noise: ring %s %s, white %.3g s, flicker %.3g\n", $2, $3, $4, $5 }' ring_sums.txt >&2
    local ring_thermal ring_corner
    read -r ring_thermal ring_corner <<< "$(awk -v f="$frequency" -v o="$noise_offset" '$1 == "total" {
        printf "%.2f %.4f\n", 10 * log(f * f * $2 / (2 * o * o)) / log(10), $3 / $2 / 1e6 }' ring_sums.txt)"

    # Turn the header's gate noise into phase noise through the header's gain
    local head_total head_flicker bias bias_corner
    head_total=$(noise_density header_noise.noise onoise_spectrum) || exit 1
    head_flicker=$(noise_flicker header_noise.noise) || exit 1
    read -r bias bias_corner <<< "$(awk -v s="$head_total" -v f="$head_flicker" -v k="$k_head" -v o="$noise_offset" 'BEGIN {
        printf "%.2f %.4f\n", 10 * log(k * k * (s - f) / (2 * o * o)) / log(10), f / (s - f) * o / 1e6 }')"

    # Weight the pump's two states by their share of a locked reference cycle. Both switches on pass the
    # sources' difference to vctrl, which with both off flows into the dummy node and is the noise there,
    # with the amplifier's loop closed, over the node's own impedance. A DC point with both on leaves
    # the dummy node floating and the amplifier at a rail.
    local dummy_total dummy_flicker impedance off_total off_flicker pump pump_corner
    dummy_total=$(noise_density pump_off_dummy.noise onoise_spectrum) || exit 1
    dummy_flicker=$(noise_flicker pump_off_dummy.noise) || exit 1
    impedance=$(noise_printed pump_dummy impedance) || exit 1
    off_total=$(noise_density pump_off.noise onoise_spectrum) || exit 1
    off_flicker=$(noise_flicker pump_off.noise) || exit 1
    read -r pump pump_corner <<< "$(awk -v on="$dummy_total" -v onf="$dummy_flicker" -v z="$impedance" -v off="$off_total" \
        -v offf="$off_flicker" -v reset="$reset" -v ref="$reference" -v o="$noise_offset" 'BEGIN {
        share = reset * 1e-12 * ref * 1e6
        flicker = share * onf / (z * z) + (1 - share) * offf
        white = share * (on - onf) / (z * z) + (1 - share) * (off - offf)
        printf "noise: pump with both on %.3g pA/rtHz, with both off %.3g pA/rtHz, on for %.2f %% of the cycle\n", sqrt(on / (z * z)) * 1e12, sqrt(off) * 1e12, share * 100 > "/dev/stderr"
        printf "%.4f %.4f\n", sqrt(white) * 1e12, flicker / white * o / 1e6 }')"

    # Sum the stages' variances from the ring's buffer to the PFD's output
    local variance=0 part name
    while read -r node edge slope low high free; do
        name=stage_${node//./_}
        part=$(noise_stage_variance "$name" "$node" "$slope" "$low" "$high") || exit 1
        noise_log "edge of $node at $edge s, $(awk -v v="$part" 'BEGIN { printf "%.1f", sqrt(v) * 1e15 }') fs"
        variance=$(awk -v a="$variance" -v b="$part" 'BEGIN { printf "%.6e", a + b }')
    done <<< "$oscillator_chain
$divider_chain
$reference_chain"
    local divider
    divider=$(awk -v v="$variance" 'BEGIN { printf "%.1f", sqrt(v) * 1e15 }')

    # Write the table
    local ghz
    ghz=$(awk -v f="$frequency" 'BEGIN { printf "%.4f", f / 1e9 }')
    {
        echo "# Noise sources at tt, estimates from device noise and simulated sensitivities (benches/noise.sh)"
        echo "# Flicker comes from the BSIM-CMG model's default NOIA, NOIB and NOIC, the same for every flavour and type, because the kit's cards set none"
        echo "carrier $noise_target_ghz GHz  # target, with the ring at $ghz GHz in band $code at vctrl $vctrl V"
        echo "ring_thermal_at_1mhz $ring_thermal dBc/Hz  # estimate, ISF of 14 charge kicks into a ring node and 3 into each rail in one transient times .noise of the ring's, header's and footer's devices at $noise_phases phases of a cycle"
        echo "ring_flicker_corner $ring_corner MHz  # estimate, the same runs with each device's default flicker through the cycle's mean of the ISF"
        echo "bias_at_1mhz $bias dBc/Hz  # estimate, white .noise at the header's gate after its RC times the header's gain of $(awk -v k="$k_head" 'BEGIN { printf "%.3f", k / 1e9 }') GHz/V from a kick of the gate"
        echo "bias_flicker_corner $bias_corner MHz  # estimate, flicker over white of the same .noise at 1 MHz"
        echo "pump_current_noise $pump pA/rtHz  # estimate, .noise at vctrl with both switches off, and with both on from the dummy node's noise over its impedance, weighted by $reset ps of $(awk -v r="$reference" 'BEGIN { print 1e3 / r }') ns"
        echo "pump_flicker_corner $pump_corner MHz  # estimate, flicker over white of the same weighted noise at 1 MHz"
        echo "divider_jitter $divider fs  # estimate, rss of twelve stages from the ring's buffer to dn and four from ref to up, each from .noise frozen at its edge"
        echo "reference_floor -150 dBc/Hz  # assumption for a 250 MHz crystal-derived reference after its distribution, not simulated"
    } > "$output"
    awk '!/^#/ && ($2 == "" || $2 !~ /^-?[0-9.]+$/ || $2 == "nan" || $2 ~ /inf/) { bad = 1 } END { exit bad }' "$output" ||
        noise_fail "a figure is missing from $output"
    noise_log "wrote $output: $(awk '!/^#/ { printf "%s %s %s, ", $1, $2, $3 }' "$output")"
    noise_log "every figure is an estimate from device noise and sensitivities, with flicker from the BSIM-CMG model's default parameters because the kit's cards set none"
}
