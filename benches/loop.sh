#!/usr/bin/env bash
# Closed loop on transistors
set -euo pipefail

root=$(pwd)
dir=${SIGNOFF_DIR:?run from signoff, or set SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST}
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}
vdd=${SIGNOFF_VDD:?}
corner=${SIGNOFF_CORNER:-tt}
measure=$root/build/measure/bin

target_ghz=6.5
ref_period=4n
phase_error=2e-10
stop=400n
step=2p
program=6
swallow=2

# the levels above the leaf cells, in the order that ngspice needs
parents="vco prescaler program_counter swallow_counter divider clock_switch pll"

for tool in loop_measure freq_measure; do
    [ -x "$measure/$tool" ] || { echo "loop: $measure/$tool is missing, build it with make" >&2; exit 1; }
done

cd "$dir"
log() { echo "loop: $*" >&2; }

# Give the start of a transient that begins from these node voltages, not from an operating point.
# The latches of the divider and the switch leave ngspice no operating point at some corners, so
# every run starts from the supplies, the ring's six nodes, the header filter and the band
# capacitors' bottom plates, which are all slow or bistable.
start_nodes() {
    local code=$1 nodes="v(vdd)=$vdd v(vbench)=$vdd v(xpll.xvco.head)=$head_start"
    local stage node bank level plate
    for stage in p1:1p:0.6 n1:1n:0.1 p2:2p:0.1 n2:2n:0.6 p3:3p:0.6 n3:3n:0.1; do
        IFS=: read -r node bank level <<< "$stage"
        nodes="$nodes v(xpll.xvco.$node)=$level"
        for bit in 0 1 2 3 4 5 6; do
            # Start an open capacitor's plate where the ring's mean of about 0.35 V leaves it
            plate=$(awk -v v="$level" -v d="$vdd" 'BEGIN { printf "%.3f", v + d - 0.35 }')
            (( (code >> bit) & 1 )) && plate=0
            nodes="$nodes v(xpll.xvco.xbank$bank.s$bit)=$plate"
        done
    done
    echo ".ic $nodes"
}

