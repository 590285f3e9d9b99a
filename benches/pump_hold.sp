* Charge pump release from hold
.param off=0 trel=39n

* supplies, one per block
vbias vdd_bias 0 {vdd}
vpfd vdd_pfd 0 {vdd}
vpump vdd_pump 0 {vdd}
vdrive vdd_drive 0 {vdd}

* controls
vpd pd 0 0
vtrim0 trim0 0 {vdd}
vtrim1 trim1 0 0

* hold through a source resistance into an inverter, falling at trel
vhold hold_src 0 pwl(0 0 {trel} 0 {trel+20p} {vdd})
rhold hold_src hold_gate 1k
NPhold hold hold_gate vdd_drive vdd_drive pmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15
NNhold hold hold_gate 0 0 nmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15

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
xpump vdd_pump 0 up upb dn dnb ib_pump ib_amp hold trim0 trim1 vmid vctrl zero pump
xfilter vctrl vfilter zero filter

* oscillator header diode on ib_vco
NPvco ib_vco ib_vco vdd_drive vdd_drive pmos_rvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15

* pump current into the filter, sensed at its ground, which carries the charge of both of its pins
vsense vfilter 0 0

* wires between blocks
Cref ref 0 {1f*wire_scale}
Cdiv div 0 {1f*wire_scale}
Chold hold 0 {1f*wire_scale}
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
.nodeset v(xbias.vgn)=0.37 v(xbias.pg)=0.36 v(xpump.vbp)=0.4
.options method=trap
.control
set noaskquit
set worst_all = 0
set fail_all = 0

* Each cycle's charge runs from 2 ns before a reference edge to 2 ns after it. The first window opens at the release.
* Cycles 21 to 30 after the release give the settled charge that the first ten must match.
foreach o 0 20 -20
  if $o lt 0
    let mag = -$o
    set tag = m$&mag
  else
    set tag = p$o
  end
  echo "pump hold: offset $o ps, release at 39 ns"
  alterparam off={$o*1p}
  reset
  tran 2p 160n 0 1.7p
  meas tran vbp_hold avg v(xpump.vbp) from=31n to=39n
  meas tran vbp_run avg v(xpump.vbp) from=151n to=159n
  meas tran vbp_early avg v(xpump.vbp) from=39n to=43n
  meas tran vctrl_rel find v(vctrl) at=39n
  let settled = 0
  let k = 21
  while k le 30
    let t1 = 39n + (k - 1) * 4n
    let t2 = t1 + 4n
    meas tran q integ i(vsense) from=$&t1 to=$&t2
    let settled = settled + q / 10
    let k = k + 1
  end
  let settled_fc = 1e15 * settled
  echo "hold_settled_fc_$tag = $&settled_fc"
  let worst = 0
  let k = 1
  while k le 10
    let t1 = 39n + (k - 1) * 4n
    let t2 = t1 + 4n
    meas tran q integ i(vsense) from=$&t1 to=$&t2
    let q_fc = 1e15 * q
    let dev = abs(q_fc - settled_fc)
    if dev gt worst
      let worst = dev
    end
    echo "hold_q{$&k}_fc_$tag = $&q_fc"
    let k = k + 1
  end
  let step_mv = 1e3 * (vbp_hold - vbp_run)
  let early_mv = 1e3 * (vbp_early - vbp_run)
  echo "vbp_hold_v_$tag = $&vbp_hold"
  echo "vbp_run_v_$tag = $&vbp_run"
  echo "vbp_step_mv_$tag = $&step_mv"
  echo "vbp_first_cycle_mv_$tag = $&early_mv"
  echo "hold_worst_fc_$tag = $&worst"
  if worst gt $worst_all
    set worst_all = "$&worst"
  end
end

* Every one of the first ten cycles must be within 0.1 fC of the settled charge, which is 2.5 ps of phase at 40 uA.
let worst_all = $worst_all
let hold_match = worst_all le 0.1
echo "hold_worst_fc = $&worst_all"
echo "hold_match = $&hold_match"
echo "pump hold: done"
.endc
.end
