#!/usr/bin/env bash
# Block measurements and the loop model's parameters

root=${root:-$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)}
header=${header:-${SIGNOFF_HEADER:-}}
netlist=${netlist:-${SIGNOFF_NETLIST:-}}
vdd=${vdd:-${SIGNOFF_VDD:-}}
corner=${corner:-${SIGNOFF_CORNER:-tt}}
measure=${measure:-$root/build/measure/bin}
oscillator_parents=${oscillator_parents:-"vco prescaler clock_switch"}
ref_period=${ref_period:-4n}

fit_log() { echo "fit: $*" >&2; }

# Give the start of a transient that begins from these node voltages, not from an operating point.
# The latches of the divider and the switch leave ngspice no operating point at some corners, so
# every run starts from the supplies, the ring's six nodes, the header filter, the band
# capacitors' bottom plates and the bias's internal nodes, which are all slow or bistable. The
# bias sits beside the oscillator (xbias beside xvco, xpll.xbias beside xpll.xvco), and its nodes
# come from the given file of bias_operating_point, bias_start.op by default.
#
# Note that uic leaves the devices' own internal nodes (NAME#di), which .ic cannot reach, at 0 V,
# and their charge at the first step moves the preset bias off its operating point
# (doc/notes/bias-start-time.md).
start_nodes() {
    local code=$1 vco=${2:-xpll.xvco} nodes_file=${3:-bias_start.op}
    echo ".ic v(vdd)=$vdd v(vbench)=$vdd $(ring_nodes "$code" "$vco" "$head_start")"
    bias_nodes "${vco%xvco}xbias" "$nodes_file"
}

# Give the .ic entries of an oscillator's header filter at a level, its ring's six nodes and its
# band capacitors' bottom plates for a code
ring_nodes() {
    local code=$1 vco=$2 head_level=$3
    local nodes="v($vco.head)=$head_level" stage node bank level plate
    for stage in p1:1p:0.6 n1:1n:0.1 p2:2p:0.1 n2:2n:0.6 p3:3p:0.6 n3:3n:0.1; do
        IFS=: read -r node bank level <<< "$stage"
        nodes="$nodes v($vco.$node)=$level"
        for bit in 0 1 2 3 4 5 6; do
            # Start an open capacitor's plate where the ring's mean of about 0.35 V leaves it
            plate=$(awk -v v="$level" -v d="$vdd" 'BEGIN { printf "%.3f", v + d - 0.35 }')
            (( (code >> bit) & 1 )) && plate=0
            nodes="$nodes v($vco.xbank$bank.s$bit)=$plate"
        done
    done
    echo "$nodes"
}

# Write the bias alone at its operating point into NAME.op, one "node volts" line for each of its
# internal nodes, at a supply and a temperature other than the corner's if given. Its sinks feed
# the oscillator's 1-fin bias diode and 30 kohm to the supply, as in the oscillator deck, and pd is
# low. The wide devices of the bias take about 200 ns to start from 0 V, so every transient with
# the bias presets them from this file. The stack nodes under the sinks move by less than 5 mV
# between a drain at 0.21 V and one at 0.40 V, so they are preset too.
bias_operating_point() {
    local name=$1 supply=${2:-$vdd} temperature=${3:-}
    {
        echo "portile bias start"
        echo ".include $header"
        echo ".include $netlist"
        if [ -n "$temperature" ]; then echo ".temp $temperature"; fi
        echo ".option rshunt=1e10 itl1=500"
        echo "vdd vdd 0 $supply"
        echo "xbias vdd 0 0 ib_pump ib_amp ib_vco vmid bias"
        echo "rpump ib_pump vdd 30k"
        echo "ramp ib_amp vdd 30k"
        echo "Nload ib_vco ib_vco vdd vdd pmos_rvt nfin=1 l=20n asej=1.1e-15 adej=1.1e-15"
        echo ".control"
        echo "set num_threads=1"
        echo "op"
        echo "print all"
        echo ".endc"
        echo ".end"
    } > "$name.sp"
    ngspice -b "$name.sp" > "$name.log" 2>&1 || true
    if grep -q -E "^Error|could not be simulated|interrupted due to error|simulation\(s\) aborted" "$name.log"; then
        echo "fit: no operating point for the bias, see $PWD/$name.log" >&2
        exit 1
    fi
    if [ -n "$temperature" ] && ! grep -q "^Doing analysis at TEMP = $temperature" "$name.log"; then
        echo "fit: the bias did not run at $temperature C, see $PWD/$name.log" >&2
        exit 1
    fi

    # Keep the instance's own nodes, not the devices' internal ones (NAME#di)
    awk '$1 ~ /^xbias\.[a-z0-9_]+$/ && $2 == "=" { printf "%s %s\n", substr($1, 7), $3 }' "$name.log" > "$name.part"
    if ! grep -q "^pg " "$name.part" || ! grep -q "^vbn " "$name.part"; then
        echo "fit: no bias nodes in $PWD/$name.log" >&2
        exit 1
    fi
    mv "$name.part" "$name.op"
    fit_log "bias operating point at $supply V${temperature:+ and $temperature C}: $(wc -l < "$name.op") nodes, pg $(awk '$1 == "pg" { printf "%.4f", $2 }' "$name.op") V, vbn $(awk '$1 == "vbn" { printf "%.4f", $2 }' "$name.op") V"
}

# Give the .nodeset line of the bias in the block decks, from bias_start.op where the fit has written
# it. At ff and -40 C the operating point of mismatch seed 8 at 0.50 V failed from a guess of vgn
# and pg alone, and converges from the bias's own nodes (doc/notes/fit-seed-operating-point.md).
bias_nodeset() {
    if [ -s bias_start.op ]; then
        awk 'BEGIN { printf ".nodeset" } { printf " v(xbias.%s)=%s", $1, $2 } END { printf "\n" }' bias_start.op
    else
        echo ".nodeset v(xbias.vgn)=0.37 v(xbias.pg)=0.29"
    fi
}

# Give the .ic line of the bias instance at a path from a file of bias_operating_point, and hold
# each of those nodes there until bias_hold_release. Under uic the devices' own internal nodes start
# at 0 V, and their charge at the first step would move the preset bias off its operating point,
# from which it takes 22 to 60 ns to recover (doc/notes/bias-start-time.md). The hold keeps the bias
# at its operating point while those nodes charge, which takes a few ps, so that the deck starts
# with the bias running as it does long after power-up. The bias's own start is the bias bench's.
bias_hold_release=${bias_hold_release:-1.5n}
bias_nodes() {
    local path=$1 nodes_file=$2
    if ! [ -s "$nodes_file" ]; then
        echo "fit: no bias operating point $PWD/$nodes_file" >&2
        return 1
    fi
    awk -v path="$path" -v release="$bias_hold_release" '
        { node[NR] = path "." $1; level[NR] = $2 }
        END {
            # Hold each node at its level through 20 ohm, released linearly over the last half
            # nanosecond before the release time. The .ic line comes last, because a caller may
            # append nodes of its own to it.
            for (i = 1; i <= NR; i++) {
                name = node[i]
                gsub(/\./, "_", name)
                printf "bhold_%s %s 0 i = (v(%s) - %s) * 0.05 * max(0, min(1, (%s - time) / 0.5n))\n",
                    name, node[i], node[i], level[i], release
            }
            printf ".ic"
            for (i = 1; i <= NR; i++) printf " v(%s)=%s", node[i], level[i]
            printf "\n"
        }' "$nodes_file"
}

# Fail when a transient holds the bias without presetting its nodes
bias_preset_check() {
    local deck=$1
    if grep -q -E "^\.?tran " "$deck" && grep -q -E "^x[^ ]* .* (bias|pll)$" "$deck" && ! grep -q -E "xbias\.pg\)=" "$deck"; then
        echo "fit: $PWD/$deck starts the bias from 0 V, without its operating point" >&2
        exit 1
    fi
}

# Write the lines that every deck shares: models, cells, supplies and the bench's inverter
kit() {
    echo ".include $header"
    echo ".include $netlist"
    for part in $1; do echo ".include $root/spice/$part.sp"; done
    echo ".option method=trap rshunt=1e10 itl1=500 klu"
    echo ".subckt bench_inv a y vdd vss"
    echo "Nn y a vss vss nmos_rvt nfin=4 l=20n asej=4.4e-15 adej=4.4e-15"
    echo "Np y a vdd vdd pmos_rvt nfin=4 l=20n asej=4.4e-15 adej=4.4e-15"
    echo ".ends bench_inv"
    echo "vdd vdd 0 {vdd}"
    echo "vbench vbench 0 {vdd}"
}

# Tie each band pin high or low by the code's bits
band_pins() {
    local code=$1 index=0 bit
    for bit in b0 b1 b2 b3 b4 b5 b6; do
        if (( (code >> index) & 1 )); then echo "r$bit $bit vbench 1k"; else echo "r$bit $bit 0 1k"; fi
        index=$((index + 1))
    done
}

# Write the kit's lines, the band pins, the oscillator's controls and the tile's loads
common() {
    local code=$1 levels=$2
    kit "$levels"
    band_pins "$code"
    echo "rpd pd 0 1k"
    echo "rsel sel_ref 0 1k"
    # Release the divider at 3 ns, so that the first pair of edges lies more than half a reference
    # period after the start, where the measurement tools pair and judge it
    echo "vrstb rstb_src 0 pwl(0 0 3n 0 3.02n {vdd})"
    echo "rrstb rstb_src rstb 200"
    echo "ctile clk_tile 0 20f"
    echo "con_ref on_ref 0 1f"
}

# Write a deck of the oscillator with the loads that it drives in the PLL: the prescaler with its
# modulus-control retiming, the clock switch and the tile load, and the bias that feeds its header.
# The prescaler divides by 4 throughout. The counters are left out, and seven inverters of six
# fins stand for the clock pins of their seven flip-flops on the prescaler's output.
oscillator_deck() {
    local name=$1 code=$2 body=$3
    {
        echo "portile $name"
        common "$code" "$oscillator_parents"
        echo "xbias vdd 0 pd ib_pump ib_amp ib_vco vmid bias"
        echo "rib_pump ib_pump vdd 30k"
        echo "rib_amp ib_amp vdd 30k"
        echo "xvco vdd 0 vctrl ib_vco b0 b1 b2 b3 b4 b5 b6 clk_p clk_n clk_pll vco"
        echo "rmc mc vbench 1k"
        echo "xretime vdd 0 clk_p mc mc_retimed tspc_dff"
        echo "xprescaler vdd 0 clk_p clk_n mc_retimed prescaled prescaler"
        for pin in 1 2 3 4 5 6 7; do
            echo "Ncounter_n$pin counter$pin prescaled 0 0 nmos_lvt nfin=3 l=20n asej=3.3e-15 adej=3.3e-15"
            echo "Ncounter_p$pin counter$pin prescaled vdd vdd pmos_lvt nfin=3 l=20n asej=3.3e-15 adej=3.3e-15"
        done
        echo "xswitch vdd 0 clk_pll ref sel_ref rstb clk_tile on_ref clock_switch"
        for net in ib_vco clk_p clk_n clk_pll prescaled; do echo "c$net $net 0 {1f*wire_scale}"; done
        echo "$body"
        echo ".end"
    } > "$name.sp"
}

# Reference through a source resistance and two inverters
reference() {
    local delay=$1
    echo "vref_src ref_src 0 pulse(0 {vdd} $delay 20p 20p {$ref_period/2-20p} $ref_period)"
    echo "rref ref_src ref_a 100"
    echo "xref1 ref_a ref_b vbench 0 bench_inv"
    echo "xref2 ref_b ref vbench 0 bench_inv"
    echo "cref ref 0 1f"
}

