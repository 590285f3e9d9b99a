#!/usr/bin/env bash
# Loop model and closed loop on transistors
set -euo pipefail

# The model bench fits and runs the model, and the loop bench runs the transistor loop
mode=${1:-loop}
case $mode in model|loop) ;; *) echo "loop: unknown mode $mode, expected model or loop" >&2; exit 2 ;; esac

root=$(pwd)
dir=${SIGNOFF_DIR:?run from signoff, or set SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST}
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}
vdd=${SIGNOFF_VDD:?}
corner=${SIGNOFF_CORNER:-tt}
measure=$root/build/measure/bin

target_ghz=6.5
ref_period=4n
phase_error=-2e-10
settle_error=2e-11
stop=400n
step=2p
prelude_cycles=1

# The whole PLL at 6.5 GHz needs 50 steps a cycle, so 3 ps. The settling run's oscillator is a phase
# integrator with no cycle to resolve, so its step follows the PFD's and pump's edges alone, capped
# at 2.5 ps. A cap of 5 ps moved the offset by 1 ps, and one of 10 ps or more stepped across those
# edges and aborted (doc/notes/loop-settling-step.md).
whole_step=3p
settle_cap=2.5p
program=6
swallow=2

# the levels above the leaf cells, in the order that ngspice needs
parents="vco prescaler program_counter swallow_counter divider clock_switch pll"
oscillator_parents="vco prescaler clock_switch"

models=$root/build/model/bin
for tool in $measure/loop_measure $measure/freq_measure $measure/correction_measure $models/model_rows $models/model_compare; do
    [ -x "$tool" ] || { echo "loop: $tool is missing, build it with make" >&2; exit 1; }
done

source "$root/benches/fit.sh"
source "$root/benches/noise.sh"

cd "$dir"
log() { echo "loop: $*" >&2; }

# Give the CPU seconds of this shell's finished child processes so far. Read them from /proc,
# because a command substitution runs in a subshell, whose own count of children starts at zero.
cpu_children() {
    awk -v hz="$(getconf CLK_TCK)" '{ sub(/^.*\) /, ""); printf "%.0f", ($14 + $15) / hz }' "/proc/${1:-$$}/stat"
}

# Print the bench's own CPU seconds with every finished child's, as a figure and in the log
report_cpu() {
    local total
    total=$(awk -v hz="$(getconf CLK_TCK)" '{ sub(/^.*\) /, ""); printf "%.0f", ($12 + $13 + $14 + $15) / hz }' "/proc/$$/stat")
    log "the bench took $total s of CPU"
    echo "cpu_seconds = $total"
}

# Fit the model at this corner from every block, and print its rows
if [ "$mode" = model ]; then
    cpu_start=$(cpu_children)
    fit_corner params.txt
    log "fit took $(( $(cpu_children) - cpu_start )) s of CPU"
    if [ "$corner" = tt ]; then
        cpu_start=$(cpu_children)
        noise_corner params.txt noise.txt
        log "noise estimate took $(( $(cpu_children) - cpu_start )) s of CPU"
        "$models/model_rows" params.txt noise.txt --spectra spectra.txt
    else
        "$models/model_rows" params.txt
    fi
    cpu_start=$(cpu_children)
    bash "$root/tb/model_cases.sh" "$dir/params.txt"
    log "relock and review cases took $(( $(cpu_children) - cpu_start )) s of CPU"
    report_cpu
    exit 0
fi

# Write a deck of the PLL at one band code, N = 26, from its title, extra lines and analysis
deck() {
    local name=$1 code=$2 body=$3
    {
        echo "portile $name"
        common "$code" "$parents"
        for bit in 0 1 2; do
            echo "rp$bit p$bit $( (( (program >> bit) & 1 )) && echo vbench || echo 0) 1k"
        done
        for bit in 0 1; do
            echo "rs$bit s$bit $( (( (swallow >> bit) & 1 )) && echo vbench || echo 0) 1k"
        done
        echo "rtrim1 trim1 0 1k"
        echo "rtrim0 trim0 vbench 1k"
        echo "rwide_sel wide_sel 0 1k"
        echo "clogic wide 0 1f"
        echo "xpll vdd 0 ref pd hold trim0 trim1 b0 b1 b2 b3 b4 b5 b6 p0 p1 p2 s0 s1 rstb sel_ref clk_tile on_ref clear wide_sel wide pll"
        echo "$body"
        echo ".end"
    } > "$name.sp"
}

