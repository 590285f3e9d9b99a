portile loop on behavioural blocks
* Design deck for the filter and pump current. The oscillator is a phase integrator
* with the gain measured on the transistor loop at tt (band 14, 0.30 to 0.40 V), the
* pump current that of the pump bench at tt, and the divider a comparator on its phase.
.param vdd=0.7 res_scale=1 cap_scale=1 wire_scale=1
.param fref=250e6 ndiv=26 icp=42u
.param f0=6.5e9 kvco=5.95e9 v0=0.35 vstart=0.35 terr=200p
.include ../../spice/filter.sp

* reference, delayed by the phase error
vref ref 0 pulse(0 {vdd} {2n + terr} 10p 10p {0.5/fref - 10p} {1/fref})

* oscillator phase in cycles, first divider edge at 2 ns
bphase 0 phase i = {f0} + {kvco}*(v(vctrl) - {v0})
cphase phase 0 1
.ic v(phase)={-2n*f0}

* divider edge once every N cycles
bdiv div 0 v = {vdd} * (v(phase)/{ndiv} - floor(v(phase)/{ndiv}) < 0.5 ? 1 : 0)

* phase-frequency detector
aref [ref div] [refd divd] adc
.model adc adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1p fall_delay=1p)
aup one refd zero rst up_d nc1 dff1
adn one divd zero rst dn_d nc2 dff1
.model dff1 d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
aone one pull
.model pull d_pullup
aand [up_d dn_d] rst and1
.model and1 d_and(rise_delay=30p fall_delay=1p)
azero zero low
.model low d_pulldown
aout [up_d dn_d] [up dn] dac
.model dac dac_bridge(out_low=0 out_high={vdd} t_rise=5p t_fall=5p)

* pump
bpump 0 vctrl i = {icp}*(v(up) - v(dn))/{vdd}
xfilter vctrl 0 zero filter
.ic v(vctrl)={vstart} v(zero)={vstart}

.tran 2p 400n uic
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata loop_behavioural.txt v(ref) v(div) v(vctrl)
.endc
.end