simulate() {
    local name=$1
    bias_preset_check "$name.sp"
    ngspice -b "$name.sp" > "$name.log" 2>&1 || true
    if grep -q -E "^Error|simulation\(s\) aborted|Timestep too small|interrupted due to error|could not be simulated" "$name.log" || ! [ -s "$name.txt" ]; then
        echo "fit: ngspice failed in $name, see $PWD/$name.log" >&2
        exit 1
    fi
}

# Print the voltages of the given nodes at the operating point of the deck on standard input, in
# their order on one line, or fail
operating_point() {
    local name=$1 nodes=$2 what=$3 node count=0 values
    {
        cat
        echo ".control"
        echo "op"
        for node in $nodes; do
            count=$((count + 1))
            echo "let value$count = v($node)"
            echo "print value$count"
        done
        echo ".endc"
        echo ".end"
    } > "$name.sp"
    ngspice -b "$name.sp" > "$name.log" 2>&1 || true
    values=$(awk -v count="$count" '$1 ~ /^value[0-9]+$/ && $2 == "=" { value[substr($1, 6)] = $3 }
        END { for (i = 1; i <= count; i++) { if (!(i in value)) exit 1; printf "%s%s", value[i], i < count ? " " : "\n" } }' "$name.log") || values=""
    if [ -z "$values" ] || grep -q "could not be simulated" "$name.log"; then
        echo "fit: no operating point for $what, see $PWD/$name.log" >&2
        exit 1
    fi
    echo "$values"
}

# Smooth sources
#
# Every source that moves in the decks below is a B source of time, which sets no breakpoint.
# ngspice cuts its step at each breakpoint of a PULSE or PWL source, and one of those cuts in a
# long oscillator run ended in "Timestep too small" at 2.5e-24 s.

# Give a B source's expression that starts at a level and steps by tanh edges of about 20 ps,
# centred on the given times, to the given levels ("time level" pairs)
smooth_steps() {
    local start=$1
    shift
    awk -v start="$start" -v steps="$*" 'BEGIN {
        count = split(steps, field, " ")
        printf "v = %s", start
        previous = start
        for (i = 1; i < count; i += 2) {
            printf "\n+ + (%s - (%s)) * (1 + tanh((time - %.6e) / 5e-12)) / 2", field[i + 1], previous, field[i]
            previous = field[i + 1]
        }
        printf "\n" }'
}

# Give a B source's expression of a square wave between 0 and vdd at a frequency, rising at the
# given time, with edges of about 20 ps at 250 MHz
smooth_clock() {
    local frequency=$1 delay=$2 sharpness=${3:-60}
    echo "v = {vdd} / 2 * (1 + tanh($sharpness * sin(2 * pi * $frequency * (time - $delay))))"
}

# Write the reference as the function reference does, from a smooth source rising at 0
smooth_reference() {
    echo "bref_src ref_src 0 $(smooth_clock 250e6 0)"
    echo "rref ref_src ref_a 100"
    echo "xref1 ref_a ref_b vbench 0 bench_inv"
    echo "xref2 ref_b ref vbench 0 bench_inv"
    echo "cref ref 0 1f"
}

# Replace the clock switch's reset in an oscillator deck with a smooth source rising at 3 ns
smooth_reset() {
    local deck=$1
    replacement="brstb rstb_src 0 $(smooth_steps 0 3.01e-9 "{vdd}")" \
        awk '/^vrstb / { print ENVIRON["replacement"]; next } { print }' "$deck" > "$deck.part"
    mv "$deck.part" "$deck"
}

# Give a smooth source's expression that falls at 1 ns + 4 ns k + the k-th offset (in ps) and
# rises 1.92 ns later, for an inverter that turns it into the divider's output
divider_edges() {
    smooth_steps "{vdd}" $(awk -v offsets="$*" 'BEGIN {
        count = split(offsets, offset, " ")
        for (k = 1; k <= count; k++) {
            t = 1e-9 + 4e-9 * (k - 1) + offset[k] * 1e-12
            printf "%.6e 0 %.6e {vdd} ", t + 10e-12, t + 1.93e-9
        } }')
}

# Write the lines that the pump's decks share: the title, models and cells, the supplies, pd held
# low and, if given, hold tied to the given net, and trim 01
pump_preamble() {
    local name=$1 hold=${2:-}
    echo "portile $name"
    echo ".include $header"
    echo ".include $netlist"
    echo ".option method=trap rshunt=1e10 itl1=500"
    echo "vdd vdd 0 {vdd}"
    echo "vdrive vdd_drive 0 {vdd}"
    echo "rpd pd 0 1k"
    if [ -n "$hold" ]; then echo "rhold hold $hold 1k"; fi
    echo "rtrim0 trim0 vdd_drive 1k"
    echo "rtrim1 trim1 0 1k"
}

# Drive a net as a logic gate would: a behavioural source through 1 kohm into an inverter of the
# given fins
gate_driven() {
    local net=$1 source=$2 fins=$3 area
    area=$(awk -v f="$fins" 'BEGIN { printf "%.1fe-15", 1.1 * f }')
    echo "b${net}_src ${net}_src 0 $source"
    echo "r$net ${net}_src ${net}_gate 1k"
    echo "Np$net $net ${net}_gate vdd_drive vdd_drive pmos_rvt l=20n nfin=$fins asej=$area adej=$area"
    echo "Nn$net $net ${net}_gate 0 0 nmos_rvt l=20n nfin=$fins asej=$area adej=$area"
}

# Write a deck of the bias, PFD, pump and filter, with the divider's output offset from the
# reference by the given ps in each cycle and vctrl forced through 1 ohm. With die_seed set, the
# bias, PFD and pump are that die's own subcircuits.
pump_deck() {
    local name=$1 vctrl=$2 offsets=$3 pump=$4 body=$5
    {
        pump_preamble "$name" 0
        fit_die_includes
        # Give ref the same edges as div, whose shape moves the PFD's timing by several ps
        gate_driven ref "$(divider_edges $(for offset in $offsets; do echo 0; done))" 2
        gate_driven div "$(divider_edges $offsets)" 2
        echo "xbias vdd 0 pd ib_pump ib_amp ib_vco vmid $(fit_die_cell bias)"
        echo "xpfd vdd 0 ref div up upb dn dnb $(fit_die_cell pfd)"
        echo "xpump vdd 0 up upb dn dnb ib_pump ib_amp hold trim0 trim1 vmid vctrl zero $(fit_die_cell "$pump")"
        echo "xfilter vctrl 0 zero filter"
        echo "Npvco ib_vco ib_vco vdd_drive vdd_drive pmos_rvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15"
        echo "rforce vctrl vctrl_force 1"
        echo "vforce vctrl_force 0 $vctrl"
        for net in ref div up upb dn dnb ib_pump ib_amp ib_vco vmid vctrl; do
            echo "c$net $net 0 {1f*wire_scale}"
        done
        bias_nodeset
        echo ".nodeset v(xpump.vbp)=0.4 v(xpump.vdum)=$vctrl"
        echo "$body"
        echo ".end"
    } > "$name.sp"
}

# Write a deck of the bias, PFD, pump and lock window, with the divider's output offset from the
# reference by the given ps in each cycle, vctrl held at 0.35 V, and clear driven as the logic does
lock_window_deck() {
    local name=$1 select=$2 offsets=$3 body=$4
    {
        pump_preamble "$name" 0
        # Raise wide_sel after the start, because the operating point at ff fails with it high
        echo "bsel wide_sel 0 $(smooth_steps 0 0.51e-9 "{$select*vdd}")"
        # Give ref the same edges as div, whose shape moves the PFD's timing by several ps
        gate_driven ref "$(divider_edges $(for offset in $offsets; do echo 0; done))" 2
        gate_driven div "$(divider_edges $offsets)" 2
        gate_driven clear "$(smooth_clock 250e6 1.11e-9)" 1
        echo "xbias vdd 0 pd ib_pump ib_amp ib_vco vmid bias"
        echo "xpfd vdd 0 ref div up upb dn dnb pfd"
        echo "xpump vdd 0 up upb dn dnb ib_pump ib_amp hold trim0 trim1 vmid vctrl vctrl pump"
        echo "xlock vdd 0 up dn clear wide_sel wide lock_window"
        echo "Npvco ib_vco ib_vco vdd_drive vdd_drive pmos_rvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15"
        echo "rforce vctrl vctrl_force 1"
        echo "vforce vctrl_force 0 0.35"
        echo "Npsample sample wide vdd_drive vdd_drive pmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15"
        echo "Nnsample sample wide 0 0 nmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15"
        echo "csample sample 0 {0.15f*wire_scale}"
        for net in ref div clear wide up upb dn dnb ib_pump ib_amp ib_vco vmid vctrl; do
            echo "c$net $net 0 {1f*wire_scale}"
        done
        # Without the pump's inner nodes the operating point fails at ff with the lock window in place
        bias_nodeset
        echo ".nodeset v(xpump.vbp)=0.4 v(xpump.vdum)=0.35"
        echo ".nodeset v(xpump.sn)=0.25 v(xpump.sp)=0.5"
        echo "$body"
        echo ".end"
    } > "$name.sp"
}

# Write a deck of the bias, pump and filter in hold, with the PFD's outputs idle
hold_deck() {
    local name=$1 body=$2
    {
        pump_preamble "$name" vdd_drive
        echo "rup up 0 1k"
        echo "rupb upb vdd_drive 1k"
        echo "rdn dn 0 1k"
        echo "rdnb dnb vdd_drive 1k"
        echo "xbias vdd 0 pd ib_pump ib_amp ib_vco vmid bias"
        echo "xpump vdd 0 up upb dn dnb ib_pump ib_amp hold trim0 trim1 vmid vctrl zero pump"
        echo "xfilter vctrl 0 zero filter"
        echo "Npvco ib_vco ib_vco vdd_drive vdd_drive pmos_rvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15"
        for net in hold ib_pump ib_amp ib_vco vmid vctrl; do
            echo "c$net $net 0 {1f*wire_scale}"
        done
        bias_nodeset
        echo ".nodeset v(xpump.vbp)=0.4"
        echo "$body"
        echo ".end"
    } > "$name.sp"
}

# Write a deck of the bias, PFD, pump and filter with the reference and the divider's output in
# phase, and hold falling through an inverter at the given time (s)
release_deck() {
    local name=$1 release=$2 body=$3
    {
        pump_preamble "$name"
        gate_driven hold "$(smooth_steps 0 "$release" "{vdd}")" 1
        gate_driven ref "$(smooth_clock 250e6 -0.99e-9)" 2
        gate_driven div "$(smooth_clock 250e6 -0.99e-9)" 2
        echo "xbias vdd 0 pd ib_pump ib_amp ib_vco vmid bias"
        echo "xpfd vdd 0 ref div up upb dn dnb pfd"
        echo "xpump vdd 0 up upb dn dnb ib_pump ib_amp hold trim0 trim1 vmid vctrl zero pump"
        # Sense at the filter's ground, which carries the charge of both of its pins
        echo "xfilter vctrl filter_ground zero filter"
        echo "vsense filter_ground 0 0"
        echo "Npvco ib_vco ib_vco vdd_drive vdd_drive pmos_rvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15"
        for net in ref div hold up upb dn dnb ib_pump ib_amp ib_vco vmid vctrl; do
            echo "c$net $net 0 {1f*wire_scale}"
        done
        bias_nodeset
        echo ".nodeset v(xpump.vbp)=0.4"
        echo "$body"
        echo ".end"
    } > "$name.sp"
}