# Clear of the lock window as the logic drives it, high from each falling edge of ref to the next rising edge
lock_clear() {
    local delay=$1
    echo "vclear_src clear_src 0 pulse(0 {vdd} {$delay+$ref_period/2} 20p 20p {$ref_period/2-20p} $ref_period)"
    echo "rclear clear_src clear_a 100"
    echo "xclear1 clear_a clear_b vbench 0 bench_inv"
    echo "xclear2 clear_b clear vbench 0 bench_inv"
}

# Run the PLL with vctrl forced, from a given code, into the table NAME.txt
forced_run() {
    local name=$1 code=$2 vctrl=$3 stop=$4
    deck "$name" "$code" "$(reference 0)
$(lock_clear 0)
rhold hold 0 1k
vforce xpll.vctrl 0 $vctrl
$(start_nodes "$code")
.tran $whole_step $stop uic
.control
set wr_singlescale
set wr_vecnames
save v(ref) v(xpll.clk_pll) v(xpll.div) v(xpll.xvco.head)
run
wrdata $name.txt v(ref) v(xpll.clk_pll) v(xpll.div) v(xpll.xvco.head)
.endc"
    [ -s "$name.txt" ] || simulate "$name"
}

# Run the oscillator with its loads and vctrl forced, and return its frequency in GHz after its
# first half, where the start from set node voltages has died away
frequency() {
    local stop=${4:-2.5n}
    oscillator_run "$1" "$2" "$3" "$stop"
    "$measure/freq_measure" --table "$1.txt" --column "v(clk_pll)" \
        --from "$(awk -v s="${stop%n}" 'BEGIN { print s / 2 * 1e-9 }')" | sed -n 's/^f_ghz = //p'
}

# Run the whole PLL with vctrl forced, into preset.f (oscillator), preset.div (first divider edge)
# and preset.ref (first reference edge, which the reference's drivers delay). The divider is released
# at 3 ns and gives its first edge a few tenths of a nanosecond later.
preset() {
    forced_run preset "$1" "$2" 4.5n
    "$measure/freq_measure" --table preset.txt --column "v(xpll.clk_pll)" --from 3e-9 > preset.f
    awk -v half="$(awk -v s="$vdd" 'BEGIN { print s / 2 }')" '
        NR > 2 && $1 > 1e-9 && last < half && $4 >= half { printf "first_rise_s = %.6e\n", time + (half - last) / ($4 - last) * ($1 - time); exit }
        { time = $1; last = $4 }' preset.txt > preset.div
    "$measure/freq_measure" --table preset.txt --column "v(ref)" > preset.ref
}

# Find the header filter's settled voltage, and start it below that by the kick that the ring's rails
# give it through the header's gate in the first nanosecond, which the filter would take
# microseconds to lose
header_start
log "header filter settles at $head V"
log "header filter starts at $head_start V"

# Find the band by the search rule of the sequencer, on the oscillator with its loads
cpu_start=$(cpu_children)
log "band search at $corner, target $target_ghz GHz"

# Keep the trial bit when the band still reaches the target. Each trial runs once the bit above it
# is decided, so that no run goes unread.
try_bit() {
    local trial=$((code | $1)) f
    f=$(frequency "search_$trial" "$trial" 0.35)
    log "code $trial runs at $f GHz"
    if awk -v f="$f" -v t="$target_ghz" 'BEGIN { exit !(f >= t) }'; then code=$trial; fi
}

# Decide the bits from the highest, then choose between the kept code and its slower neighbour
code=0
for bit in 64 32 16 8 4 2 1; do
    try_bit "$bit"
done
f_kept=$(frequency "search_$code" "$code" 0.35)
f_middle=$f_kept
if (( code < 127 )); then
    f_slower=$(frequency "search_$((code + 1))" "$((code + 1))" 0.35)
    if awk -v a="$f_kept" -v b="$f_slower" -v t="$target_ghz" 'BEGIN { exit !(t - b < a - t) }'; then
        code=$((code + 1))
        f_middle=$f_slower
    fi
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

