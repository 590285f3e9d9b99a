* Lock window bench
.param polarity=1 start=0 stride=5p sel=0

* supplies, one per block
vbias vdd_bias 0 {vdd}
vpfd vdd_pfd 0 {vdd}
vpump vdd_pump 0 {vdd}
vlock vdd_lock 0 {vdd}
vdrive vdd_drive 0 {vdd}

* controls
vpd pd 0 0
vhold hold 0 0
vtrim0 trim0 0 {vdd}
vtrim1 trim1 0 0

* wide_sel settles after the start, because the operating point at ff fails with it high
vsel wide_sel 0 pwl(0 0 0.5n 0 0.52n {sel*vdd})

* reference through a source resistance into an inverter
vref ref_src 0 pulse({vdd} 0 1n 20p 20p 1.98n 4n)
rref ref_src ref_gate 1k
NPref ref ref_gate vdd_drive vdd_drive pmos_rvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15
NNref ref ref_gate 0 0 nmos_rvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15

* divider output stepped by one offset a cycle after two cycles at zero
vdiv div_src 0 pwl(0 {vdd}
+ {1n+0} {vdd} {1n+0+20p} 0 {1n+0+1.92n} 0 {1n+0+1.94n} {vdd}
+ {5n+0} {vdd} {5n+0+20p} 0 {5n+0+1.92n} 0 {5n+0+1.94n} {vdd}
+ {9n+polarity*(start+0*stride)} {vdd} {9n+polarity*(start+0*stride)+20p} 0 {9n+polarity*(start+0*stride)+1.92n} 0 {9n+polarity*(start+0*stride)+1.94n} {vdd}
+ {13n+polarity*(start+1*stride)} {vdd} {13n+polarity*(start+1*stride)+20p} 0 {13n+polarity*(start+1*stride)+1.92n} 0 {13n+polarity*(start+1*stride)+1.94n} {vdd}
+ {17n+polarity*(start+2*stride)} {vdd} {17n+polarity*(start+2*stride)+20p} 0 {17n+polarity*(start+2*stride)+1.92n} 0 {17n+polarity*(start+2*stride)+1.94n} {vdd}
+ {21n+polarity*(start+3*stride)} {vdd} {21n+polarity*(start+3*stride)+20p} 0 {21n+polarity*(start+3*stride)+1.92n} 0 {21n+polarity*(start+3*stride)+1.94n} {vdd}
+ {25n+polarity*(start+4*stride)} {vdd} {25n+polarity*(start+4*stride)+20p} 0 {25n+polarity*(start+4*stride)+1.92n} 0 {25n+polarity*(start+4*stride)+1.94n} {vdd}
+ {29n+polarity*(start+5*stride)} {vdd} {29n+polarity*(start+5*stride)+20p} 0 {29n+polarity*(start+5*stride)+1.92n} 0 {29n+polarity*(start+5*stride)+1.94n} {vdd}
+ {33n+polarity*(start+6*stride)} {vdd} {33n+polarity*(start+6*stride)+20p} 0 {33n+polarity*(start+6*stride)+1.92n} 0 {33n+polarity*(start+6*stride)+1.94n} {vdd}
+ {37n+polarity*(start+7*stride)} {vdd} {37n+polarity*(start+7*stride)+20p} 0 {37n+polarity*(start+7*stride)+1.92n} 0 {37n+polarity*(start+7*stride)+1.94n} {vdd}
+ {41n+polarity*(start+8*stride)} {vdd} {41n+polarity*(start+8*stride)+20p} 0 {41n+polarity*(start+8*stride)+1.92n} 0 {41n+polarity*(start+8*stride)+1.94n} {vdd}
+ {45n+polarity*(start+9*stride)} {vdd} {45n+polarity*(start+9*stride)+20p} 0 {45n+polarity*(start+9*stride)+1.92n} 0 {45n+polarity*(start+9*stride)+1.94n} {vdd}
+ {49n+polarity*(start+10*stride)} {vdd} {49n+polarity*(start+10*stride)+20p} 0 {49n+polarity*(start+10*stride)+1.92n} 0 {49n+polarity*(start+10*stride)+1.94n} {vdd}
+ {53n+polarity*(start+11*stride)} {vdd} {53n+polarity*(start+11*stride)+20p} 0 {53n+polarity*(start+11*stride)+1.92n} 0 {53n+polarity*(start+11*stride)+1.94n} {vdd}
+ {57n+polarity*(start+12*stride)} {vdd} {57n+polarity*(start+12*stride)+20p} 0 {57n+polarity*(start+12*stride)+1.92n} 0 {57n+polarity*(start+12*stride)+1.94n} {vdd}
+ {61n+polarity*(start+13*stride)} {vdd} {61n+polarity*(start+13*stride)+20p} 0 {61n+polarity*(start+13*stride)+1.92n} 0 {61n+polarity*(start+13*stride)+1.94n} {vdd}
+ {65n+polarity*(start+14*stride)} {vdd} {65n+polarity*(start+14*stride)+20p} 0 {65n+polarity*(start+14*stride)+1.92n} 0 {65n+polarity*(start+14*stride)+1.94n} {vdd}
+ {69n+polarity*(start+15*stride)} {vdd} {69n+polarity*(start+15*stride)+20p} 0 {69n+polarity*(start+15*stride)+1.92n} 0 {69n+polarity*(start+15*stride)+1.94n} {vdd}
+ {73n+polarity*(start+16*stride)} {vdd} {73n+polarity*(start+16*stride)+20p} 0 {73n+polarity*(start+16*stride)+1.92n} 0 {73n+polarity*(start+16*stride)+1.94n} {vdd}
+ {77n+polarity*(start+17*stride)} {vdd} {77n+polarity*(start+17*stride)+20p} 0 {77n+polarity*(start+17*stride)+1.92n} 0 {77n+polarity*(start+17*stride)+1.94n} {vdd}
+ {81n+polarity*(start+18*stride)} {vdd} {81n+polarity*(start+18*stride)+20p} 0 {81n+polarity*(start+18*stride)+1.92n} 0 {81n+polarity*(start+18*stride)+1.94n} {vdd}
+ {85n+polarity*(start+19*stride)} {vdd} {85n+polarity*(start+19*stride)+20p} 0 {85n+polarity*(start+19*stride)+1.92n} 0 {85n+polarity*(start+19*stride)+1.94n} {vdd}
+ {89n+polarity*(start+20*stride)} {vdd} {89n+polarity*(start+20*stride)+20p} 0 {89n+polarity*(start+20*stride)+1.92n} 0 {89n+polarity*(start+20*stride)+1.94n} {vdd})
rdiv div_src div_gate 1k
NPdiv div div_gate vdd_drive vdd_drive pmos_rvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15
NNdiv div div_gate 0 0 nmos_rvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15

