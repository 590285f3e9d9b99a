* VCO band sweep

* supply, bias and control
Vsupply vdd 0 {vdd}
Ibias ib 0 10u
.param vc=0.35
Vcontrol vctrl_source 0 {vc}
Rcontrol vctrl_source vctrl 1k

* band code
.param code=0
.param bit0={floor(code/1)-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)} bit5={floor(code/32)-2*floor(code/64)}
.param bit6={floor(code/64)-2*floor(code/128)}
Vbit0 b0_source 0 {bit0*vdd}
Vbit1 b1_source 0 {bit1*vdd}
Vbit2 b2_source 0 {bit2*vdd}
Vbit3 b3_source 0 {bit3*vdd}
Vbit4 b4_source 0 {bit4*vdd}
Vbit5 b5_source 0 {bit5*vdd}
Vbit6 b6_source 0 {bit6*vdd}
Rbit0 b0_source b0 1k
Rbit1 b1_source b1 1k
Rbit2 b2_source b2 1k
Rbit3 b3_source b3 1k
Rbit4 b4_source b4 1k
Rbit5 b5_source b5 1k
Rbit6 b6_source b6 1k

* oscillator
Xvco vdd 0 vctrl ib b0 b1 b2 b3 b4 b5 b6 clk_p clk_n clk_pll vco

* port wire loads
Cwirectrl vctrl 0 {0.15f*wire_scale}
Cwireib ib 0 {0.15f*wire_scale}
Cwirep clk_p 0 {0.15f*wire_scale}
Cwiren clk_n 0 {0.15f*wire_scale}
Cwirepll clk_pll 0 {0.15f*wire_scale}

* prescaler clock input stand-in
Nloadp1 tailp clk_p loadp1 0 nmos_rvt l=20n nfin=4 asej=4.4e-15 adej=4.4e-15
Nloadp2 tailp clk_p loadp2 0 nmos_rvt l=20n nfin=4 asej=4.4e-15 adej=4.4e-15
Nloadn1 tailn clk_n loadn1 0 nmos_rvt l=20n nfin=4 asej=4.4e-15 adej=4.4e-15
Nloadn2 tailn clk_n loadn2 0 nmos_rvt l=20n nfin=4 asej=4.4e-15 adej=4.4e-15
Rtailp vdd tailp 10k
Rtailn vdd tailn 10k
Rloadp1 loadp1 0 10k
Rloadp2 loadp2 0 10k
Rloadn1 loadn1 0 10k
Rloadn2 loadn2 0 10k
Cloadp clk_p 0 1f
Cloadn clk_n 0 1f

* clock switch input stand-in
* Leave no output of the stand-in unloaded. A bare output at -40 C let the Newton
* iteration diverge to NaN, and the transient aborted with the ring running.
Npswitch1 switch1 clk_pll vdd vdd pmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15
Nnswitch1 switch1 clk_pll 0 0 nmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15
Npswitch2 switch2 clk_pll vdd vdd pmos_rvt l=20n nfin=3 asej=3.3e-15 adej=3.3e-15
Nnswitch2 switch2 clk_pll 0 0 nmos_rvt l=20n nfin=3 asej=3.3e-15 adej=3.3e-15
Cwireswitch1 switch1 0 {0.15f*wire_scale}
Cwireswitch2 switch2 0 {0.15f*wire_scale}
Cloadpll clk_pll 0 1f

* ring start
* Forcing the first stage against the operating point of the others starts the ring at once.
.ic v(xvco.p1)=0.6 v(xvco.n1)=0.2

.options method=trap

* Overlap of codes k and k+1 (k+1 the slower band) is
* (f(k+1, 0.50 V) - f(k, 0.20 V)) / f(k, 0.20 V), taken over the pairs whose
* bands reach into 3.25 to 6.5 GHz. K_VCO is (f(0.50 V) - f(0.20 V)) / 0.3 V at the
* code whose frequency at 0.35 V is nearest 6.5 GHz.
.control
set codestep = 1
let ncode = 128
let fwin = vector(3)
let fwin[0] = 0.20
let fwin[1] = 0.35
let fwin[2] = 0.50
let freq = unitvec(384) * 0
let isupply = unitvec(384) * 0
let festimate = unitvec(3) * 6e9

* keep every result in the constant plot, which outlives each transient
let k = 0
let j = 0
let lastk = 0
let worstk = 0
let code65 = 0
let fmid65 = 0
let vctrl0_ratio = 0
let t1 = 0
let t2 = 0
let fe = 0
let fnow = 0
let tries = 0
let hscale = 1
let tend = 0
let vnow = 0
let tmax = 0
let tstop = 0
let iavg = 0