log "search and gain took $(( $(cpu_children) - cpu_start )) s of CPU"

# Check the preset on the whole PLL, find the first divider edge after reset, and correct vctrl
# by the measured gain for what the PLL's own run gives at that point
cpu_start=$(cpu_children)
preset "$code" "$vstart"
f_preset=$(sed -n 's/^f_ghz = //p' preset.f)
first_div=$(sed -n 's/^first_rise_s = //p' preset.div)
ref_lag=$(sed -n 's/^first_rise_s = //p' preset.ref)
[ -n "$f_preset" ] && [ -n "$first_div" ] && [ -n "$ref_lag" ] || { echo "loop: no frequency or first edge in the preset run" >&2; exit 1; }
vcorrected=$(awk -v v="$vstart" -v f="$f_preset" -v t="$target_ghz" -v k="$kvco" 'BEGIN { printf "%.5f", v + (t - f) / k }')
log "preset runs at $f_preset GHz at $vstart V, first divider edge at $first_div s, vctrl corrected to $vcorrected V"

# The oscillator runs from the start, so at the corrected vctrl every edge before the first divider
# edge comes sooner in the ratio of the two frequencies
first_div=$(awk -v t="$first_div" -v f="$f_preset" -v g="$target_ghz" 'BEGIN { printf "%.6e", t * f / g }')
log "first divider edge at the corrected vctrl expected at $first_div s"
log "preset took $(( $(cpu_children) - cpu_start )) s of CPU"

# Find the pump's own nodes at its operating point, idle beside the bias and the oscillator at the
# corrected vctrl, into pump_start.op. The replica amplifier slews the up source's gate through its
# 2 pF at a few mV a nanosecond, and the stacks of the sink and the source take tens of nanoseconds
# to charge, so a start from 0 V moves vctrl through the first cycles (doc/notes/loop-pump-start.md).
cpu_start=$(cpu_children)
{
    echo "portile pump start"
    echo ".include $header"
    echo ".include $netlist"
    echo ".include $root/spice/vco.sp"
    echo ".option rshunt=1e10 itl1=500"
    echo "vdd vdd 0 {vdd}"
    echo "vctrl vctrl 0 $vcorrected"
    echo "xbias vdd 0 0 ib_pump ib_amp ib_vco vmid bias"
    echo "xpump vdd 0 0 vdd 0 vdd ib_pump ib_amp 0 vdd 0 vmid vctrl vctrl pump"
    echo "xvco vdd 0 vctrl ib_vco 0 0 0 0 0 0 0 clk_p clk_n clk_pll vco"
    echo ".ic v(xvco.p1)=0.6 v(xvco.n1)=0.2"
    # Start the bias from its own operating point, because at ff a change of 0.1 mV in vctrl decided
    # whether ngspice found this one from nothing (doc/notes/loop-operating-point-ff.md)
    bias_nodeset
    echo ".control"
    echo "op"
    echo "print all"
    echo ".endc"
    echo ".end"
} > pump_start.sp
ngspice -b pump_start.sp > pump_start.log 2>&1 || true
if grep -q -E "^Error|could not be simulated|interrupted due to error|simulation\(s\) aborted" pump_start.log; then
    echo "loop: no operating point for the pump, see $dir/pump_start.log" >&2
    exit 1
fi
awk '$1 ~ /^xpump\.[a-z0-9_]+$/ && $2 == "=" { printf "%s %s\n", substr($1, 7), $3 }' pump_start.log > pump_start.op
vbp=$(awk '$1 == "vbp" { print $2 }' pump_start.op)
[ -n "$vbp" ] || { echo "loop: no vbp in $dir/pump_start.log" >&2; exit 1; }
log "pump's operating point: $(wc -l < pump_start.op) nodes, up source gate at $vbp V"
log "pump's operating point took $(( $(cpu_children) - cpu_start )) s of CPU"

# Measure the pump and the divider for the comparison while the loop runs, into band.txt. The band's
# curve is the search's own runs of its code at 0.30, 0.35 and 0.40 V.
(
    self=$BASHPID
    fit_band "$code" "$vcorrected" band.txt "0.30:$f_low 0.35:$f_middle 0.40:$f_high" "loop bench's oscillator deck" 2> fit_band.log
    log "pump and divider for the comparison took $(cpu_children "$self") s of CPU"
) &
fitting=$!