* clear from 100 ps after the reference's falling edge to 100 ps after its next rising edge
vclear clear_src 0 pulse({vdd} 0 3.1n 20p 20p 1.98n 4n)
rclear clear_src clear_gate 1k
NPclear clear clear_gate vdd_drive vdd_drive pmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15
NNclear clear clear_gate 0 0 nmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15

* blocks
xbias vdd_bias 0 pd ib_pump ib_amp ib_vco vmid bias
xpfd vdd_pfd 0 ref div up upb dn dnb pfd
xpump vdd_pump 0 up upb dn dnb ib_pump ib_amp hold trim0 trim1 vmid vctrl vctrl pump
xlock vdd_lock 0 up dn clear wide_sel wide lock_window

* oscillator header diode on ib_vco
NPvco ib_vco ib_vco vdd_drive vdd_drive pmos_rvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15

* control voltage held at the centre of the window
rforce vctrl vctrl_force 1
vforce vctrl_force 0 0.35

* sampling flip-flop's input on wide
NPsample sample wide vdd_drive vdd_drive pmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15
NNsample sample wide 0 0 nmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15
Csample sample 0 {0.15f*wire_scale}

* wires between blocks
Cref ref 0 {1f*wire_scale}
Cdiv div 0 {1f*wire_scale}
Cclear clear 0 {1f*wire_scale}
Cwide wide 0 {1f*wire_scale}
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
* Without the pump's inner nodes the operating point fails at ff with the lock window in place.
.nodeset v(xbias.vgn)=0.37 v(xbias.pg)=0.36 v(xpump.vbp)=0.4 v(xpump.vdum)=0.35
.nodeset v(xpump.sn)=0.25 v(xpump.sp)=0.5
.options method=trap
.control
set noaskquit
set all_ok = 1