# Write a deck of the divider at N = 26 (P = 6, S = 2), clocked at the given frequency through
# inverter pairs sized like the oscillator's buffers, with a PFD-like load on div
divider_deck() {
    local name=$1 frequency=$2 body=$3
    {
        echo "portile $name"
        echo ".include $header"
        echo ".include $netlist"
        for part in prescaler program_counter swallow_counter divider; do echo ".include $root/spice/$part.sp"; done
        echo ".option method=trap rshunt=1e10 itl1=500"
        echo ".param period={1/$frequency}"
        echo "vdd vdd 0 {vdd}"
        echo "vdrive vdd_drive 0 {vdd}"
        # Start clk_p low and clk_n high, so that the operating point finds the latches settled
        echo "bsource_p source_p 0 $(smooth_clock "$frequency" "{period/4}" 3)"
        echo "bsource_n source_n 0 $(smooth_clock "$frequency" "{3*period/4}" 3)"
        echo "rsource_p source_p gate_p 200"
        echo "rsource_n source_n gate_n 200"
        echo "Nprepp pre_n gate_p vdd_drive vdd_drive pmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15"
        echo "Nprepn pre_n gate_p 0 0 nmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15"
        echo "Nprenp pre_p gate_n vdd_drive vdd_drive pmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15"
        echo "Nprenn pre_p gate_n 0 0 nmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15"
        echo "Nbufpp clk_p pre_n vdd_drive vdd_drive pmos_rvt l=20n nfin=3 asej=3.3e-15 adej=3.3e-15"
        echo "Nbufpn clk_p pre_n 0 0 nmos_rvt l=20n nfin=3 asej=3.3e-15 adej=3.3e-15"
        echo "Nbufnp clk_n pre_p vdd_drive vdd_drive pmos_rvt l=20n nfin=3 asej=3.3e-15 adej=3.3e-15"
        echo "Nbufnn clk_n pre_p 0 0 nmos_rvt l=20n nfin=3 asej=3.3e-15 adej=3.3e-15"
        echo "cpre_p pre_p 0 {0.15f*wire_scale}"
        echo "cpre_n pre_n 0 {0.15f*wire_scale}"
        echo "rp0 p0 0 1k"
        echo "rp1 p1 vdd_drive 1k"
        echo "rp2 p2 vdd_drive 1k"
        echo "rs0 s0 0 1k"
        echo "rs1 s1 vdd_drive 1k"
        echo "breset reset_src 0 $(smooth_steps 0 0.31e-9 "{vdd}")"
        echo "rreset reset_src rstb 1k"
        echo "xdivider vdd 0 clk_p clk_n p0 p1 p2 s0 s1 rstb div divider"
        echo "Nppfd pfd_in div vdd_drive vdd_drive pmos_rvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15"
        echo "Nnpfd pfd_in div 0 0 nmos_rvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15"
        echo "cpfd_in pfd_in 0 {0.15f*wire_scale}"
        for net in clk_p clk_n div p0 rstb; do echo "c$net $net 0 {1f*wire_scale}"; done
        # Start the prescaler off its symmetric point
        echo ".ic v(xdivider.xprescaler.q1_p)=0 v(xdivider.xprescaler.q2_p)=0"
        echo "$body"
        echo ".end"
    } > "$name.sp"
}

# Oscillator decks' step

# Cap the step at 4 ps, where the ring's start from set nodes still holds. Code 127 at tt ran
# 0.01 % slower at 4 ps than at 2 ps.
oscillator_step_cap=4e-12

# Give an oscillator deck's step for a code, 50 to the shortest period that the code can reach in the
# window, from code 0's period at 0.35 V in ring_period (header_start sets it). Code 64 at ff runs
# only 2.4 times code 0's period, so the period is taken to grow by 3 code / 127 and the window's top
# and the supply and temperature steps to run up to 30 % faster than 0.35 V. Before ring_period is
# known the step is 1 ps, 60 a cycle of the fastest ring at ff.
oscillator_step() {
    awk -v period="${ring_period:-0}" -v code="$1" -v cap="$oscillator_step_cap" 'BEGIN {
        step = period > 0 ? period * (1 + 3 * code / 127) / 1.3 / 50 : 1e-12
        if (step > cap) step = cap
        printf "%.2fp", int(step * 1e14) / 100 }'
}

# Fail when a table's ring ran fewer than 50 steps a cycle from a time on. A ring that does not run
# is left to the caller.
oscillator_step_check() {
    local name=$1 step=$2 from=$3 frequency
    frequency=$("$measure/freq_measure" --table "$name.txt" --column "v(clk_pll)" --from "$from" 2> /dev/null | awk '$1 == "f_ghz" { print $3 }') || true
    [ -n "$frequency" ] || return 0
    awk -v f="$frequency" -v step="${step%p}" 'BEGIN { exit !(1e3 / (f * step) < 50) }' || return 0
    echo "fit: $name runs $(awk -v f="$frequency" -v step="${step%p}" 'BEGIN { printf "%.1f", 1e3 / (f * step) }') steps a cycle at $step" >&2
    exit 1
}

# Run the oscillator with its loads and vctrl forced, from a given code, into the table NAME.txt. The
# preset on the whole PLL, at the loop run's own step, then corrects what this leaves in vctrl.
oscillator_run() {
    local name=$1 code=$2 vctrl=$3 stop=$4 oscillator_step
    oscillator_step=$(oscillator_step "$code")
    oscillator_deck "$name" "$code" "$(reference 0)
vforce vctrl 0 $vctrl
$(start_nodes "$code" xvco)
.tran $oscillator_step $stop uic
.control
set wr_singlescale
set wr_vecnames
save v(clk_pll) v(xvco.head)
run
wrdata $name.txt v(clk_pll) v(xvco.head)
.endc"
    if ! [ -s "$name.txt" ]; then
        simulate "$name"
        oscillator_step_check "$name" "$oscillator_step" 0.3e-9
    fi
}

# Print the header filter's settled voltage from the operating point of the bias and the oscillator,
# at a supply and a temperature other than the corner's if given
header_operating_point() {
    local name=$1 supply=${2:-$vdd} temperature=${3:-}
    {
        echo "portile header bias"
        echo ".include $header"
        echo ".include $netlist"
        echo ".include $root/spice/vco.sp"
        if [ -n "$temperature" ]; then echo ".temp $temperature"; fi
        echo ".option rshunt=1e10 itl1=500"
        echo "vdd vdd 0 $supply"
        echo "vctrl vctrl 0 0.35"
        echo "xbias vdd 0 0 ib_pump ib_amp ib_vco vmid bias"
        echo "rpump ib_pump vdd 100k"
        echo "ramp ib_amp vdd 100k"
        echo "xvco vdd 0 vctrl ib_vco 0 0 0 0 0 0 0 clk_p clk_n clk_pll vco"
        echo ".ic v(xvco.p1)=0.6 v(xvco.n1)=0.2"
    } | operating_point "$name" xvco.head "the header bias"
}

# Set head to the header filter's settled voltage, and head_start below it by the kick that the
# ring's rails give it through the header's gate in the first nanosecond, which the filter would
# take microseconds to lose
header_start() {
    bias_operating_point bias_start
    head=$(header_operating_point header_bias)
    head_start=$head
    oscillator_run kick 0 0.35 1n
    head_start=$(awk -v h="$head" 'NR > 1 { last = $3 } END { printf "%.5f", 2 * h - last }' kick.txt)
    ring_period=$("$measure/freq_measure" --table kick.txt --column "v(clk_pll)" --from 0.3e-9 | awk '$1 == "f_ghz" { printf "%.4e", 1e-9 / $3 }')
}

# Measurements, each run as a job that writes its figures to NAME.fig as "name value" lines

# Check that a table's header names the given columns after time, or fail
table_columns() {
    local table=$1 columns=$2
    if [ "$(head -n 1 "$table" | xargs)" != "time $columns" ]; then
        echo "fit: $table does not hold time $columns" >&2
        exit 1
    fi
}

