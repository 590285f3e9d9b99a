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

* PLL enable chain, held in reset while the reference chain selects the reference
xpll1 vdd vss pll_fall pll_want ref_selb pll_sync pll_syncb static_dff
xpll2 vdd vss pll_fall pll_sync ref_selb en_pll en_pllb static_dff

* reference select chain
* The chain samples the select itself, not a request gated by the PLL side, because a stopped PLL
* clock never clears en_pll. Its output resets the PLL chain, which a running clock has already
* cleared one reference period earlier. The select is stored inverted, so that reset selects the
* reference and holds the PLL chain.
Npsl selb sel_ref vdd vdd pmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: sampled at 250 MHz
Nnsl selb sel_ref vss vss nmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: as selb PMOS
xref1 vdd vss ref_fall selb rstb ref_syncb ref_sync static_dff
xref2 vdd vss ref_fall ref_syncb rstb ref_selb ref_sel static_dff

* reference enable, only once en_pll is clear
* on_ref rises with the reference low, at its falling edge or just after, when the reset clears
* a stopped PLL chain. on_ref is also the status port.
Npor1 on_refb ref_sel vdd vdd pmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: changes only with the reference low
Npor2 on_refb en_pllb vdd vdd pmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: minimum
Nnor1 on_refb ref_sel orx vss nmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: minimum
Nnor2 orx en_pllb vss vss nmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: minimum
Npon on_ref on_refb vdd vdd pmos_rvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15 $ 2 fins: drives the reference gate and the status wire
Nnon on_ref on_refb vss vss nmos_rvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15 $ 2 fins: as on_ref PMOS

* PLL gate
* Every device of the PLL path has twice the fins of the first sizing, which takes the duty error
* from mismatch from 1.06 % to 0.64 % of the period rms at ss.
Npgp1 gate_pll clk_pll vdd vdd pmos_rvt l=20n nfin=6 asej=6.6e-15 adej=6.6e-15 $ 6 fins: 0.31 ps of duty error per sigma at ss
Npgp2 gate_pll en_pll vdd vdd pmos_rvt l=20n nfin=6 asej=6.6e-15 adej=6.6e-15 $ 6 fins: matches clk_pll PMOS
Nngp1 gate_pll clk_pll gpx vss nmos_rvt l=20n nfin=6 asej=6.6e-15 adej=6.6e-15 $ 6 fins: 0.38 ps per sigma at ss
Nngp2 gpx en_pll vss vss nmos_rvt l=20n nfin=6 asej=6.6e-15 adej=6.6e-15 $ 6 fins: 3 fins slow the stack and skew the duty by 2.6 ps between ss and ff

* reference gate
Npgr1 gate_ref clk_ref vdd vdd pmos_rvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15 $ 2 fins: drives the 6-fin merge inputs
Npgr2 gate_ref on_ref vdd vdd pmos_rvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15 $ 2 fins: as clk_ref PMOS
Nngr1 gate_ref clk_ref grx vss nmos_rvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15 $ 2 fins: as clk_ref PMOS
Nngr2 grx on_ref vss vss nmos_rvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15 $ 2 fins: as clk_ref PMOS

* merge gate
Npm1 merged gate_pll vdd vdd pmos_rvt l=20n nfin=6 asej=6.6e-15 adej=6.6e-15 $ 6 fins: fanout of 4 into the 12-fin buffer stage
Npm2 merged gate_ref vdd vdd pmos_rvt l=20n nfin=6 asej=6.6e-15 adej=6.6e-15 $ 6 fins: symmetric with the PLL side
Nnm1 merged gate_pll mgx vss nmos_rvt l=20n nfin=6 asej=6.6e-15 adej=6.6e-15 $ 6 fins: PLL input on top for speed
Nnm2 mgx gate_ref vss vss nmos_rvt l=20n nfin=6 asej=6.6e-15 adej=6.6e-15 $ 6 fins: as the PLL side

* tile clock buffer
Npb1 tile_drive merged vdd vdd pmos_rvt l=20n nfin=12 asej=13.2e-15 adej=13.2e-15 $ 12 fins: fanout of 7 into the output stage
Nnb1 tile_drive merged vss vss nmos_rvt l=20n nfin=12 asej=13.2e-15 adej=13.2e-15 $ 12 fins: same as the PMOS
Npb2 clk_tile tile_drive vdd vdd pmos_rvt l=20n nfin=38 asej=41.8e-15 adej=41.8e-15 $ 38 fins: with the NMOS, high and low within 0.7, 2.3 and 1.5 ps of each other at tt, ss and ff in the switch bench without mismatch
Nnb2 clk_tile tile_drive vss vss nmos_rvt l=20n nfin=48 asej=52.8e-15 adej=52.8e-15 $ 48 fins: 10 more than the PMOS to match the stacked gates' slower falls

* wire loads
Cpll_fall pll_fall vss {0.15f*wire_scale}
Cref_fall ref_fall vss {0.15f*wire_scale}
Cdpx dpx vss {0.15f*wire_scale}
Cpll_want pll_want vss {0.15f*wire_scale}
Cpll_sync pll_sync vss {0.15f*wire_scale}
Cpll_syncb pll_syncb vss {0.15f*wire_scale}
Cen_pll en_pll vss {0.15f*wire_scale}
Cen_pllb en_pllb vss {0.15f*wire_scale}
Cselb selb vss {0.15f*wire_scale}
Cref_sync ref_sync vss {0.15f*wire_scale}
Cref_syncb ref_syncb vss {0.15f*wire_scale}
Cref_sel ref_sel vss {0.15f*wire_scale}
Cref_selb ref_selb vss {0.15f*wire_scale}
Con_refb on_refb vss {0.15f*wire_scale}
Corx orx vss {0.15f*wire_scale}
Cgate_pll gate_pll vss {0.15f*wire_scale}
Cgpx gpx vss {0.15f*wire_scale}
Cgate_ref gate_ref vss {0.15f*wire_scale}
Cgrx grx vss {0.15f*wire_scale}
Cmerged merged vss {0.15f*wire_scale}
Cmgx mgx vss {0.15f*wire_scale}
Ctile_drive tile_drive vss {0.15f*wire_scale}
.ends clock_switch