# Run the model from the same band and first error as the transistor run, whose errors are in
# phase_error.txt unless given, and print its difference from that run
compare_model() {
    local run=$1 errors=${2:-phase_error.txt}
    wait $fitting || { tail -5 fit_band.log >&2; echo "loop: the pump or divider deck failed, see $dir/fit_band.log" >&2; exit 1; }
    {
        cat band.txt
        echo "reference_frequency 250 MHz  # specification, the shared reference"
        echo "supply $vdd V  # corner $corner header"
        echo "temperature ${SIGNOFF_TEMP:?} C  # corner $corner header"
        # Each value must carry the unit's prefix as its suffix, so that the number needs no factor
        for part in R1:filter_resistance:kohm:${SIGNOFF_RES_SCALE:?} C1:filter_c1:pF:${SIGNOFF_CAP_SCALE:?} C2:filter_c2:pF:$SIGNOFF_CAP_SCALE; do
            IFS=: read -r device name unit scale <<< "$part"
            awk -v device="$device" -v name="$name" -v unit="$unit" -v scale="$scale" -v corner="$corner" '
                $1 == device {
                    value = $4; gsub(/[{}]/, "", value); sub(/\*.*/, "", value)
                    number = value + 0; suffix = substr(value, length(value))
                    if (suffix != substr(unit, 1, 1)) exit 1
                    printf "%s %.5g %s  # spice/filter.sp %s at %s, times %s\n", name, number * scale, unit, device, corner, scale
                    found = 1
                }
                END { exit !found }' "$root/spice/filter.sp"
        done
        echo "vco_band_for_target $code code  # loop bench's band search at $corner"
    } > compare.txt
    log "model compared with the $run run, band $code"
    "$models/model_compare" compare.txt 26 "$errors"
}

# Give the reference source's delay that puts its first edge at an error of div less ref
ref_delay() {
    awk -v t="$first_div" -v e="$1" -v l="$ref_lag" 'BEGIN { printf "%.4e", t - e - l }'
}

# Write and run a deck of the whole PLL from the preset, with the reference at a given error. Its
# table prints times to 17 digits, because after a source's breakpoint ngspice can take steps near
# 1e-20 s, which ten digits print as one time (at ff, 31.18 ns into the ten-cycle run).
closed_run() {
    local name=$1 error=$2 stop=$3 run_step=$4 start=${5:-} delay
    delay=$(ref_delay "$error")
    deck "$name" "$code" "$(reference "$delay")
$(lock_clear "$delay")
rhold hold 0 1k
$(start_nodes "$code") v(xpll.vctrl)=$vcorrected v(xpll.zero)=$vcorrected v(xpll.xpump.vbp)=$vbp
$start
.tran $run_step $stop uic
.control
set wr_singlescale
set wr_vecnames
set numdgt=17
save v(ref) v(xpll.div) v(xpll.clk_pll) i(vdd) v(xpll.vctrl) v(xpll.xvco.head) v(wide)
run
wrdata $name.txt v(ref) v(xpll.div) v(xpll.clk_pll) i(vdd) v(xpll.vctrl) v(xpll.xvco.head) v(wide)
.endc"
    simulate "$name"
}

# Give the reference and the lock window's clear as piecewise-linear sources, one reference cycle a
# line, whose delay changes from one value to another at a given reference cycle
reference_step() {
    local before=$1 after=$2 cycle=$3 stop=$4
    awk -v a="$before" -v b="$after" -v k0="$cycle" -v stop="${stop%n}" -v vdd="$vdd" -v period="${ref_period%n}" '
        function source(name, node, offset,    k, d) {
            printf "%s %s 0 pwl(0 0\n", name, node
            for (k = 0; k <= cycles; k++) {
                d = (k < k0 ? a : b) + k * t + offset
                printf "+ %.6e 0 %.6e %s %.6e %s %.6e 0\n", d, d + edge, vdd, d + t / 2, vdd, d + t / 2 + edge
            }
            print "+ )"
        }
        BEGIN {
            t = period * 1e-9; edge = 20e-12; cycles = int(stop / period) + 1
            source("vref_src", "ref_src", 0)
            print "rref ref_src ref_a 100"
            print "xref1 ref_a ref_b vbench 0 bench_inv"
            print "xref2 ref_b ref vbench 0 bench_inv"
            print "cref ref 0 1f"
            source("vclear_src", "clear_src", t / 2)
            print "rclear clear_src clear_a 100"
            print "xclear1 clear_a clear_b vbench 0 bench_inv"
            print "xclear2 clear_b clear vbench 0 bench_inv"
        }'
}