* sweep codes and control voltages
let k = 0
while k < ncode
  let j = 0
  while j < 3
    let vnow = fwin[j]
    alterparam code = $&k
    alterparam vc = $&vnow
    let fe = festimate[j]
    let hscale = 1
    let tries = 0
    let fnow = 0
    while tries < 4
      reset
      let tmax = 1 / (50 * fe * hscale)
      let tstop = 100p + 8 / (0.8 * fe)
      tran $&tmax $&tstop 0 $&tmax
      let tend = time[length(time) - 1]
      let t1 = 0
      let t2 = 0
      meas tran t1 when v(clk_p)=0.35 rise=2
      meas tran t2 when v(clk_p)=0.35 rise=6
      if tend < 0.999 * tstop
        * retry an aborted transient at half the step, since the ring was running
        echo "code $&k vctrl $&vnow: transient aborted at $&tend s, step halved"
        let hscale = 2 * hscale
        let tries = tries + 1
      else
        if t2 > t1
          let fnow = 4 / (t2 - t1)
          meas tran iavg avg i(Vsupply) from=$&t1 to=$&t2
          let freq[3*k+j] = fnow
          let isupply[3*k+j] = -iavg
          let festimate[j] = fnow
          let tries = 4
        else
          let fe = fe / 3
          let tries = tries + 1
        end
      end
    end
    if fnow = 0
      echo "code $&k vctrl $&vnow: no oscillation"
    end
    let j = j + 1
  end
  let fa = freq[3*k] / 1e9
  let fb = freq[3*k+1] / 1e9
  let fc = freq[3*k+2] / 1e9
  echo "band $&k: $&fa $&fb $&fc GHz"
  let lastk = k
  let k = k + $codestep
end

* band ends
let f_low_ghz = freq[3*lastk] / 1e9
let f_high_ghz = freq[2] / 1e9
echo "f_low_ghz = $&f_low_ghz"
echo "f_high_ghz = $&f_high_ghz"

* least overlap of adjacent bands
let overlap_pct = 1000
let k = 0
while k < lastk
  let next = k + $codestep
  let fastlow = freq[3*k]
  let slowhigh = freq[3*next+2]
  if (slowhigh >= 3.25e9) & (fastlow <= 6.5e9)
    let pct = 100 * (slowhigh - fastlow) / fastlow
    if pct < overlap_pct
      let overlap_pct = pct
      let worstk = k
    end
  end
  let k = next
end
echo "overlap_pct = $&overlap_pct"
echo "worst overlap after code $&worstk"

* band holding 6.5 GHz
let best = 1e12
let k = 0
while k <= lastk
  let err = abs(freq[3*k+1] - 6.5e9)
  if err < best
    let best = err
    let code65 = k
  end
  let k = k + $codestep
end
let flow65 = freq[3*code65]
let fmid65 = freq[3*code65+1]
let fhigh65 = freq[3*code65+2]
let kvco_ghz_per_v = (fhigh65 - flow65) / 0.3 / 1e9
let kvco_per_v = (fhigh65 - flow65) / 0.3 / fmid65
let f65_ghz = fmid65 / 1e9
let isupply65_ma = isupply[3*code65+1] * 1e3
echo "code_6g5 = $&code65"
echo "f_6g5_ghz = $&f65_ghz"
echo "kvco_ghz_per_v = $&kvco_ghz_per_v"
echo "kvco_per_v = $&kvco_per_v"
echo "supply_ma = $&isupply65_ma"

* frequency at vctrl = 0 V in that band
alterparam code = $&code65
alterparam vc = 0
let hscale = 1
let tries = 0
while tries < 3
  reset
  let tmax = 1 / (50 * fmid65 * hscale)
  let tstop = 100p + 8 / (0.5 * fmid65)
  tran $&tmax $&tstop 0 $&tmax
  let tend = time[length(time) - 1]
  let t1 = 0
  let t2 = 0
  meas tran t1 when v(clk_p)=0.35 rise=2
  meas tran t2 when v(clk_p)=0.35 rise=6
  if tend < 0.999 * tstop
    let hscale = 2 * hscale
    let tries = tries + 1
  else
    if t2 > t1
      let vctrl0_ratio = 4 / (t2 - t1) / fmid65
    end
    let tries = 3
  end
end
echo "vctrl0_ratio = $&vctrl0_ratio"
.endc
.end
