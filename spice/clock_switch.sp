* Glitch-free clock switch
.subckt clock_switch vdd vss clk_pll clk_ref sel_ref rstb clk_tile on_ref
* falling-edge clocks for the enable chains
Npip pll_fall clk_pll vdd vdd pmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: least load on the oscillator output
Nnip pll_fall clk_pll vss vss nmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: as pll_fall PMOS
Npir ref_fall clk_ref vdd vdd pmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: the reference is slow
Nnir ref_fall clk_ref vss vss nmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: the reference is slow

* PLL request, only while the reference is off
Npdp1 dpx sel_ref vdd vdd pmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: request settles within a PLL half period
Npdp2 pll_want on_ref dpx vdd pmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: as dpx
Nndp1 pll_want sel_ref vss vss nmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: minimum
Nndp2 pll_want on_ref vss vss nmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: minimum

* PLL enable chain
xpll1 vdd vss pll_fall pll_want rstb pll_sync pll_syncb static_dff
xpll2 vdd vss pll_fall pll_sync rstb en_pll en_pllb static_dff

* reference request, only while the PLL is off
* The chain stores the request inverted, so that reset leaves the reference enabled.
Npdr1 ref_wantb sel_ref vdd vdd pmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: sampled at 250 MHz
Npdr2 ref_wantb en_pllb vdd vdd pmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: minimum
Nndr1 ref_wantb sel_ref drx vss nmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: minimum
Nndr2 drx en_pllb vss vss nmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: minimum

* reference enable chain, whose output on_ref is also the status port
xref1 vdd vss ref_fall ref_wantb rstb ref_syncb ref_sync static_dff
xref2 vdd vss ref_fall ref_syncb rstb on_refb on_ref static_dff

* PLL gate
Npgp1 gate_pll clk_pll vdd vdd pmos_rvt l=20n nfin=3 asej=3.3e-15 adej=3.3e-15 $ 3 fins: duty error of 0.6 ps per sigma of mismatch
Npgp2 gate_pll en_pll vdd vdd pmos_rvt l=20n nfin=3 asej=3.3e-15 adej=3.3e-15 $ 3 fins: matches clk_pll PMOS
Nngp1 gate_pll clk_pll gpx vss nmos_rvt l=20n nfin=3 asej=3.3e-15 adej=3.3e-15 $ 3 fins: same sigma as the PMOS
Nngp2 gpx en_pll vss vss nmos_rvt l=20n nfin=3 asej=3.3e-15 adej=3.3e-15 $ 3 fins: keeps the stack as fast as clk_pll NMOS

* reference gate
Npgr1 gate_ref clk_ref vdd vdd pmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: 250 MHz needs no speed
Npgr2 gate_ref on_ref vdd vdd pmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: minimum
Nngr1 gate_ref clk_ref grx vss nmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: minimum
Nngr2 grx on_ref vss vss nmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: minimum

* merge gate
Npm1 merged gate_pll vdd vdd pmos_rvt l=20n nfin=3 asej=3.3e-15 adej=3.3e-15 $ 3 fins: fanout of 4 into the 6-fin buffer stage
Npm2 merged gate_ref vdd vdd pmos_rvt l=20n nfin=3 asej=3.3e-15 adej=3.3e-15 $ 3 fins: symmetric with the PLL side
Nnm1 merged gate_pll mgx vss nmos_rvt l=20n nfin=3 asej=3.3e-15 adej=3.3e-15 $ 3 fins: PLL input on top for speed
Nnm2 mgx gate_ref vss vss nmos_rvt l=20n nfin=3 asej=3.3e-15 adej=3.3e-15 $ 3 fins: as the PLL side

* tile clock buffer
Npb1 tile_drive merged vdd vdd pmos_rvt l=20n nfin=6 asej=6.6e-15 adej=6.6e-15 $ 6 fins: fanout of 7 into the output stage
Nnb1 tile_drive merged vss vss nmos_rvt l=20n nfin=6 asej=6.6e-15 adej=6.6e-15 $ 6 fins: same as the PMOS
Npb2 clk_tile tile_drive vdd vdd pmos_rvt l=20n nfin=23 asej=25.3e-15 adej=25.3e-15 $ 23 fins: 3 more than the NMOS, so duty stays within 1.8 ps over corners
Nnb2 clk_tile tile_drive vss vss nmos_rvt l=20n nfin=20 asej=22e-15 adej=22e-15 $ 20 fins: edges near 10 ps into 21 fF

* wire loads
Cpll_fall pll_fall vss {0.15f*wire_scale}
Cref_fall ref_fall vss {0.15f*wire_scale}
Cdpx dpx vss {0.15f*wire_scale}
Cpll_want pll_want vss {0.15f*wire_scale}
Cpll_sync pll_sync vss {0.15f*wire_scale}
Cpll_syncb pll_syncb vss {0.15f*wire_scale}
Cen_pll en_pll vss {0.15f*wire_scale}
Cen_pllb en_pllb vss {0.15f*wire_scale}
Cref_wantb ref_wantb vss {0.15f*wire_scale}
Cdrx drx vss {0.15f*wire_scale}
Cref_sync ref_sync vss {0.15f*wire_scale}
Cref_syncb ref_syncb vss {0.15f*wire_scale}
Con_refb on_refb vss {0.15f*wire_scale}
Cgate_pll gate_pll vss {0.15f*wire_scale}
Cgpx gpx vss {0.15f*wire_scale}
Cgate_ref gate_ref vss {0.15f*wire_scale}
Cgrx grx vss {0.15f*wire_scale}
Cmerged merged vss {0.15f*wire_scale}
Cmgx mgx vss {0.15f*wire_scale}
Ctile_drive tile_drive vss {0.15f*wire_scale}
.ends clock_switch