# Write and run the settling deck: the bias, PFD, pump, filter and lock window as transistors, and
# the oscillator and divider as a phase integrator fitted at this corner. The frequency is the
# parabola through the oscillator's points at 0.30 and 0.40 V, moved by what the whole PLL's preset
# gives at its own point. The run starts from its operating point at the vctrl where the parabola
# gives the target, with the divider's first edge where the whole PLL's preset had it and the
# reference in phase with it, and the reference is delayed by the phase step after the prelude.
# Its table prints times to 17 digits, as the closed run's does.
settling_run() {
    local stop=$1 cap=$2 before after fit
    before=$(ref_delay 0)
    after=$(ref_delay "$phase_error")
    fit=$(awk -v a="$f_low" -v b="$f_high" -v p="$f_preset" -v v="$vstart" -v t="$target_ghz" 'BEGIN {
        shift = p - t; x0 = 0.30; y0 = a + shift; x1 = v; y1 = p; x2 = 0.40; y2 = b + shift
        c2 = ((y2 - y1) / (x2 - x1) - (y1 - y0) / (x1 - x0)) / (x2 - x0)
        c1 = (y1 - y0) / (x1 - x0) - c2 * (x0 + x1)
        c0 = y0 - c1 * x0 - c2 * x0 * x0
        printf "%.6e %.6e %.6e", c0 * 1e9, c1 * 1e9, c2 * 1e9 }')
    read -r f0 f1 f2 <<< "$fit"

    # Solve the parabola for the target by Newton's method from the corrected vctrl
    vsettle=$(awk -v c0="$f0" -v c1="$f1" -v c2="$f2" -v v="$vcorrected" -v t="$target_ghz" 'BEGIN {
        for (i = 0; i < 20; i++) v -= (c0 + c1 * v + c2 * v * v - t * 1e9) / (c1 + 2 * c2 * v)
        printf "%.6f", v }')
    local start_phase
    # Put the divider source's mid crossing where the reference source's ramp is half done, 10 ps
    # after its start, so that the two reach the PFD through like inverters in phase
    start_phase=$(awk -v f="$target_ghz" -v t="$first_div" -v l="$ref_lag" \
        'BEGIN { x = f * 1e9 * (t - l + 10e-12) / 26; printf "%.6f", x - int(x) }')
    log "settling run: f(v) = $f0 + $f1 v + $f2 v^2 Hz, $target_ghz GHz at $vsettle V, first divider edge at phase $start_phase of a period"
    {
        echo "portile settle"
        kit ""
        echo "rpd pd 0 1k"
        echo "rhold hold 0 1k"
        echo "rtrim1 trim1 0 1k"
        echo "rtrim0 trim0 vbench 1k"
        echo "rwide_sel wide_sel 0 1k"
        echo "clogic wide 0 1f"
        reference_step "$before" "$after" "$prelude_cycles" "$stop"
        echo "xbias vdd 0 pd ib_pump ib_amp ib_vco vmid bias"
        echo "rib_vco ib_vco vdd 30k"
        echo "xpfd vdd 0 ref div up upb dn dnb pfd"
        echo "xpump vdd 0 up upb dn dnb ib_pump ib_amp hold trim0 trim1 vmid vctrl zero pump"
        echo "xfilter vctrl 0 zero filter"
        echo "xlock vdd 0 up dn clear wide_sel wide lock_window"
        for net in ib_pump ib_amp ib_vco vmid div up upb dn dnb vctrl clear wide_sel wide; do
            echo "c$net $net 0 {1f*wire_scale}"
        done
        echo "* oscillator phase in cycles, and its divider through the bench's inverters"
        echo "bphase 0 phase i = 1n * ($f0 + $f1 * v(vctrl) + $f2 * v(vctrl) * v(vctrl))"
        echo "cphase phase 0 1n"
        echo "bdiv div_src 0 v = {vdd} / 2 * (1 + tanh(150 * (cos(2 * pi * (v(phase) / 26 - $start_phase - 2 / 26)) - cos(2 * pi * 2 / 26))))"
        echo "xdiv1 div_src div_b vbench 0 bench_inv"
        echo "xdiv2 div_b div vbench 0 bench_inv"
        echo "* start from the operating point with the phase and vctrl held, so that every internal node of"
        echo "* the pump and the bias begins settled"
        echo ".ic v(phase)=0 v(vctrl)=$vsettle"
        bias_nodeset
        awk 'BEGIN { printf ".nodeset" } { printf " v(xpump.%s)=%s", $1, $2 } END { printf "\n" }' pump_start.op
        # Guess the logic at rest too, because at ff the operating point failed without it at vctrl 0.357091 V
        # and converged at 0.35705 V (doc/notes/loop-operating-point-ff.md)
        echo ".nodeset v(up)=0 v(dn)=0 v(upb)=$vdd v(dnb)=$vdd v(wide)=0 v(div)=0 v(div_b)=$vdd v(ref)=0 v(ref_b)=$vdd v(clear)=0 v(clear_b)=$vdd"
        echo ".tran 2p $stop 0 $cap"
        echo ".control"
        echo "set wr_singlescale"
        echo "set wr_vecnames"
        echo "set numdgt=17"
        echo "save v(ref) v(div) v(phase) i(vdd) v(vctrl) v(wide)"
        echo "run"
        echo "wrdata settle.txt v(ref) v(div) v(phase) i(vdd) v(vctrl) v(wide)"
        echo ".endc"
        echo ".end"
    } > settle.sp
    simulate settle
}