* Each ladder cycle k has its reference edge at 9 ns + 4 ns k. Wide is read 50 ps before the
* reference's falling edge, where the logic samples it, and again 500 ps after the rising edge of clear.
foreach sel 0 1
 foreach polarity 1 -1
  if $sel = 0
    alterparam start=0
    alterparam stride=5p
    set width = narrow
  else
    alterparam start=0.4n
    alterparam stride=30p
    set width = wide
  end
  if $polarity = 1
    set side = up
  else
    set side = dn
  end
  set setting = {$width}_{$side}
  alterparam sel=$sel
  alterparam polarity=$polarity
  echo "lock window: $setting"
  reset
  tran 2p 94n 0 1.7p
  meas tran supply find v(vdd_lock) at=1n
  let half = supply / 2
  let narrowest = 1e6
  let widest_clear = -1e6
  let sets = 0
  let uncleared = 0
  let k = 0
  while k le 20
    let tk = 9n + 4n * k
    let tw = tk - 1.5n
    meas tran t_up when v(up)=$&half rise=1 td=$&tw
    meas tran t_dn when v(dn)=$&half rise=1 td=$&tw
    let tr = tk + 1.95n
    meas tran w_read find v(wide) at=$&tr
    let tr = tk + 2.6n
    meas tran w_clear find v(wide) at=$&tr
    let diff_signed = 1e12 * (t_dn - t_up)
    let diff_ps = abs(diff_signed)
    let is_set = w_read gt half
    echo "lock window: $setting cycle $&k dn after up by $&diff_signed ps, wide $&is_set"
    if is_set
      let sets = sets + 1
      if diff_ps lt narrowest
        let narrowest = diff_ps
      end
    else
      if diff_ps gt widest_clear
        let widest_clear = diff_ps
      end
    end
    if w_clear gt half
      let uncleared = uncleared + 1
    end
    let k = k + 1
  end

  * the window must split the ladder once, inside its range, and every set must be cleared
  * The narrow width must clear a locked error with mismatch (15 ps) and catch a 0.5 % slip within three cycles (60 ps).
  * The wide width must pass the modulator's steps of two periods at 3.25 GHz (615 ps) and stay within 1 ns.
  if $sel = 0
    let lowest = 15
    let highest = 60
  else
    let lowest = 615
    let highest = 1000
  end
  let ordered = (sets gt 0) & (narrowest gt widest_clear)
  let cleared = (sets gt 0) & (uncleared eq 0)
  let in_range = (widest_clear ge lowest) & (narrowest le highest)
  echo "width_{$setting}_ps = $&narrowest"
  echo "below_{$setting}_ps = $&widest_clear"
  echo "ordered_$setting = $&ordered"
  echo "cleared_$setting = $&cleared"
  echo "in_range_$setting = $&in_range"
  if (ordered eq 0) | (cleared eq 0) | (in_range eq 0)
    set all_ok = 0
  end
 end
end
echo "lock_window_ok = $all_ok"
echo "lock window: done"
.endc
.end