# Run one code with vctrl stepped through the given levels (comma separated), and write the
# frequency in GHz and the header gate's offset from its bias in mV at each. A level lasts a
# settling time and a window of four estimated periods, and the frequency is taken over an even
# number of periods, because the prescaler's load alternates from cycle to cycle. A supply, a
# temperature and the header's start may replace the corner's (- keeps the corner's), and then a
# file of bias_operating_point at that supply and temperature replaces bias_start.op.
#
# The settling time after a step of vctrl is sweep_settle (s) where it is set, and 0.4 ns and one
# estimated period otherwise. After a step of 50 mV the ring's frequency settles with a time
# constant of about 130 ps at tt whatever the code, so a settle that grows with the code's period
# only lengthens the slow codes' decks.
sweep_settle=${sweep_settle:-}
oscillator_sweep() {
    local name=$1 code=$2 period=$3 levels=${4//,/ } supply=${5:--} temperature=${6:--} nodes_file=${8:-bias_start.op} plan source stop oscillator_step
    if [ "$supply" = - ]; then supply=$vdd; fi
    if [ "$temperature" = - ]; then temperature=""; fi
    if [ -n "${7:-}" ]; then head_start=$7; fi
    plan=$(awk -v p="$period" -v levels="$levels" -v later="$sweep_settle" 'BEGIN {
        count = split(levels, level, " ")
        for (i = 1; i <= count; i++) {
            settle = (i == 1) ? 1e-9 : (later != "") ? later : 0.4e-9 + p
            from = t + settle
            t = from + 4 * p
            printf "%s %.4e %.4e\n", level[i], from, t
        } }')
    source=$(smooth_steps $(awk '{ if (NR == 1) printf "%s", $1; else printf " %.6e %s", last + 10e-12, $1; last = $3 }' <<< "$plan"))
    stop=$(tail -n 1 <<< "$plan" | awk '{ printf "%.4e", $3 }')
    oscillator_step=$(oscillator_step "$code")
    oscillator_deck "$name" "$code" "$(smooth_reference)
bforce vctrl 0 $source
$(if [ -n "$temperature" ]; then echo ".temp $temperature"; fi)
$(start_nodes "$code" xvco "$nodes_file" | sed "s/ v(vdd)=[^ ]*/ v(vdd)=$supply/")
.tran $oscillator_step $stop uic
.control
set wr_singlescale
set wr_vecnames
save v(clk_pll) v(xvco.head) v(ib_vco)
alter vdd = $supply
run
wrdata $name.txt v(clk_pll) v(xvco.head) v(ib_vco)
.endc"
    smooth_reset "$name.sp"
    simulate "$name"
    if [ -n "$temperature" ] && ! grep -q "^Doing analysis at TEMP = $temperature" "$name.log"; then
        echo "fit: $name did not run at $temperature C, see $PWD/$name.log" >&2
        exit 1
    fi
    table_columns "$name.txt" "v(clk_pll) v(xvco.head) v(ib_vco)"
    awk -v plan="$plan" -v half="$(awk -v s="$supply" 'BEGIN { print s / 2 }')" -v name="$name" -v step="${oscillator_step%p}e-12" '
        BEGIN {
            count = split(plan, line, "\n")
            for (i = 1; i <= count; i++) { split(line[i], field, " "); level[i] = field[1]; from[i] = field[2]; to[i] = field[3] }
        }
        NR == 1 { next }
        {
            t = $1; v = $2
            for (i = 1; i <= count; i++)
                if (t > from[i] && t <= to[i]) { offset[i] += ($3 - $4) * (t - last); span[i] += t - last }
            if (NR > 2 && previous < half && v >= half) {
                edge = last + (half - previous) / (v - previous) * (t - last)
                for (i = 1; i <= count; i++)
                    if (edge >= from[i] && edge <= to[i]) edges[i, ++found[i]] = edge
            }
            last = t; previous = v
        }
        END {
            for (i = 1; i <= count; i++) {
                periods = 2 * int((found[i] - 1) / 2)
                if (periods < 2 || span[i] == 0) {
                    printf "fit: %s has %d rising edges at %s V\n", name, found[i], level[i] > "/dev/stderr"
                    exit 1
                }
                frequency = periods / (edges[i, found[i]] - edges[i, found[i] - periods])
                if (frequency * step * 50 > 1) {
                    printf "fit: %s runs %.1f steps a cycle at %s V\n", name, 1 / (frequency * step), level[i] > "/dev/stderr"
                    exit 1
                }
                printf "frequency_at_%s %.6g\n", level[i], frequency / 1e9
                printf "header_offset_at_%s %.3f\n", level[i], 1e3 * offset[i] / span[i]
            }
        }' "$name.txt" > "$name.part"
    mv "$name.part" "$name.fig"
}

# Run one code and vctrl with the header started the given shift away from its usual start, and
# write the header gate's mean offset from its bias in mV from 1.5 to 2.5 ns and from 5 to 6 ns
header_decay() {
    local name=$1 code=$2 vctrl=$3 shift=$4 oscillator_step
    head_start=$(awk -v h="$head_start" -v s="$shift" 'BEGIN { printf "%.5f", h + s }')
    oscillator_step=$(oscillator_step "$code")
    oscillator_deck "$name" "$code" "$(smooth_reference)
vforce vctrl 0 $vctrl
$(start_nodes "$code" xvco)
.tran $oscillator_step 6n uic
.control
set wr_singlescale
set wr_vecnames
save v(clk_pll) v(xvco.head) v(ib_vco)
run
wrdata $name.txt v(clk_pll) v(xvco.head) v(ib_vco)
.endc"
    smooth_reset "$name.sp"
    simulate "$name"
    oscillator_step_check "$name" "$oscillator_step" 1.5e-9
    table_columns "$name.txt" "v(clk_pll) v(xvco.head) v(ib_vco)"
    {
        awk 'NR > 1 && $1 > 1.5e-9 && $1 <= 2.5e-9 { early += ($3 - $4) * ($1 - last); early_span += $1 - last }
             NR > 1 && $1 > 5e-9 { late += ($3 - $4) * ($1 - last); late_span += $1 - last }
             NR > 1 { last = $1 }
             END { printf "offset_early %.5f\noffset_late %.5f\n", 1e3 * early / early_span, 1e3 * late / late_span }' "$name.txt"
        "$measure/freq_measure" --table "$name.txt" --column "v(clk_pll)" --from 1.5e-9 --to 6e-9 |
            sed -n 's/^f_ghz = /frequency /p'
    } > "$name.part"
    [ "$(wc -l < "$name.part")" = 3 ] || { echo "fit: no figures from $name" >&2; exit 1; }
    mv "$name.part" "$name.fig"
}

# Integrate a table's current column over reference cycles, in fC. Cycle k runs from the given
# start plus 4 ns k for 4 ns.
cycle_charges() {
    local table=$1 start=$2 cycles=$3
    awk -v start="$start" -v cycles="$cycles" '
        NR == 1 { next }
        {
            t = $1; i = $2
            if (NR > 2)
                for (k = 0; k < cycles; k++) {
                    a = start + 4e-9 * k; b = a + 4e-9
                    low = (last > a) ? last : a; high = (t < b) ? t : b
                    if (high > low) charge[k] += (high - low) * (previous + i) / 2
                }
            last = t; previous = i
        }
        END { for (k = 0; k < cycles; k++) printf "%.6f\n", 1e15 * charge[k] }' "$table"
}

# Write every node of the nominal pump deck at its operating point to pump_start.nodeset, from the
# "print all" lines of its log
pump_start_nodes() {
    local log=$1
    awk '$2 == "=" && $1 ~ /^[a-z_][a-z0-9_.]*$/ { printf "%s v(%s)=%s", (count++ % 4) ? "" : (count == 1) ? ".nodeset" : "\n+", $1, $3 }
        END { if (count < 100) exit 1; printf "\n" }' "$log" > pump_start.part || { rm -f pump_start.part; return 0; }
    mv pump_start.part pump_start.nodeset
}

# Replace a pump deck's .nodeset lines with the nominal deck's nodes, once they are there. The
# operating point then takes a few iterations in place of about 1600 of gmin stepping.
pump_start_apply() {
    local name=$1
    [ -s pump_start.nodeset ] || return 0
    awk '/^\.nodeset / { next } /^\.control$/ && !done { while ((getline line < "pump_start.nodeset") > 0) print line; done = 1 } { print }' \
        "$name.sp" > "$name.part"
    mv "$name.part" "$name.sp"
}

# Print the charge of each cycle (fC) of a pump deck of a die with div offset by the given ps, the
# first cycle taken straight from the operating point
seed_pump_charges() {
    local name=$1 vctrl=$2 seed=$3 offsets=$4
    die_seed=$seed pump_deck "$name" "$vctrl" "$offsets" pump ".control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p $(awk -v count="$(wc -w <<< "$offsets")" 'BEGIN { printf "%.1f", 4 * count + 0.5 }')n 0 5p
wrdata $name.txt i(vforce)
.endc"
    pump_start_apply "$name"
    simulate "$name"
    table_columns "$name.txt" "i(vforce)"
    cycle_charges "$name.txt" 0.5e-9 "$(wc -w <<< "$offsets")"
}

# Read the net charges of two cycles at offsets LOW and LOW + 5 ps, one a line, and print the zero-charge
# phase where they cross zero, "miss NEXT" with the next pair's low offset, or "none" without two charges
pair_crossing() {
    awk -v low="$1" '
        { charge[NR] = $1 }
        END {
            if (NR != 2) { print "none"; exit }
            a = charge[1]; b = charge[2]
            if (a <= 0 && b > 0) { printf "%.3f\n", low - a * 5 / (b - a); exit }
            # Step 10 ps where the pair gives no slope, and at most 30 ps
            guess = (b > a) ? low - a * 5 / (b - a) : (a > 0) ? low - 10 : low + 10
            if (guess < low - 30) guess = low - 30
            if (guess > low + 35) guess = low + 35
            next_low = 5 * int((guess + 1000) / 5) - 1000
            if (next_low == low) next_low = (a > 0) ? low - 5 : low + 5
            printf "miss %d\n", next_low }'
}

# Write a die's up and down currents at trim 01 and its phase of zero net charge. The phase comes
# from a pair of offsets 5 ps apart on a 5 ps grid, run ahead of the current steps and started from
# the nominal deck's phase. A pair that misses the crossing is run again alone at the pair of the
# grid that holds the crossing extrapolated from its charges, five times at most. The currents only
# check that the deck runs the die of the operating points.
seed_ladder() {
    local name=$1 vctrl=$2 seed=$3 low=0 attempt=0 charges result
    if [ -s pump_0.35.fig ]; then
        low=$(awk '$1 == "zero_charge_phase" { printf "%d", 5 * int(($2 + 1000) / 5) - 1000 }' pump_0.35.fig)
    fi
    charges=$(seed_pump_charges "$name" "$vctrl" "$seed" "$low $((low + 5)) 100 200 -100 -200")
    [ "$(wc -l <<< "$charges")" = 6 ] || { echo "fit: no charges from $name" >&2; exit 1; }
    awk 'NR == 3 { a = $1 } NR == 4 { b = $1 } NR == 5 { c = $1 } NR == 6 { d = $1 }
        END { printf "up_current %.4f\ndown_current %.4f\n", 10 * (b - a), 10 * (c - d) }' <<< "$charges" > "$name.part"
    while :; do
        result=$(head -n 2 <<< "$charges" | pair_crossing "$low")
        case $result in
            miss*) ;;
            *) echo "zero_charge_phase $result" >> "$name.part"; break ;;
        esac
        attempt=$((attempt + 1))
        if (( attempt > 5 )); then echo "fit: no zero charge in six pairs for $name" >&2; exit 1; fi
        fit_log "$name: no crossing between $low and $((low + 5)) ps, next pair from ${result#miss } ps"
        low=${result#miss }
        charges=$(seed_pump_charges "${name}_pair_$attempt" "$vctrl" "$seed" "$low $((low + 5))")
        [ "$(wc -l <<< "$charges")" = 2 ] || { echo "fit: no charges from ${name}_pair_$attempt" >&2; exit 1; }
    done
    mv "$name.part" "$name.fig"
}

# Run the pump at one vctrl with div in phase for two cycles and then 100 and 200 ps late and
# early, and write the up and down currents in uA from the charge's slope between 100 and 200 ps,
# where turn-on and the reset's overlap cancel. div also steps 10 and 20 ps either side of ref for
# the phase of zero net charge, and vmid, the net charge in phase and the shortest up or dn pulse in
# phase (the PFD's reset delay) are written too.
pump_currents() {
    local name=$1 vctrl=$2 offsets="0 0 -20 -10 10 20 100 200 -100 -200"
    pump_deck "$name" "$vctrl" "$offsets" pump ".control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let middle = v(vmid)
echo \"vmid = \$&middle\"
print all
tran 2p $(awk -v count="$(wc -w <<< "$offsets")" 'BEGIN { printf "%.1f", 4 * count + 0.5 }')n 0 5p
wrdata $name.txt i(vforce) v(up) v(dn)
.endc"
    simulate "$name"
    if [ "$vctrl" = 0.35 ]; then pump_start_nodes "$name.log"; fi
    table_columns "$name.txt" "i(vforce) v(up) v(dn)"
    {
        cycle_charges "$name.txt" 0.5e-9 "$(wc -w <<< "$offsets")" | awk -v offsets="$offsets" '
            { charge[NR] = $1 }
            END {
                count = split(offsets, offset, " ")
                for (k = 1; k <= count; k++) at[offset[k] + 0] = charge[k]
                printf "up_current %.4f\ndown_current %.4f\n", 10 * (at[200] - at[100]), 10 * (at[-100] - at[-200])
                printf "charge_in_phase %.4f\n", at[0]

                # Sort the offsets run and take the first rise of the charge through zero
                steps = 0
                for (value in at) step[++steps] = value + 0
                for (i = 2; i <= steps; i++)
                    for (j = i; j > 1 && step[j - 1] > step[j]; j--) { swap = step[j]; step[j] = step[j - 1]; step[j - 1] = swap }
                for (i = 1; i < steps; i++) {
                    a = step[i]; b = step[i + 1]
                    if (at[a] <= 0 && at[b] > 0) { printf "zero_charge_phase %.3f\n", a - at[a] * (b - a) / (at[b] - at[a]); exit }
                }
            }'
        sed -n '/^vmid = /{s/^vmid = /vmid /p;q}' "$name.log"
        awk -v half="$(awk -v s="$vdd" 'BEGIN { print s / 2 }')" '
            NR == 1 { next }
            $1 >= 4.5e-9 && $1 <= 8.5e-9 {
                for (c = 3; c <= 4; c++) {
                    if (started && previous[c] < half && $c >= half) rise[c] = last + (half - previous[c]) / ($c - previous[c]) * ($1 - last)
                    if (started && previous[c] >= half && $c < half) fall[c] = last + (half - previous[c]) / ($c - previous[c]) * ($1 - last)
                }
                started = 1
            }
            { last = $1; previous[3] = $3; previous[4] = $4 }
            END {
                if (!rise[3] || !fall[3] || !rise[4] || !fall[4]) exit 1
                up = fall[3] - rise[3]; down = fall[4] - rise[4]
                printf "pfd_pulse %.3f\n", 1e12 * (up < down ? up : down)
            }' "$name.txt"
    } > "$name.part"
    [ "$(wc -l < "$name.part")" = 6 ] || { echo "fit: no figures from $name" >&2; exit 1; }
    mv "$name.part" "$name.fig"
}

