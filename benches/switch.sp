portile clock switch bench
.param tpll={1/6.5e9} tref=4n
* select offsets within a reference period, swept by the mismatch script
.param offset_up=1.07n offset_down=2.31n

* supply
vsup vdd 0 {vdd}

* PLL clock through a source resistance and two inverters
vpll pll_src 0 pulse(0 {vdd} {50p} 15p 15p {tpll/2-15p} {tpll})
rpll pll_src pll_a {1k*res_scale}
Npa1 pll_b pll_a vdd vdd pmos_rvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15
Nna1 pll_b pll_a 0 0 nmos_rvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15
Npa2 clk_pll pll_b vdd vdd pmos_rvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15
Nna2 clk_pll pll_b 0 0 nmos_rvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15

* reference clock, same form
vref ref_src 0 pulse(0 {vdd} 0 30p 30p {tref/2-30p} {tref})
rref ref_src ref_a {1k*res_scale}
Npr1 ref_b ref_a vdd vdd pmos_rvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15
Nnr1 ref_b ref_a 0 0 nmos_rvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15
Npr2 clk_ref ref_b vdd vdd pmos_rvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15
Nnr2 clk_ref ref_b 0 0 nmos_rvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15

* reset, released at 0.5 ns
vrst rst_src 0 pwl(0 0 0.5n 0 0.53n {vdd})
rrst rst_src rst_a {1k*res_scale}
Nps1 rst_b rst_a vdd vdd pmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15
Nns1 rst_b rst_a 0 0 nmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15
Nps2 rstb rst_b vdd vdd pmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15
Nns2 rstb rst_b 0 0 nmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15

* select low through reset, so the reference hands over to the PLL at once, then up and down again
.param t_up={9n+offset_up} t_down={21n+offset_down}
vsel sel_src 0 pwl(0 0 {t_up} 0 {t_up+30p} {vdd} {t_down} {vdd} {t_down+30p} 0)
rsel sel_src sel_a {1k*res_scale}
Npl1 sel_b sel_a vdd vdd pmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15
Nnl1 sel_b sel_a 0 0 nmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15
Npl2 sel_ref sel_b vdd vdd pmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15
Nnl2 sel_ref sel_b 0 0 nmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15

* switch under test, with its own supply branch
vswitch vdd vdd_switch 0
xswitch vdd_switch 0 clk_pll clk_ref sel_ref rstb clk_tile on_ref clock_switch

* tile load and status receiver
ctile clk_tile 0 20f
Npo on_ref_b on_ref vdd vdd pmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15
Nno on_ref_b on_ref 0 0 nmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15

* wires between blocks
cw_pll clk_pll 0 {1f*wire_scale}
cw_ref clk_ref 0 {1f*wire_scale}
cw_sel sel_ref 0 {1f*wire_scale}
cw_rst rstb 0 {1f*wire_scale}
cw_tile clk_tile 0 {1f*wire_scale}
cw_on on_ref 0 {1f*wire_scale}

* Shunt every node with 10 Gohm and allow 500 iterations, because the operating point of some
* mismatch seeds does not converge on the floating stack nodes. The shunt draws 70 pA at most.
.options method=trap itl1=500 rshunt=1e10
.tran 3p 34n

.control
set num_threads=1
run
* measure every interval between crossings of the tile clock at 20, 50 and 80 % of the supply
let high = 0.8*v(vdd)[0]
let mid = 0.5*v(vdd)[0]
let low = 0.2*v(vdd)[0]
let counts = vector(3)
let levels = vector(3)
let levels[0] = low
let levels[1] = mid
let levels[2] = high
let narrowest = 1
let j = 0
while j < 3
  let level = levels[j]
  let k = 1
  let previous = -1
  let found = 1
  while found > 0
    let crossing = -1
    meas tran crossing when v(clk_tile)=$&level cross=$&k
    if crossing > 0
      if j = 1
        if previous > 0
          let width = crossing - previous
          if width < narrowest
            let narrowest = width
          end
        end
      end
      let previous = crossing
      let k = k + 1
    else
      let found = 0
    end
  end
  let counts[j] = k - 1
  let j = j + 1
end
let min_pulse_pct = 100*narrowest*6.5e9
* a runt crosses one level and not the others
if counts[1] < 20
  let min_pulse_pct = 0
end
if counts[0] <> counts[1]
  let min_pulse_pct = 0
end
if counts[2] <> counts[1]
  let min_pulse_pct = 0
end
print counts
meas tran switch_current_ua avg i(vswitch) from=6.5n to=8.9n
let supply_current_ua = 1e6*switch_current_ua
print supply_current_ua
print min_pulse_pct
.endc
.end