# Print the figures of a lock measurement under the names that a row reads
lock_figures() {
    grep -E "^(locked|phase_offset_ps|settling_ps|phase_error_max_ps|missed_edges|count_min|count_max|ref_count_min|ref_count_max|cycles|flag_cycles) = " "$1"
}

echo "band_code = $code"
echo "vctrl_start = $vcorrected"
echo "kvco_ghz_per_v = $kvco"

# Choose the form of the closed loop. With the prelude, the whole 400 ns run on transistors takes
# more than the 30 minutes a corner at every corner (doc/notes/loop-cpu-time.md), so the settling
# run and ten cycles on transistors serve in its place, as the specification allows. LOOP_FORM=whole
# runs the whole loop on transistors, outside CI.
form=${LOOP_FORM:-two_run}
case $form in whole|two_run) ;; *) echo "loop: unknown LOOP_FORM $form, expected whole or two_run" >&2; exit 2 ;; esac

if [ "$form" = whole ]; then
    log "whole loop on transistors at $corner"
    cpu_start=$(cpu_children)
    closed_run loop "$phase_error" "$stop" "$step"
    cpu_loop=$(( $(cpu_children) - cpu_start ))
    log "loop run took $cpu_loop s of CPU"
    "$measure/loop_measure" --table loop.txt --ref "v(ref)" --div "v(xpll.div)" --osc "v(xpll.clk_pll)" \
        --supply-current "i(vdd)" --vdd "$vdd" --n 26 --flag "v(wide)" --phase-out phase_error.txt > loop.figures
    lock_figures loop.figures
    grep "^power_mw = " loop.figures
    echo "two_run = 0"
    echo "loop_cpu_s = $cpu_loop"
    compare_model whole
    report_cpu
    exit 0
fi

# Run the settling run beside ten reference cycles on transistors from div late. One side serves
# because the pump's own nodes start from their operating point, and div late is the side whose
# correction and the pump's switching kick have had the same sign at every corner
# (doc/notes/loop-first-correction-ff.md).
log "two runs at $corner: settling with a fitted oscillator and divider, and ten cycles on transistors"