# Run the lock window on a list of differences (ps), one a cycle after two cycles in phase, with
# dn the later (polarity 1) or the earlier (-1), and print each difference taken between the 50 %
# crossings of up and dn with 1 where wide was set, read 50 ps before the reference falls, where
# the logic samples it
lock_window_run() {
    local name=$1 select=$2 polarity=$3 steps=$4 offsets
    offsets="0 0 $(for step in $steps; do echo $((polarity * step)); done | xargs)"
    lock_window_deck "$name" "$select" "$offsets" ".control
set wr_singlescale
set wr_vecnames
tran 2p $(awk -v count="$(wc -w <<< "$offsets")" 'BEGIN { printf "%.2f", 4 * count - 1 }')n 0 5p
wrdata $name.txt v(up) v(dn) v(wide)
.endc"
    simulate "$name"
    table_columns "$name.txt" "v(up) v(dn) v(wide)"
    awk -v half="$(awk -v s="$vdd" 'BEGIN { print s / 2 }')" -v cycles="$(wc -w <<< "$offsets")" -v name="$name" '
        NR == 1 { next }
        {
            t = $1
            if (NR > 2) {
                k = int((t + 0.5e-9) / 4e-9)
                if (previous_up < half && $2 >= half) up[k] = last + (half - previous_up) / ($2 - previous_up) * (t - last)
                if (previous_dn < half && $3 >= half) dn[k] = last + (half - previous_dn) / ($3 - previous_dn) * (t - last)
                for (k = 2; k < cycles; k++) {
                    read = 2.95e-9 + 4e-9 * k
                    if (last < read && t >= read) wide[k] = (previous_wide + ($4 - previous_wide) * (read - last) / (t - last) > half)
                }
            }
            last = t; previous_up = $2; previous_dn = $3; previous_wide = $4
        }
        END {
            for (k = 2; k < cycles; k++) {
                if (!(k in up) || !(k in dn) || !(k in wide)) { printf "fit: %s has no up, dn or wide in cycle %d\n", name, k > "/dev/stderr"; exit 1 }
                difference = 1e12 * (dn[k] - up[k]); if (difference < 0) difference = -difference
                printf "%.4f %d\n", difference, wide[k]
            }
        }' "$name.txt"
}

# Find the lock window's width with dn the later (polarity 1) or the earlier (-1), on a ladder of
# 4 ps (narrow) or 20 ps (wide). A coarse pass runs every fourth step of the ladder, and a fine
# pass the three steps above the widest that left wide clear. The width is the midpoint between
# the widest difference that left wide clear and the narrowest that set it.
lock_window_width() {
    local name=$1 select=$2 polarity=$3 ladder coarse fine results
    if [ "$select" = 0 ]; then ladder=($(seq 12 4 72)); else ladder=($(seq 560 20 860)); fi
    coarse="${ladder[0]} ${ladder[4]} ${ladder[8]} ${ladder[12]}"
    results=$(lock_window_run "$name" "$select" "$polarity" "$coarse") || exit 1
    [ "$(wc -l <<< "$results")" = 4 ] || { echo "fit: no differences from $name" >&2; exit 1; }
    local index clear=-1 count=0
    while read -r _ set; do
        if [ "$set" = 0 ]; then clear=$count; fi
        count=$((count + 1))
    done <<< "$results"
    if (( clear >= 0 )); then
        index=$((4 * clear))
        fine="${ladder[index + 1]} ${ladder[index + 2]} ${ladder[index + 3]}"
        results+=$'\n'$(lock_window_run "${name}_fine" "$select" "$polarity" "$fine") || exit 1
    fi
    awk -v name="$name" '
        { if ($2 && $1 < narrowest || $2 && narrowest == "") narrowest = $1; if (!$2 && $1 > widest) widest = $1 }
        BEGIN { widest = -1 }
        END {
            if (widest < 0 || narrowest == "" || narrowest < widest) {
                printf "fit: %s does not split its ladder once (clear up to %.1f ps, set from %.1f ps)\n", name, widest, narrowest > "/dev/stderr"
                exit 1
            }
            printf "clear %.2f\nset %.2f\nwidth %.2f\n", widest, narrowest, (widest + narrowest) / 2
        }' <<< "$results" > "$name.part"
    mv "$name.part" "$name.fig"
}

# Run the hold from vctrl and the filter's zero at 0.20 V, and write the time constant of vctrl's
# slow tail toward vmid from three points 150 ns apart, and the filter's elements at the corner
hold_constant() {
    local name=$1
    hold_deck "$name" ".ic v(vctrl)=0.20 v(zero)=0.20
.control
set wr_singlescale
set wr_vecnames
op
let resistance = @r.xfilter.r1[resistance]
let zero_capacitance = @c.xfilter.c1[capacitance]
let shunt_capacitance = @c.xfilter.c2[capacitance]
echo \"filter_resistance = \$&resistance\"
echo \"filter_c1 = \$&zero_capacitance\"
echo \"filter_c2 = \$&shunt_capacitance\"
tran 0.1n 450.2n 0 100p
wrdata $name.txt v(vctrl)
.endc"
    simulate "$name"
    table_columns "$name.txt" "v(vctrl)"
    {
        sed -n 's/^\(filter_[a-z0-9]*\) = /\1 /p' "$name.log"
        awk 'NR == 1 { next }
             { for (k = 1; k <= 3; k++) { at = 150e-9 * k; if (last < at && $1 >= at) v[k] = previous + ($2 - previous) * (at - last) / ($1 - last) }
               last = $1; previous = $2 }
             END { ratio = (v[2] - v[1]) / (v[3] - v[2]); if (!(ratio > 1)) exit 1
                   printf "time_constant %.2f\n", 150 / log(ratio) }' "$name.txt"
    } > "$name.part"
    [ "$(wc -l < "$name.part")" = 4 ] || { echo "fit: no figures from $name" >&2; exit 1; }
    mv "$name.part" "$name.fig"
}

# Run the pump with ref and div in phase and hold falling at 11 ns, and write the mean net charge
# of the ten cycles after it in fC, positive up, each cycle from 2 ns before a reference edge
release_charge() {
    local name=$1
    release_deck "$name" 11.01e-9 ".control
set wr_singlescale
set wr_vecnames
tran 2p 51n 0 5p
wrdata $name.txt i(vsense)
.endc"
    simulate "$name"
    table_columns "$name.txt" "i(vsense)"
    cycle_charges "$name.txt" 11e-9 10 |
        awk '{ sum += $1; if (NR == 1) first = $1 } END { printf "charge %.4f\nfirst %.4f\n", sum / NR, first }' > "$name.part"
    mv "$name.part" "$name.fig"
}

# Run the divider at N = 26 and write the delay from clk_p rising to div rising in ps at the
# second div edge, split at the prescaler's output
divider_delay() {
    local name=$1 frequency=$2
    # Start from the deck's set nodes, because the counters' latches leave ngspice no operating
    # point at ff and -40 C
    divider_deck "$name" "$frequency" ".control
set wr_singlescale
set wr_vecnames
tran 1p 5.05n 0 2p uic
wrdata $name.txt v(clk_p) v(xdivider.prescaled) v(div)
.endc"
    simulate "$name"
    table_columns "$name.txt" "v(clk_p) v(xdivider.prescaled) v(div)"
    awk -v half="$(awk -v s="$vdd" 'BEGIN { print s / 2 }')" -v name="$name" '
        NR == 1 { next }
        {
            for (c = 2; c <= 4; c++) {
                if (NR > 2 && previous[c] < half && $c >= half) {
                    edge = last + (half - previous[c]) / ($c - previous[c]) * ($1 - last)
                    if (c == 2) clock = edge
                    if (c == 3) { launch = clock; prescaled = edge }
                    if (c == 4) { edges++; first = prescaled - launch; second = edge - prescaled }
                }
                previous[c] = $c
            }
            last = $1
        }
        END {
            if (edges < 2) { printf "fit: %s has %d div edges\n", name, edges > "/dev/stderr"; exit 1 }
            printf "delay %.2f\nto_prescaled %.2f\nto_div %.2f\n", 1e12 * (first + second), 1e12 * first, 1e12 * second
        }' "$name.txt" > "$name.part"
    mv "$name.part" "$name.fig"
}

# Job pool

# Count the machine's cores with getconf, because nproc follows OMP_NUM_THREADS, which signoff sets to 1
fit_cores=${fit_cores:-$(getconf _NPROCESSORS_ONLN)}

# Start a job once fewer than fit_cores run, and log its figures with its CPU time. A job that fails
# leaves NAME.failed. Jobs keep the bench's own priority, because a niced fit got only idle cores and
# ran out of time on a busy machine.
fit_start() {
    local name=$1
    shift
    while (( $(jobs -rp | wc -l) >= fit_cores )); do wait -n || true; done
    (
        self=$BASHPID
        if ( "$@" ); then
            fit_log "$name: $(paste -s -d ' ' "$name.fig") ($(awk -v hz="$(getconf CLK_TCK)" '{ sub(/^.*\) /, ""); printf "%.1f", ($14 + $15) / hz }' "/proc/$self/stat") s of CPU)"
        else
            touch "$name.failed"
        fi
    ) &
}

# Wait for the given figure files, or fail when a job fails or none is left to write them
fit_wait_for() {
    local file missing
    while :; do
        if compgen -G "*.failed" > /dev/null; then
            fit_log "failed: $(ls -- *.failed | sed 's/\.failed$//' | xargs)"
            wait
            return 1
        fi
        missing=0
        for file in "$@"; do [ -s "$file" ] || missing=1; done
        (( missing )) || return 0
        if (( $(jobs -rp | wc -l) == 0 )); then
            fit_log "no job left to write $*"
            return 1
        fi
        wait -n || true
    done
}

# Run the queued jobs, one line "NAME FUNCTION ARGUMENTS" each, and wait for their figures
fit_run_queue() {
    local line spec names=()
    while read -r line; do
        [ -n "$line" ] || continue
        read -r -a spec <<< "$line"
        if compgen -G "*.failed" > /dev/null; then break; fi
        fit_start "${spec[@]}"
        names+=("${spec[0]}.fig")
    done <<< "$1"
    fit_wait_for "${names[@]}"
}

# Print a figure from a job's file. A missing one leaves figures.missing, because the table is
# written through command substitutions, whose failures do not end the script.
figure() {
    local value
    value=$(awk -v key="$2" '$1 == key { print $2 }' "$1.fig" 2> /dev/null)
    if [ -z "$value" ]; then
        echo "fit: no $2 in $PWD/$1.fig" >&2
        touch figures.missing
        exit 1
    fi
    echo "$value"
}

# Band curves

# Codes that the fit measures besides code 0, the single bits and code 127, to check it
check_codes="13 31 85"

# Levels of vctrl at which every band is given. The gain of a band changes threefold across the
# window, because the tuning leg's two knees straddle its centre, so three levels would miss it.
band_levels="0.20 0.25 0.30 0.35 0.40 0.45 0.50"

