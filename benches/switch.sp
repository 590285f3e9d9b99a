* Clock switch bench cases

* PLL clock through the oscillator's switch buffer
* The source stops at the given level from t_stop on. t_stop must fall in the middle of a half
* period at that level, so that the clock stops with no short pulse of its own. The source drives
* the gates directly, because a 200 ohm source resistance made ngspice abort at ff.
.subckt switch_pll vdd clk_pll params: delay=0 t_stop=1 level=0
bstop stop 0 v = (1 + tanh((time - {t_stop})/5p))/2
bsrc src 0 v = {vdd}/2*(1 + tanh(2*sin(2*pi*6.5e9*(time - {delay}))))*(1 - v(stop)) + {level}*v(stop)
Np1 drive src vdd vdd pmos_rvt l=20n nfin=3 asej=3.3e-15 adej=3.3e-15
Nn1 drive src 0 0 nmos_rvt l=20n nfin=3 asej=3.3e-15 adej=3.3e-15
Np2 clk_pll drive vdd vdd pmos_rvt l=20n nfin=6 asej=6.6e-15 adej=6.6e-15
Nn2 clk_pll drive 0 0 nmos_rvt l=20n nfin=6 asej=6.6e-15 adej=6.6e-15
Cdrive drive 0 {0.15f*wire_scale}
.ends switch_pll

* one switch with its own drivers, select time and loads
.subckt switch_case vdd ref_src rst_src clk_tile params: delay=0 t_up=1 t_stop=1 level=0
xpll vdd clk_pll switch_pll delay={delay} t_stop={t_stop} level={level}
rref ref_src clk_ref 1k
rrst rst_src rstb 1k
bsel sel_src 0 v = {vdd}*(1 + tanh((time - {t_up})/5p))/2
rsel sel_src sel_ref 1k

* switch with its own supply branch
vsense vdd vdd_switch 0
xswitch vdd_switch 0 clk_pll clk_ref sel_ref rstb clk_tile on_ref clock_switch

* tile load and status receiver
ctile clk_tile 0 20f
Npo on_refb on_ref vdd vdd pmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15
Nno on_refb on_ref 0 0 nmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15

* wires between blocks
cw_pll clk_pll 0 {1f*wire_scale}
cw_ref clk_ref 0 {1f*wire_scale}
cw_sel sel_ref 0 {1f*wire_scale}
cw_rst rstb 0 {1f*wire_scale}
cw_tile clk_tile 0 {1f*wire_scale}
cw_on on_ref 0 {1f*wire_scale}
.ends switch_case

* Oscillator of a die with its loads
* The bias input draws the bias's 10 uA through a resistor, because the header's gate filter
* (0.46 us) holds the header at its preset level over these few ns. The prescaler behind the ring's
* other buffer does not reach clk_pll and is left out.
.subckt switch_oscillator vdd vctrl b0 b1 b2 b3 b4 b5 b6 clk_pll
xvco vdd 0 vctrl ib b0 b1 b2 b3 b4 b5 b6 clk_p clk_n clk_pll vco
rib ib 0 20k
cw_ib ib 0 {1f*wire_scale}
cw_clk_p clk_p 0 {1f*wire_scale}
cw_clk_n clk_n 0 {1f*wire_scale}
.ends switch_oscillator

* one die: the oscillator drives the switch, which hands the tile to it
* mismatch of 0 gives the nominal die in a deck of mismatched ones.
.subckt switch_die vdd vctrl b0 b1 b2 b3 b4 b5 b6 ref_src rst_src clk_pll clk_tile params: mismatch=1
xosc vdd vctrl b0 b1 b2 b3 b4 b5 b6 clk_pll switch_oscillator
rref ref_src clk_ref 1k
rrst rst_src rstb 1k
rsel sel_ref 0 1k
xswitch vdd 0 clk_pll clk_ref sel_ref rstb clk_tile on_ref clock_switch

* tile load and status receiver
ctile clk_tile 0 20f
Npo on_refb on_ref vdd vdd pmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15
Nno on_refb on_ref 0 0 nmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15

* wires between blocks
cw_pll clk_pll 0 {1f*wire_scale}
cw_ref clk_ref 0 {1f*wire_scale}
cw_sel sel_ref 0 {1f*wire_scale}
cw_rst rstb 0 {1f*wire_scale}
cw_tile clk_tile 0 {1f*wire_scale}
cw_on on_ref 0 {1f*wire_scale}
.ends switch_die
