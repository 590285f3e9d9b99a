* Charge pump bench
.param off=0 vforce=0.35 rforce=1 vstart={vdd}

* supplies, one per block
vbias vdd_bias 0 pwl(0 {vstart} 1n {vdd})
vpfd vdd_pfd 0 {vdd}
vpump vdd_pump 0 {vdd}
vdrive vdd_drive 0 {vdd}

* controls
vpd pd 0 0
vhold hold 0 0
vtrim0 trim0 0 {vdd}
vtrim1 trim1 0 0

* clocks through a source resistance into inverters
vref ref_src 0 pulse({vdd} 0 1n 20p 20p 2n 4n)
rref ref_src ref_gate 1k
NPref ref ref_gate vdd_drive vdd_drive pmos_rvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15
NNref ref ref_gate 0 0 nmos_rvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15
vdiv div_src 0 pulse({vdd} 0 {1n+off} 20p 20p 1.9n 4n)
rdiv div_src div_gate 1k
NPdiv div div_gate vdd_drive vdd_drive pmos_rvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15
NNdiv div div_gate 0 0 nmos_rvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15

* blocks
xbias vdd_bias 0 pd ib_pump ib_amp ib_vco vmid bias
xpfd vdd_pfd 0 ref div up upb dn dnb pfd
xpump vdd_pump 0 up upb dn dnb ib_pump ib_amp hold trim0 trim1 vmid vctrl pump
xfilter vctrl 0 filter

* oscillator header diode on ib_vco
NPvco ib_vco ib_vco vdd_drive vdd_drive pmos_rvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15

* control voltage forced through rforce
rforce vctrl vctrl_force {rforce}
vforce vctrl_force 0 {vforce}

* wires between blocks
Cref ref 0 {1f*wire_scale}
Cdiv div 0 {1f*wire_scale}
Cup up 0 {1f*wire_scale}
Cupb upb 0 {1f*wire_scale}
Cdn dn 0 {1f*wire_scale}
Cdnb dnb 0 {1f*wire_scale}
Cib_pump ib_pump 0 {1f*wire_scale}
Cib_amp ib_amp 0 {1f*wire_scale}
Cib_vco ib_vco 0 {1f*wire_scale}
Cvmid vmid 0 {1f*wire_scale}
Cvctrl vctrl 0 {1f*wire_scale}

* help the operating point find the running bias and amplifier
.nodeset v(xbias.vgn)=0.37 v(xbias.pg)=0.36 v(xpump.vbp)=0.4 v(xpump.vdum)={vforce}
.options method=trap
.control
set noaskquit
setplot new
set results = $curplot
let offsets = vector(9)
let charges = vector(9)

* start the bias from all-zero nodes with the supply ramped
echo "pump bench: bias start-up from zero"
alterparam vstart=0
reset
tran 2p 60n 0 1.7p uic
meas tran ivco_end avg i(vdrive) from=50n to=58n
meas tran vmid_end avg v(vmid) from=50n to=58n
let start_ok = (abs(ivco_end) gt 5e-6) & (vmid_end gt 0.25)
echo "bias_starts = $&start_ok"
alterparam vstart={vdd}

* read the bias operating point
echo "pump bench: operating point"
reset
op
echo "vmid_v = $&v(vmid)"

* take each current from the slope of charge against offset
* One-sided pulses of 100 to 200 ps, as in acquisition, so that turn-on and reset overlap cancel.
echo "pump bench: currents over the window"
foreach vc 0.20 0.35 0.50
  alterparam vforce=$vc
  foreach o 100 200
    alterparam off={$o*1p}
    reset
    tran 2p 13n 0 1.7p
    meas tran q integ i(vforce) from=8.5n to=12.5n
    set qup_$o = $&q
    alterparam off={-$o*1p}
    reset
    tran 2p 13n 0 1.7p
    meas tran q integ i(vforce) from=8.5n to=12.5n
    set qdn_$o = $&q
  end
  let up_ua = 1e16 * ($qup_200 - $qup_100)
  let dn_ua = 1e16 * ($qdn_100 - $qdn_200)
  let mismatch = 200 * (up_ua - dn_ua) / (up_ua + dn_ua)
  echo "i_up_ua_$vc = $&up_ua"
  echo "i_dn_ua_$vc = $&dn_ua"
  echo "mismatch_pct_$vc = $&mismatch"
end
alterparam vforce=0.35

* sweep small offsets around zero phase error
echo "pump bench: charge per cycle near zero offset"
set k = 0
foreach o -40 -20 -10 -5 0 5 10 20 40
  alterparam off={$o*1p}
  reset
  tran 2p 13n 0 1.7p
  meas tran q integ i(vforce) from=8.5n to=12.5n
  set qv = $&q
  if $o = 0
    meas tran up_rise when v(up)=0.35 rise=3
    meas tran up_fall when v(up)=0.35 fall=3
    meas tran dn_rise when v(dn)=0.35 rise=3
    meas tran dn_fall when v(dn)=0.35 fall=3
    let width_ps = 1e12 * min(vector(1) + up_fall - up_rise, vector(1) + dn_fall - dn_rise)
    echo "pfd_min_pulse_ps = $&width_ps"
  end
  setplot $results
  let offsets[$k] = $o
  let charges[$k] = 1e15 * $qv
  let k = $k + 1
  set k = "$&k"
end
setplot $results
print offsets charges

* interpolate the offset of zero net charge
let spo = 0
let j = 0
while j lt 8
  if (charges[j] le 0) & (charges[j+1] gt 0)
    let spo = offsets[j] - charges[j] * (offsets[j+1] - offsets[j]) / (charges[j+1] - charges[j])
  end
  let j = j + 1
end
let gain_near = (charges[5] - charges[3]) / 10
let gain_far = (charges[8] - charges[7]) / 20
let gain_ratio = gain_near / gain_far
echo "static_offset_ps = $&spo"
echo "charge_gain_near_fc_per_ps = $&gain_near"
echo "charge_gain_far_fc_per_ps = $&gain_far"
echo "dead_zone_gain_ratio = $&gain_ratio"
set spo_value = $&spo

* hold the ref-to-div offset at the static offset, the filter tied only through 1 Mohm
echo "pump bench: ripple at lock"
alterparam off={$spo_value*1p}
alterparam rforce=1Meg
reset
tran 2p 60n 0 1.7p
meas tran vmax max v(vctrl) from=52n to=56n
meas tran vmin min v(vctrl) from=52n to=56n
meas tran vavg1 avg v(vctrl) from=44n to=48n
meas tran vavg2 avg v(vctrl) from=52n to=56n
meas tran ibias avg i(vbias) from=40n to=56n
meas tran ipfd avg i(vpfd) from=40n to=56n
meas tran ipump avg i(vpump) from=40n to=56n
let ripple_mv = (vmax - vmin) * 1e3
let drift_mv_per_cycle = (vavg2 - vavg1) * 1e3 / 2
let bias_ua = -ibias * 1e6
let pfd_ua = -ipfd * 1e6
let pump_ua = -ipump * 1e6
echo "ripple_mv = $&ripple_mv"
echo "drift_mv_per_cycle = $&drift_mv_per_cycle"
echo "supply_bias_ua = $&bias_ua"
echo "supply_pfd_ua = $&pfd_ua"
echo "supply_pump_ua = $&pump_ua"
echo "pump bench: done"
.endc
.end