# End each run 50 ps after the half period that follows its last judged reference edge, because the
# measurements skip an edge within half a period of the table's end. The settling run keeps the lock
# window of a run to $stop, and the ten-cycle run ends after its tenth edge.
period_s=$(awk -v p="${ref_period%n}" 'BEGIN { print p * 1e-9 }')
settle_stop=$(awk -v t="$first_div" -v e="$phase_error" -v p="$period_s" -v s="${stop%n}" 'BEGIN {
    first = t - e; last = first + int((s * 1e-9 - p / 2 - first) / p) * p
    printf "%.3fn", (last + p / 2 + 50e-12) * 1e9 }')
ten_stop=$(awk -v t="$first_div" -v e="$settle_error" -v p="$period_s" 'BEGIN { printf "%.3fn", (t - e + 9.5 * p + 50e-12) * 1e9 }')
log "settling run to $settle_stop, ten-cycle run to $ten_stop"
cpu_start=$(cpu_children)
(
    self=$BASHPID
    settling_run "$settle_stop" "$settle_cap"
    log "settling run took $(cpu_children "$self") s of CPU"
) &
settling=$!
(
    self=$BASHPID
    closed_run late "$settle_error" "$ten_stop" "$whole_step" "$(bias_nodes xpll.xpump pump_start.op)"
    log "ten cycles on transistors took $(cpu_children "$self") s of CPU"
) &
late=$!
wait $settling || exit 1
wait $late || exit 1
cpu_loop=$(( $(cpu_children) - cpu_start ))
log "the two runs took $cpu_loop s of CPU"

# Judge lock on the settling run
"$measure/loop_measure" --table settle.txt --ref "v(ref)" --div "v(div)" --phase "v(phase)" \
    --supply-current "i(vdd)" --vdd "$vdd" --n 26 --flag "v(wide)" --phase-out phase_error.txt > settle.figures

# Take the drift of vctrl over the first cycle, between the instants 0.1 ns before the first
# reference edge and a period later, where the step's first pulse has not begun
first_ref=$(awk 'NR == 2 { print $1 }' phase_error.txt)
start_drift=$(awk -v from="$first_ref" -v period="${ref_period%n}e-9" '
    NR == 1 { next }
    {
        for (i = 1; i <= 2; i++)
            if (!done[i] && $1 >= at[i] && NR > 2) {
                value[i] = last_v + (at[i] - last_t) / ($1 - last_t) * ($6 - last_v)
                done[i] = 1
            }
        last_t = $1; last_v = $6
    }
    BEGIN { at[1] = from - 0.1e-9; at[2] = from + period - 0.1e-9 }
    END { if (!done[1] || !done[2]) exit 1; printf "%.4f", 1e3 * (value[2] - value[1]) }' settle.txt) ||
    { echo "loop: no vctrl at the first cycle of $dir/settle.txt" >&2; exit 1; }
log "vctrl drifts by $start_drift mV over the first cycle, before the step"

# Keep the errors from the step on for the comparison
awk -v from="$first_ref" -v skip="$prelude_cycles" -v period="${ref_period%n}e-9" \
    'NR == 1 || $1 > from + (skip - 0.5) * period' phase_error.txt > phase_step.txt

# Judge the count and the sign of the correction on transistors
"$measure/correction_measure" --table late.txt --ref "v(ref)" --div "v(xpll.div)" --osc "v(xpll.clk_pll)" \
    --control "v(xpll.vctrl)" --supply-current "i(vdd)" --vdd "$vdd" --n 26 --cycles 10 > late.figures
log "ten cycles on transistors, div late: $(tr '\n' ' ' < late.figures)"

settled=$(sed -n 's/^locked = //p' settle.figures)
late_ok=$(sed -n 's/^corrects = //p' late.figures)
log "settling run: $(tr '\n' ' ' < settle.figures)"
echo "settling_run_locked = $settled"
echo "transistor_late_corrects = $late_ok"
lock_figures settle.figures | grep -v "^locked = "
echo "locked = $(( settled == 1 && late_ok == 1 ? 1 : 0 ))"
echo "power_mw = $(sed -n 's/^power_mw = //p' late.figures)"
echo "two_run = 1"
echo "loop_cpu_s = $cpu_loop"
compare_model settling phase_step.txt
echo "start_drift_mv = $start_drift"
report_cpu
