* PLL top
.subckt pll vdd vss ref pd hold trim0 trim1 b0 b1 b2 b3 b4 b5 b6 p0 p1 p2 s0 s1 rstb sel_ref clk_tile on_ref clear wide_sel wide
xbias vdd vss pd ib_pump ib_amp ib_vco vmid bias
xpfd vdd vss ref div up upb dn dnb pfd
xpump vdd vss up upb dn dnb ib_pump ib_amp hold trim0 trim1 vmid vctrl zero pump
xfilter vctrl vss zero filter
xvco vdd vss vctrl ib_vco b0 b1 b2 b3 b4 b5 b6 clk_p clk_n clk_pll vco
xdivider vdd vss clk_p clk_n p0 p1 p2 s0 s1 rstb div divider
xswitch vdd vss clk_pll ref sel_ref rstb clk_tile on_ref clock_switch
xlock vdd vss up dn clear wide_sel wide lock_window

* nets between blocks
Cib_pump ib_pump vss {1f*wire_scale}
Cib_amp ib_amp vss {1f*wire_scale}
Cib_vco ib_vco vss {1f*wire_scale}
Cvmid vmid vss {1f*wire_scale}
Cdiv div vss {1f*wire_scale}
Cup up vss {1f*wire_scale}
Cupb upb vss {1f*wire_scale}
Cdn dn vss {1f*wire_scale}
Cdnb dnb vss {1f*wire_scale}
Cvctrl vctrl vss {1f*wire_scale}
Czero zero vss {1f*wire_scale}
Cclk_p clk_p vss {1f*wire_scale}
Cclk_n clk_n vss {1f*wire_scale}
Cclk_pll clk_pll vss {1f*wire_scale}
Cclear clear vss {1f*wire_scale}
Cwide_sel wide_sel vss {1f*wire_scale}
Cwide wide vss {1f*wire_scale}
.ends pll