# Write a deck of the PLL at one band code, N = 26, from its title, extra lines and analysis
deck() {
    local name=$1 code=$2 body=$3
    {
        echo "portile $name"
        echo ".include $header"
        echo ".include $netlist"
        for part in $parents; do echo ".include $root/spice/$part.sp"; done
        echo ".option method=trap rshunt=1e10 itl1=500 klu"
        echo ".subckt bench_inv a y vdd vss"
        echo "Nn y a vss vss nmos_rvt nfin=4 l=20n asej=4.4e-15 adej=4.4e-15"
        echo "Np y a vdd vdd pmos_rvt nfin=4 l=20n asej=4.4e-15 adej=4.4e-15"
        echo ".ends bench_inv"
        echo "vdd vdd 0 {vdd}"
        echo "vbench vbench 0 {vdd}"
        local index=0
        for bit in b0 b1 b2 b3 b4 b5 b6; do
            if (( (code >> index) & 1 )); then echo "r$bit $bit vbench 1k"; else echo "r$bit $bit 0 1k"; fi
            index=$((index + 1))
        done
        for bit in 0 1 2; do
            echo "rp$bit p$bit $( (( (program >> bit) & 1 )) && echo vbench || echo 0) 1k"
        done
        for bit in 0 1; do
            echo "rs$bit s$bit $( (( (swallow >> bit) & 1 )) && echo vbench || echo 0) 1k"
        done
        echo "rpd pd 0 1k"
        echo "rtrim1 trim1 0 1k"
        echo "rtrim0 trim0 vbench 1k"
        echo "rsel sel_ref 0 1k"
        echo "vrstb rstb_src 0 pwl(0 0 1n 0 1.02n {vdd})"
        echo "rrstb rstb_src rstb 200"
        echo "xpll vdd 0 ref pd hold trim0 trim1 b0 b1 b2 b3 b4 b5 b6 p0 p1 p2 s0 s1 rstb sel_ref clk_tile on_ref pll"
        echo "ctile clk_tile 0 20f"
        echo "con_ref on_ref 0 1f"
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
    ngspice -b "$name.sp" > "$name.log" 2>&1 || true
    if grep -q -E "^Error|simulation\(s\) aborted|Timestep too small|interrupted due to error|could not be simulated" "$name.log" || ! [ -s "$name.txt" ]; then
        echo "loop: ngspice failed in $name, see $dir/$name.log" >&2
        exit 1
    fi
}

# Run the PLL with vctrl forced, from a given code, into the table NAME.txt
forced_run() {
    local name=$1 code=$2 vctrl=$3 stop=$4
    deck "$name" "$code" "$(reference 0)
rhold hold 0 1k
vforce xpll.vctrl 0 $vctrl
$(start_nodes "$code")
.tran 1p $stop uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata $name.txt v(xpll.clk_pll) v(xpll.div) v(xpll.xvco.head)
.endc"
    [ -s "$name.txt" ] || simulate "$name"
}

# Run the oscillator with vctrl forced, and return its frequency in GHz
frequency() {
    forced_run "$1" "$2" "$3" "${4:-6n}"
    "$measure/freq_measure" --table "$1.txt" --column "v(xpll.clk_pll)" --from 3e-9 | sed -n 's/^f_ghz = //p'
}

# Find the header filter's settled voltage from the operating point of the bias and the oscillator
{
    echo "portile header bias"
    echo ".include $header"
    echo ".include $netlist"
    echo ".include $root/spice/vco.sp"
    echo ".option rshunt=1e10 itl1=500"
    echo "vdd vdd 0 {vdd}"
    echo "vctrl vctrl 0 0.35"
    echo "xbias vdd 0 0 ib_pump ib_amp ib_vco vmid bias"
    echo "rpump ib_pump vdd 100k"
    echo "ramp ib_amp vdd 100k"
    echo "xvco vdd 0 vctrl ib_vco 0 0 0 0 0 0 0 clk_p clk_n clk_pll vco"
    echo ".ic v(xvco.p1)=0.6 v(xvco.n1)=0.2"
    echo ".control"
    echo "op"
    echo "let head = v(xvco.head)"
    echo "print head"
    echo ".endc"
    echo ".end"
} > header_bias.sp
ngspice -b header_bias.sp > header_bias.log 2>&1 || true
head=$(sed -n 's/^head = //p' header_bias.log)
if [ -z "$head" ] || grep -q "could not be simulated" header_bias.log; then
    echo "loop: no operating point for the header bias, see $dir/header_bias.log" >&2
    exit 1
fi
log "header filter settles at $head V"

# Start the header filter below its settled value by the kick that the ring's rails give it
# through the header's gate in the first nanosecond, which the filter would take microseconds to lose
head_start=$head
forced_run kick 0 0.35 1n
head_start=$(awk -v h="$head" 'NR > 1 { last = $4 } END { printf "%.5f", 2 * h - last }' kick.txt)
log "header filter starts at $head_start V"

# Find the band by the search rule of the sequencer
log "band search at $corner, target $target_ghz GHz"
code=0
for bit in 64 32 16 8 4 2 1; do
    trial=$((code | bit))
    f=$(frequency "search_$trial" "$trial" 0.35)
    log "code $trial runs at $f GHz"
    if awk -v f="$f" -v t="$target_ghz" 'BEGIN { exit !(f >= t) }'; then code=$trial; fi
done
f_kept=$(frequency "search_$code" "$code" 0.35)
if (( code < 127 )); then
    f_slower=$(frequency "search_$((code + 1))" "$((code + 1))" 0.35)
    code=$(awk -v c="$code" -v a="$f_kept" -v b="$f_slower" -v t="$target_ghz" 'BEGIN { print (t - b < a - t) ? c + 1 : c }')
fi
log "band code $code"

# Interpolate vctrl for the target between two points of the window
frequency vctrl_low "$code" 0.30 > vctrl_low.f &
low=$!
frequency vctrl_high "$code" 0.40 > vctrl_high.f &
high=$!
wait $low
wait $high
f_low=$(cat vctrl_low.f)
f_high=$(cat vctrl_high.f)
vstart=$(awk -v a="$f_low" -v b="$f_high" -v t="$target_ghz" 'BEGIN { printf "%.4f", 0.30 + 0.10 * (t - a) / (b - a) }')
kvco=$(awk -v a="$f_low" -v b="$f_high" 'BEGIN { printf "%.3f", (b - a) / 0.10 }')
log "vctrl $vstart V, gain $kvco GHz/V"

# Check the preset and find the first divider edge after reset
f_preset=$(frequency preset "$code" "$vstart" 9n)
first_div=$("$measure/freq_measure" --table preset.txt --column "v(xpll.div)" --from 1e-9 | sed -n 's/^first_rise_s = //p')
[ -n "$first_div" ] || { echo "loop: no divider edge in the preset run" >&2; exit 1; }
log "preset runs at $f_preset GHz, first divider edge at $first_div s"

# Close the loop
deck loop "$code" "$(reference "$(awk -v t="$first_div" -v e="$phase_error" 'BEGIN { printf "%.4e", t + e }')")
rhold hold 0 1k
$(start_nodes "$code") v(xpll.vctrl)=$vstart v(xpll.xfilter.zero)=$vstart
.tran $step $stop uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata loop.txt v(ref) v(xpll.div) v(xpll.clk_pll) i(vdd) v(xpll.vctrl) v(xpll.xvco.head)
.endc"
start=$(date +%s)
simulate loop
log "loop run took $(( $(date +%s) - start )) s"

"$measure/loop_measure" --table loop.txt --ref "v(ref)" --div "v(xpll.div)" --osc "v(xpll.clk_pll)" \
    --supply-current "i(vdd)" --vdd "$vdd" --n 26 --phase-out phase_error.txt
echo "band_code = $code"
echo "vctrl_start = $vstart"
echo "kvco_ghz_per_v = $kvco"