# Print the band lines of every code from measured "code level GHz" lines on standard input, and
# write the fit's largest error at the measured codes outside it to the given file. Codes 0 and
# 127 and each single bit are measured, and every other code is fitted from them. The band bank's
# capacitors add, so at each level the period is T0 plus the set bits' own steps s_i, plus k times
# the sum of s_i s_j over pairs of set bits for the ring's slight bend with load. Code 127 sets k.
# The largest error at the check codes was 0.20 % at tt and 0.33 % at ss, both at code 31, where
# the fit runs fast.
band_lines() {
    local error_file=$1 deck=$2
    awk -v error_file="$error_file" -v deck="$deck" -v levels="$band_levels" '
        { frequency[$1, $2] = $3 }
        END {
            count = split(levels, level, " ")
            for (bit = 0; bit < 7; bit++) basis[2 ^ bit] = 1
            basis[0] = 1; basis[127] = 1
            for (j = 1; j <= count; j++) {
                v = level[j]
                for (code in basis)
                    if (!((code, v) in frequency)) { print "fit: no code " code " at " v " V" > "/dev/stderr"; exit 1 }
                base[v] = 1 / frequency[0, v]; sum = 0; squares = 0
                for (bit = 0; bit < 7; bit++) {
                    step[v, bit] = 1 / frequency[2 ^ bit, v] - base[v]
                    sum += step[v, bit]; squares += step[v, bit] ^ 2
                }
                pairs[v] = (1 / frequency[127, v] - base[v] - sum) / ((sum * sum - squares) / 2)
            }
            worst = 0; checked = 0
            for (code = 0; code < 128; code++)
                for (j = 1; j <= count; j++) {
                    v = level[j]; sum = 0; squares = 0
                    for (bit = 0; bit < 7; bit++)
                        if (int(code / 2 ^ bit) % 2) { sum += step[v, bit]; squares += step[v, bit] ^ 2 }
                    model = 1 / (base[v] + sum + pairs[v] * (sum * sum - squares) / 2)
                    if ((code, v) in frequency) {
                        printf "band_%03d_at_%s %.6g GHz  # %s, measured\n", code, v, frequency[code, v], deck
                        if (code in basis) continue
                        error = 100 * (model - frequency[code, v]) / frequency[code, v]
                        checked++
                        if (error * error > worst * worst) { worst = error; at = code " at " v " V" }
                    } else
                        printf "band_%03d_at_%s %.6g GHz  # %s, fitted\n", code, v, model, deck
                }
            if (checked) printf "%.3f %s\n", worst, at > error_file
        }'
}

# Print the band that the sequencer's search keeps for the target at vmid, and the vctrl at which
# it runs at the target, from band lines on standard input, each curve linear between its levels
# as in the model. A trial bit is kept while the band still reaches the target, and the kept code
# and its slower neighbour are then compared. Lines of a single level give flat curves, and that
# level is printed as the vctrl.
band_search() {
    local target=$1 middle=$2
    awk -v target="$target" -v middle="$middle" -v levels="$band_levels" '
        { split($1, part, "_"); frequency[part[2] + 0, part[4] + 0] = $2 }
        function at(code, v,    i) {
            if (count == 1) return frequency[code, level[1]]
            for (i = 2; i < count && v > level[i]; i++) ;
            return frequency[code, level[i - 1]] + (frequency[code, level[i]] - frequency[code, level[i - 1]]) * (v - level[i - 1]) / (level[i] - level[i - 1])
        }
        END {
            count = split(levels, level, " ")
            for (i = 1; i <= count; i++) level[i] += 0
            code = 0
            for (bit = 64; bit >= 1; bit /= 2) if (at(code + bit, middle) >= target) code += bit
            if (code < 127 && target - at(code + 1, middle) < at(code, middle) - target) code++
            if (count == 1) { printf "%d %.4f\n", code, level[1]; exit }
            low = 0; high = 0.7
            for (i = 0; i < 40; i++) { v = (low + high) / 2; if (at(code, v) < target) low = v; else high = v }
            printf "%d %.4f\n", code, (low + high) / 2
        }'
}

# Check the measurement tools and the corner's files
fit_tools() {
    [ -x "$measure/freq_measure" ] || { echo "fit: $measure/freq_measure is missing, build it with make" >&2; exit 1; }
    [ -s "$header" ] || { echo "fit: no corner header, set SIGNOFF_HEADER" >&2; exit 1; }
    [ -s "$netlist" ] || { echo "fit: no cell netlist, set SIGNOFF_NETLIST" >&2; exit 1; }
    [ -n "$vdd" ] || { echo "fit: no supply, set SIGNOFF_VDD" >&2; exit 1; }
}

# Print the temperature that the corner's header sets
corner_temperature() {
    local temperature
    temperature=$(awk '$1 == ".temp" { print $2 }' "$header")
    if [ -z "$temperature" ]; then
        echo "fit: no .temp in $header" >&2
        exit 1
    fi
    echo "$temperature"
}

# Print the two ends of the 100 K over which the drift is taken: from the corner's temperature up,
# or down where up would leave the range of -40 to 125 C, as the model's temperature ramp runs
drift_span() {
    awk -v t="$1" 'BEGIN { if (t + 100 <= 125) print t, t + 100; else print t - 100, t }'
}

# Print the largest step of an oscillator deck with the prescaler or the switch at a temperature:
# 4 ps below 25 C and 8 ps above. At -40 C runs at 5 to 10 ps aborted with Newton's solution turned
# to NaN, and only with the prescaler or the switch in the deck, whose latches switch within 1 ps.
# At 125 C runs at up to 10.5 ps did not.
oscillator_largest_step() {
    awk -v t="$1" 'BEGIN { print t < 25 ? 4e-12 : 8e-12 }'
}

# Give a period estimate for a code from code 0's period at 0.35 V, with a margin for the window's
# low end. The band bank spans 5:1 to 7:1 at the corners.
period_estimate() {
    awk -v p="$1" -v code="$2" -v margin="${3:-1.2}" 'BEGIN { printf "%.4e", p * margin * (1 + 5 * code / 127) }'
}

# Trims and levels of vctrl at which every die's pump is measured
fit_trims="00 01 10 11"
fit_levels="0.20 0.35 0.50"

# Mismatch dies, seeds 1 to this, fixed so that every corner draws the same dies. Seed 0 is the
# nominal die.
fit_dies=32

# Give the lines that include a die's own subcircuits in a deck where die_seed is set. They carry
# the offsets that the operating points of pump_dies_run drew, as numbers, because ngspice draws
# agauss() instance by instance in deck order and a fresh draw in this deck would give another die.
fit_die_includes() {
    [ -n "${die_seed:-}" ] || return 0
    echo ".include $PWD/dies/die_$die_seed.sp"
}

# Give the subcircuit that stands for a cell in a deck of the die die_seed, or the cell itself
fit_die_cell() {
    if [ -n "${die_seed:-}" ]; then echo "${1}_seed$die_seed"; else echo "$1"; fi
}

# Run the bias and pump of the nominal die and of every mismatch die at their operating points, at
# every trim and level, into dies/currents.txt, and check that every die, trim and level is there
# once with both currents positive
pump_dies_run() {
    local name=$1
    mkdir -p dies
    if ! ( cd dies && SIGNOFF_HEADER=$header SIGNOFF_NETLIST=$netlist SIGNOFF_VDD=$vdd \
        bash "$root/benches/pump_dies.sh" --seeds "0-$fit_dies" --trims "$fit_trims" --levels "$fit_levels" \
        --out currents.txt > pump_dies.log 2>&1 ); then
        echo "fit: pump_dies.sh failed, see $PWD/dies/pump_dies.log" >&2
        exit 1
    fi
    awk -v seeds="$fit_dies" -v trims="$fit_trims" -v levels="$fit_levels" '
        NR == 1 { if ($0 != "seed trim level up_ua down_ua match_pct vbp_v") bad = "header " $0; next }
        NF != 7 || !($4 > 0) || !($5 > 0) || seen[$1, $2, $3]++ { bad = "line " NR ": " $0 }
        { count++ }
        END {
            expected = (seeds + 1) * split(trims, t, " ") * split(levels, l, " ")
            if (!bad && count != expected) bad = count " lines, expected " expected
            if (bad) { print "fit: dies/currents.txt: " bad > "/dev/stderr"; exit 1 }
            printf "lines %d\n", count
        }' dies/currents.txt > "$name.part" || exit 1
    mv "$name.part" "$name.fig"
}

# Find the zero-charge phase of the nominal die and of every mismatch die at trim 01 and 0.35 V into
# phases/phases.txt, which picks the offset die. pump_phases.sh writes its own die files in its own
# folder, so that it runs beside pump_dies.sh, and they carry the same offsets as those in dies/.
pump_phases_run() {
    local name=$1
    mkdir -p phases
    if ! ( cd phases && SIGNOFF_HEADER=$header SIGNOFF_NETLIST=$netlist SIGNOFF_VDD=$vdd \
        bash "$root/benches/pump_phases.sh" --seeds "0-$fit_dies" --out phases.txt > pump_phases.log 2>&1 ); then
        echo "fit: pump_phases.sh failed, see $PWD/phases/pump_phases.log" >&2
        exit 1
    fi
    awk -v seeds="$fit_dies" '
        NR == 1 { if ($0 != "seed zero_charge_phase_ps method") bad = "header " $0; next }
        NF != 3 || $1 != NR - 2 || $2 !~ /^-?[0-9]+(\.[0-9]*)?$/ || ($3 != "pair" && $3 != "estimate") { bad = "line " NR ": " $0 }
        END {
            if (!bad && NR - 1 != seeds + 1) bad = NR - 1 " lines, expected " seeds + 1
            if (bad) { print "fit: phases/phases.txt: " bad > "/dev/stderr"; exit 1 }
            printf "lines %d\n", NR - 1
        }' phases/phases.txt > "$name.part" || exit 1
    mv "$name.part" "$name.fig"
}

# Print a die's current (up_ua or down_ua) at a trim and level from dies/currents.txt
fit_die_current() {
    local value
    value=$(awk -v seed="$1" -v trim="$2" -v level="$3" -v column="$4" '
        NR == 1 { for (i = 1; i <= NF; i++) index_of[$i] = i; next }
        $1 == seed && $2 == trim && $3 + 0 == level + 0 { print $(index_of[column]) }' dies/currents.txt)
    if [ -z "$value" ]; then
        echo "fit: no $4 of seed $1 at trim $2 and $3 V in $PWD/dies/currents.txt" >&2
        touch figures.missing
        exit 1
    fi
    echo "$value"
}

# Measure every block at the corner and write the loop model's parameter table FILE in SIGNOFF_DIR
fit_corner() (
    set -euo pipefail
    local file=$1 started=$SECONDS temperature period
    case $file in /*) ;; *) file=${SIGNOFF_DIR:?}/$file ;; esac
    local work=${SIGNOFF_DIR:?}/fit
    fit_tools
    rm -rf "$work"
    mkdir -p "$work"
    cd "$work"
    temperature=$(corner_temperature)
    fit_log "corner $corner at $vdd V and $temperature C, $fit_cores runs at once, decks in $work"

    # Find the header's start and the ring's period at code 0
    header_start
    period=$("$measure/freq_measure" --table kick.txt --column "v(clk_pll)" --from 0.3e-9 | awk '$1 == "f_ghz" { printf "%.4e", 1e-9 / $3 }')
    [ -n "$period" ] || { echo "fit: no period in $work/kick.txt" >&2; exit 1; }
    fit_log "header filter settles at $head V and starts at $head_start V, code 0 runs near $period s"

    # Settle each later level of a sweep for five of code 0's periods, 0.53 ns at tt. Against 0.4 ns
    # and one estimated period, the band lines measured at tt moved by 0.017 % at most.
    sweep_settle=$(awk -v p="$period" 'BEGIN { printf "%.4e", 5 * p }')

    # Queue the codes that the band fit is made from, then vmid, then everything else
    local basis="127 64 32 16 8 4 2 1 0" queue=() code seed select polarity
    for code in $basis; do
        queue+=("band_$code oscillator_sweep band_$code $code $(period_estimate "$period" "$code") ${band_levels// /,}")
    done
    queue+=("pump_0.35 pump_currents pump_0.35 0.35" "dies pump_dies_run dies" "phases pump_phases_run phases")
    for select in 0 1; do
        for polarity in 1 -1; do
            queue+=("window_${select}_$polarity lock_window_width window_${select}_$polarity $select $polarity")
        done
    done
    for code in $check_codes; do
        queue+=("band_$code oscillator_sweep band_$code $code $(period_estimate "$period" "$code") ${band_levels// /,}")
    done
    queue+=("hold hold_constant hold" "release release_charge release" "divider divider_delay divider 6.5e9")

    # Run the queue. Once the operating points of every die are in, put the transients of the dies
    # that the model takes next. Once the fit's codes and vmid are in, put the runs at the band that
    # the search keeps for 6.5 GHz at the head of what is left.
    local index=0 target="" spec=() figures=() middle band vband offset dies="" die added=()
    while :; do
        if compgen -G "*.failed" > /dev/null; then
            fit_log "failed: $(ls -- *.failed | sed 's/\.failed$//' | xargs)"
            wait
            exit 1
        fi
        if [ -z "$dies" ] && [ -s dies.fig ] && [ -s phases.fig ]; then
            dies=$(die_seeds | awk '{ print $1; print $2; print $3 }' | sort -u -n | xargs)
            fit_log "the model's dies are seeds $dies"
            added=()
            for die in $dies; do added+=("die_$die seed_ladder die_$die 0.35 $die"); done
            queue=("${queue[@]:0:index}" "${added[@]}" "${queue[@]:index}")
        fi
        if [ -z "$target" ] && [ -s pump_0.35.fig ] && all_present $(for code in $basis; do echo "band_$code.fig"; done); then
            middle=$(figure pump_0.35 vmid)
            for code in $basis; do band_figures "band_$code" "$code"; done | band_lines /dev/null "" > search.lines
            target=$(band_search 6.5 "$middle" < search.lines)
            read -r band vband <<< "$target"
            fit_log "search at vmid = $middle V keeps band $band, which runs at 6.5 GHz at $vband V"
            offset=$(awk -v a="$head_start" -v b="$head" 'BEGIN { printf "%.5f", a - b }')
            local supply_low supply_high head_low head_high cold hot head_cold head_hot
            supply_low=$(awk -v v="$vdd" 'BEGIN { printf "%.4f", v - 0.0175 }')
            supply_high=$(awk -v v="$vdd" 'BEGIN { printf "%.4f", v + 0.0175 }')
            read -r cold hot <<< "$(drift_span "$temperature")"
            head_low=$(header_operating_point header_supply_low "$supply_low")
            head_high=$(header_operating_point header_supply_high "$supply_high")
            head_cold=$(header_operating_point header_cold "$vdd" "$cold")
            head_hot=$(header_operating_point header_hot "$vdd" "$hot")
            bias_operating_point bias_supply_low "$supply_low"
            bias_operating_point bias_supply_high "$supply_high"
            bias_operating_point bias_cold "$vdd" "$cold"
            bias_operating_point bias_hot "$vdd" "$hot"
            read -r head_low head_high head_cold head_hot <<< "$(awk -v o="$offset" -v list="$head_low $head_high $head_cold $head_hot" \
                'BEGIN { count = split(list, value, " "); for (i = 1; i <= count; i++) printf "%.5f ", value[i] + o }')"
            local estimate
            estimate=$(period_estimate "$period" "$band")
            queue=("${queue[@]:0:index}"
                "target oscillator_sweep target $band $(period_estimate "$period" "$band" 1.8) ${band_levels// /,},0.00"
                "supply_low oscillator_sweep supply_low $band $estimate $vband $supply_low - $head_low bias_supply_low.op"
                "supply_high oscillator_sweep supply_high $band $estimate $vband $supply_high - $head_high bias_supply_high.op"
                "cold oscillator_sweep cold $band $estimate $vband - $cold $head_cold bias_cold.op"
                "hot oscillator_sweep hot $band $estimate $vband - $hot $head_hot bias_hot.op"
                "header_low header_decay header_low $band $vband -0.05"
                "header_high header_decay header_high $band $vband 0.05"
                "${queue[@]:index}")
        fi
        if (( index < ${#queue[@]} )) && (( $(jobs -rp | wc -l) < fit_cores )); then
            read -r -a spec <<< "${queue[index]}"
            # Hold the dies until the nominal deck has given their start nodes and first pair, so
            # that every run starts them alike
            if [[ ${spec[0]} == die_* ]] && ! [ -s pump_0.35.fig ] && (( $(jobs -rp | wc -l) > 0 )); then
                wait -n || true
                continue
            fi
            fit_start "${spec[@]}"
            figures+=("${spec[0]}.fig")
            index=$((index + 1))
            continue
        fi
        if (( $(jobs -rp | wc -l) == 0 )); then
            break
        fi
        wait -n || true
    done
    if [ -z "$target" ]; then
        echo "fit: the band fit's codes or vmid are missing" >&2
        exit 1
    fi
    all_present "${figures[@]}" || { echo "fit: figures missing" >&2; exit 1; }

    fit_assemble "$file" "$band" "$vband" "$temperature"
    fit_log "fit_corner took $((SECONDS - started)) s of wall-clock time, table in $file"
)

# Check that no figure was missing and that every line of a table reads "name number unit  # source"
table_check() {
    if [ -e figures.missing ]; then
        echo "fit: figures are missing, $1 is not written" >&2
        exit 1
    fi
    awk '/^#/ || NF == 0 { next }
         { split($0, part, "#"); count = split(part[2], source, " "); fields = split(part[1], field, " ")
           if (fields != 3 || field[2] !~ /^-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$/ || count == 0 || seen[field[1]]++) {
               print "fit: bad line " NR " of " FILENAME ": " $0 > "/dev/stderr"; bad = 1 } }
         END { exit bad }' "$1"
}

# Tell whether every given file exists and is not empty
all_present() {
    local file
    for file in "$@"; do [ -s "$file" ] || return 1; done
}

# Print a sweep's frequencies as "code level GHz" lines
band_figures() {
    awk -v code="$2" '$1 ~ /^frequency_at_/ { sub(/^frequency_at_/, "", $1); print code, $1, $2 }' "$1.fig"
}

# Print a pump's current lines at every trim and level from the operating points of a seed, each
# name after the given prefix
fit_pump_lines() {
    local prefix=$1 seed=$2 source=$3 trim level
    for trim in $fit_trims; do
        for level in $fit_levels; do
            echo "${prefix}up_current_trim_${trim}_at_$level $(fit_die_current "$seed" "$trim" "$level" up_ua) uA  # $source, i_up at $level V, trim $trim"
            echo "${prefix}down_current_trim_${trim}_at_$level $(fit_die_current "$seed" "$trim" "$level" down_ua) uA  # $source, i_dn at $level V, trim $trim"
        done
    done
}

# Print the table lines of one mismatch seed under a die's name: its seed, its currents at every
# trim and level, and its zero-charge phase
die_lines() {
    local die=$1 seed=$2 at=$3 why=$4
    local points="pump_dies.sh operating points $at, seed $seed"
    echo "${die}_seed $seed seed  # $points, $why"
    fit_pump_lines "${die}_" "$seed" "$points"
    echo "${die}_zero_charge_phase $(figure "die_$seed" zero_charge_phase) ps  # fit.sh pump deck $at with the subcircuits of seed $seed, div after ref where the net charge per cycle is zero at 0.35 V, trim 01"
}

# Print the seeds of lowest and highest down current and of the largest |zero-charge phase|, then
# the largest |(up - down) / mean| in % with its seed and that phase in ps, all at trim 01 and 0.35 V
# over seeds 1 to fit_dies. The phases come from phases/phases.txt of pump_phases.sh, because most of
# a die's phase comes from the PFD's and the switches' edges, which the static currents miss.
die_seeds() {
    awk -v seeds="$fit_dies" '
        FILENAME == "phases/phases.txt" {
            if (FNR == 1 || $1 < 1 || $1 > seeds) next
            phases++
            if (phases == 1 || $2 * $2 > phase * phase) { phase = $2; phase_seed = $1; method = $3 }
            next
        }
        FNR == 1 || $1 < 1 || $1 > seeds || $2 != "01" || $3 + 0 != 0.35 { next }
        {
            share = 200 * ($4 - $5) / ($4 + $5); count++
            if (count == 1 || $5 < low) { low = $5; low_seed = $1 }
            if (count == 1 || $5 > high) { high = $5; high_seed = $1 }
            if (count == 1 || share * share > worst * worst) { worst = share; worst_seed = $1 }
        }
        END {
            if (count != seeds) { printf "fit: %d dies at trim 01 and 0.35 V, expected %d\n", count, seeds > "/dev/stderr"; exit 1 }
            if (phases != seeds) { printf "fit: %d zero-charge phases, expected %d\n", phases, seeds > "/dev/stderr"; exit 1 }
            if (method != "pair") { printf "fit: the largest zero-charge phase, of seed %s, is an estimate\n", phase_seed > "/dev/stderr"; exit 1 }
            printf "%s %s %s %.3f %s %.3f\n", low_seed, high_seed, phase_seed, worst, worst_seed, phase
        }' phases/phases.txt dies/currents.txt
}

# Compare a transient's currents at trim 01 and 0.35 V with the operating points of the die that it
# should run. The transient reads 100 to 200 ps into a one-sided pulse, in which vdum loses its
# current and the replica amplifier slews vbp, so its up current reads 2 to 7 % low by an amount
# that differs die by die. The sink does not depend on the replica loop, so the down current judges
# the die: the nominal die's gap may be up to fit_method_percent, and a mismatch die's gap must lie
# within fit_die_percent of the nominal die's, which a deck of another die would miss.
fit_method_percent=${fit_method_percent:-6}
fit_die_percent=${fit_die_percent:-1}
fit_die_check() {
    local name=$1 seed=$2
    awk -v name="$name" -v seed="$seed" -v method="$fit_method_percent" -v limit="$fit_die_percent" \
        -v up="$(figure "$name" up_current)" -v down="$(figure "$name" down_current)" \
        -v up_point="$(fit_die_current "$seed" 01 0.35 up_ua)" -v down_point="$(fit_die_current "$seed" 01 0.35 down_ua)" \
        -v up_nominal="$(figure pump_0.35 up_current)" -v down_nominal="$(figure pump_0.35 down_current)" \
        -v up_nominal_point="$(fit_die_current 0 01 0.35 up_ua)" -v down_nominal_point="$(fit_die_current 0 01 0.35 down_ua)" 'BEGIN {
        a = 100 * (up / up_point - 1); b = 100 * (down / down_point - 1)
        printf "fit: %s against the operating points of seed %s: i_up %.4f against %.4f uA (%+.2f %%), i_dn %.4f against %.4f uA (%+.2f %%)\n",
            name, seed, up, up_point, a, down, down_point, b > "/dev/stderr"
        if (seed == 0) {
            if (b * b <= method * method) exit 0
            printf "fit: the transient and the operating points of the nominal die part by more than %s %% in i_dn\n", method > "/dev/stderr"
            exit 1
        }
        a -= 100 * (up_nominal / up_nominal_point - 1); b -= 100 * (down_nominal / down_nominal_point - 1)
        if (b * b <= limit * limit) exit 0
        printf "fit: %s parts from its operating points by %+.2f %% in i_dn more than the nominal die, so it does not run the die of seed %s\n", name, b, seed > "/dev/stderr"
        exit 1 }' || exit 1
}

# Write the parameter table from the jobs' figures
fit_assemble() {
    local file=$1 band=$2 vband=$3 temperature=$4 at="at $corner" error worst
    local deck="fit.sh oscillator deck $at"

    # Find the dies of lowest and highest down current and of the largest zero-charge phase, and
    # check that the transients at trim 01 and 0.35 V ran the dies of the operating points
    local low_seed high_seed offset_seed mismatch_seed phase seed
    read -r low_seed high_seed offset_seed worst mismatch_seed phase <<< "$(die_seeds)"
    [ -n "$phase" ] || exit 1
    fit_log "lowest down current in seed $low_seed, highest in seed $high_seed, largest mismatch $worst % in seed $mismatch_seed, largest zero-charge phase $phase ps in seed $offset_seed, of seeds 1 to $fit_dies at trim 01 and 0.35 V"
    fit_die_check pump_0.35 0
    for seed in $(echo "$low_seed $high_seed $offset_seed" | xargs -n 1 | sort -u -n); do fit_die_check "die_$seed" "$seed"; done

    # Fit the bands and find the fit's error at the check codes
    {
        for line in band_*.fig; do band_figures "${line%.fig}" "$(sed 's/^band_//; s/\.fig$//' <<< "$line")"; done
        band_figures target "$band" | awk '$2 != "0.00"'
    } > bands.measured
    band_lines band.error "$deck" < bands.measured > /dev/null
    [ -s band.error ] || { echo "fit: no check code measured" >&2; exit 1; }
    error=$(cat band.error)
    fit_log "band fit's largest error at the measured check codes is ${error%% *} % (code ${error#* })"

    {
        echo "# Loop model parameters at $corner ($vdd V, $temperature C)"
        echo "# Generated by fit_corner in benches/fit.sh"
        echo "reference_frequency 250 MHz  # specification, the shared reference"
        echo "supply $vdd V  # corner $corner header"
        echo "temperature $temperature C  # corner $corner header"
        awk -v r="$(figure hold filter_resistance)" -v a="$(figure hold filter_c1)" -v b="$(figure hold filter_c2)" -v at="$at" 'BEGIN {
            printf "filter_resistance %.5g kohm  # fit.sh hold deck %s, R1 of the filter as netlisted\n", r / 1e3, at
            printf "filter_c1 %.5g pF  # fit.sh hold deck %s, C1 of the filter as netlisted\n", a * 1e12, at
            printf "filter_c2 %.5g pF  # fit.sh hold deck %s, C2 of the filter as netlisted\n", b * 1e12, at }'
        fit_pump_lines pump_ "0" "pump_dies.sh operating points $at, seed 0 (no mismatch)"
        echo "pump_mismatch_worst $worst %  # pump_dies.sh operating points $at, (i_up - i_dn) / mean at 0.35 V and trim 01, largest of seeds 1 to $fit_dies"
        echo "pump_mismatch_seed $mismatch_seed seed  # pump_dies.sh operating points $at, the seed of pump_mismatch_worst"
        die_lines low_die "$low_seed" "$at" "lowest i_dn at 0.35 V and trim 01 of seeds 1 to $fit_dies"
        die_lines high_die "$high_seed" "$at" "highest i_dn at 0.35 V and trim 01 of seeds 1 to $fit_dies"
        die_lines offset_die "$offset_seed" "$at" "largest |zero-charge phase| at 0.35 V and trim 01 of seeds 1 to $fit_dies in pump_phases.sh, $phase ps"
        echo "pfd_reset_delay $(figure pump_0.35 pfd_pulse) ps  # fit.sh pump deck $at, shortest up or dn pulse with ref and div in phase"
        echo "zero_charge_phase $(figure pump_0.35 zero_charge_phase) ps  # fit.sh pump deck $at, div after ref where the net charge per cycle is zero at 0.35 V"
        echo "divider_delay $(figure divider delay) ps  # fit.sh divider deck $at, clk_p rising to div rising at 6.5 GHz and N = 26 ($(figure divider to_prescaled) ps to prescaled, $(figure divider to_div) ps to div)"
        echo "vmid $(figure pump_0.35 vmid) V  # fit.sh pump deck $at, operating point"
        echo "hold_time_constant $(figure hold time_constant) ns  # fit.sh hold deck $at, slow tail of vctrl pulled from 0.20 V toward vmid"
        echo "hold_release_charge $(figure release charge) fC  # fit.sh release deck $at, mean of the first ten cycles after hold falls with ref and div in phase (first $(figure release first) fC, $(figure pump_0.35 charge_in_phase) fC in phase when running)"
        awk -v a="$(figure window_0_1 width)" -v b="$(figure window_0_-1 width)" -v c="$(figure window_1_1 width)" -v d="$(figure window_1_-1 width)" -v at="$at" 'BEGIN {
            printf "lock_window_narrow %.1f ps  # fit.sh lock window deck %s, mean of %.1f ps with up wider and %.1f ps with dn wider, ladder of 4 ps\n", (a + b) / 2, at, a, b
            printf "lock_window_wide %.1f ps  # fit.sh lock window deck %s, mean of %.1f ps with up wider and %.1f ps with dn wider, ladder of 20 ps\n", (c + d) / 2, at, c, d }'
        awk -v zero="$(figure target frequency_at_0.00)" -v middle="$(figure target frequency_at_0.35)" -v band="$band" -v at="$at" 'BEGIN {
            printf "vco_ratio_at_zero %.4f ratio  # fit.sh oscillator deck %s, f at vctrl = 0 V over f at 0.35 V in band %d\n", zero / middle, at, band }'
        echo "vco_band_for_target $band code  # fit.sh oscillator deck $at, the sequencer's search for 6.5 GHz at vmid, 6.5 GHz at $vband V"
        awk -v a="$(figure header_low offset_early)" -v b="$(figure header_low offset_late)" \
            -v c="$(figure header_high offset_early)" -v d="$(figure header_high offset_late)" -v band="$band" -v v="$vband" -v at="$at" 'BEGIN {
            slope_low = (b - a) / 3.5; slope_high = (d - c) / 3.5
            if (!(slope_low > slope_high)) { print "fit: the header runs do not decay toward each other" > "/dev/stderr"; exit 1 }
            printf "header_time_constant %.1f ns  # fit.sh oscillator deck %s, decay of the header gate with the ring running in band %d at %s V, started 50 mV either side of its settled value\n",
                -((c + d) / 2 - (a + b) / 2) / (slope_high - slope_low), at, band, v }'
        awk -v low="$(figure supply_low "frequency_at_$vband")" -v high="$(figure supply_high "frequency_at_$vband")" -v band="$band" -v v="$vband" -v at="$at" 'BEGIN {
            printf "supply_pushing %.3f GHz/V  # fit.sh oscillator deck %s, band %d at %s V, supply 17.5 mV either side of the corner\n", (high - low) / 0.035, at, band, v }'
        local cold hot
        read -r cold hot <<< "$(drift_span "$temperature")"
        awk -v low="$(figure cold "frequency_at_$vband")" -v high="$(figure hot "frequency_at_$vband")" -v band="$band" -v v="$vband" -v at="$at" \
            -v cold="$cold" -v hot="$hot" 'BEGIN {
            printf "temperature_drift %.3f MHz/K  # fit.sh oscillator deck %s, band %d at %s V, from %s to %s C\n", (high - low) / (hot - cold) * 1e3, at, band, v, cold, hot }'
        echo
        echo "# Band curves, frequency at vctrl from 0.20 to 0.50 V in steps of 50 mV"
        band_lines /dev/null "$deck" < bands.measured |
            sed "s/, fitted\$/, fitted from code 0, the single bits and code 127 (largest error ${error%% *} % at the measured check codes)/"
    } > "$file.part"
    table_check "$file.part"
    mv "$file.part" "$file"
}

# Measure what the loop bench's comparison needs for one band at one vctrl into FILE in
# SIGNOFF_DIR: the band's curve, the pump and its phase of zero charge at vctrl, and the PFD's and
# the divider's delays. The curve is swept in steps of 25 mV to 50 mV either side of vctrl, unless
# it is given as "level:GHz" points already measured at this corner, with the deck that measured
# them. The pump deck then presets the bias from SIGNOFF_DIR's bias_start.op where there is one.
fit_band() (
    set -euo pipefail
    local code=$1 vctrl=$2 file=$3 points=${4:-} source=${5:-fit.sh oscillator deck} started=$SECONDS
    local period levels level point queue at="at $corner"
    case $file in /*) ;; *) file=${SIGNOFF_DIR:?}/$file ;; esac
    local work=${SIGNOFF_DIR:?}/fit_band
    fit_tools
    rm -rf "$work"
    mkdir -p "$work"
    cd "$work"
    fit_log "band $code at $vctrl V, corner $corner, decks in $work"

    queue="pump pump_currents pump $vctrl
divider divider_delay divider 6.5e9"
    if [ -z "$points" ]; then
        header_start
        period=$("$measure/freq_measure" --table kick.txt --column "v(clk_pll)" --from 0.3e-9 | awk '$1 == "f_ghz" { printf "%.4e", 1e-9 / $3 }')
        [ -n "$period" ] || { echo "fit: no period in $work/kick.txt" >&2; exit 1; }
        levels=$(awk -v v="$vctrl" 'BEGIN { printf "%.4f,%.4f,%.4f,%.4f,%.4f", v - 0.05, v - 0.025, v, v + 0.025, v + 0.05 }')
        queue="band oscillator_sweep band $code $(period_estimate "$period" "$code") $levels
$queue"
    elif [ -s "$SIGNOFF_DIR/bias_start.op" ]; then
        cp "$SIGNOFF_DIR/bias_start.op" .
    fi
    fit_run_queue "$queue"
    if [ -z "$points" ]; then
        for level in ${levels//,/ }; do points+=" $level:$(figure band "frequency_at_$level")"; done
    fi

    {
        echo "# Band $code of the loop model at $corner ($vdd V)"
        echo "# Generated by fit_band in benches/fit.sh"
        for point in $points; do
            printf "band_%03d_at_%s %s GHz  # %s %s, measured\n" "$code" "${point%%:*}" "${point#*:}" "$source" "$at"
        done
        echo "pump_up_current $(figure pump up_current) uA  # fit.sh pump deck $at, i_up at $vctrl V, trim 01"
        echo "pump_down_current $(figure pump down_current) uA  # fit.sh pump deck $at, i_dn at $vctrl V, trim 01"
        echo "pfd_reset_delay $(figure pump pfd_pulse) ps  # fit.sh pump deck $at, shortest up or dn pulse with ref and div in phase"
        echo "zero_charge_phase $(figure pump zero_charge_phase) ps  # fit.sh pump deck $at, div after ref where the net charge per cycle is zero at $vctrl V"
        echo "divider_delay $(figure divider delay) ps  # fit.sh divider deck $at, clk_p rising to div rising at 6.5 GHz and N = 26"
    } > "$file.part"
    table_check "$file.part"
    mv "$file.part" "$file"
    fit_log "fit_band took $((SECONDS - started)) s of wall-clock time, table in $file"
)
