* Ring VCO with band bank
.subckt vco vdd vss vctrl ib b0 b1 b2 b3 b4 b5 b6 clk_p clk_n clk_pll

* bias diode
* 1 fin: 10 uA sets the header gate about 0.49 V below vdd
Nbias ib ib vdd vdd pmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15

* header gate filter
* The header's gate adds 37 to 51 fF, so the pole sits near 0.32 MHz and stays within
* 0.22 to 0.49 MHz over the passive spread. A transient that starts without an operating
* point should preset v(head), which is slow to settle.
Rfilter ib head {1.06meg*res_scale}
Cfilter head vdd {0.43p*cap_scale}

* header
* 700 fins: the header limits the ring current lightly, which flattens the drift over temperature
Nhead top head vdd vdd pmos_rvt l=20n nfin=700 asej=770e-15 adej=770e-15

* footer
* 32 fins: the fixed leg keeps the ring near 0.85 of its frequency at vctrl = 0 V
Nfixed bot vdd vss vss nmos_rvt l=20n nfin=32 asej=35.2e-15 adej=35.2e-15

* Tuning legs. A leg with its gate on vctrl is below its threshold at the window's low end, so the
* gain there fell to 0.3 of f per volt. A PMOS follower lifts a copy of vctrl by about 0.3 V into
* shift, whose leg carries the low end and levels off as shift nears vdd above 0.40 V, while the
* direct legs take over in the upper half. Together they hold 0.59 to 0.75 of f per volt in
* 50 mV steps over every band at every corner (doc/notes/vco-tuning-leg-shifted.md).
* 2 fins on the header's filtered gate: about 20 uA, quiet below the filter's 0.32 MHz pole
Nshiftsrc shift head vdd vdd pmos_rvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15
* 4 fins lvt: shift sits at 0.53, 0.64 and 0.69 V for vctrl of 0.20, 0.35 and 0.50 V at tt
Nshiftfol vss vctrl shift vdd pmos_lvt l=20n nfin=4 asej=4.4e-15 adej=4.4e-15
* 20 fF: holds shift against the ring's kick through the leg's gate, pole above 1 GHz
Cshift shift vss {0.02p*cap_scale}
* 11 fins sram on shift: the low end's gain, fading as shift levels off
Ntuneshift bot shift vss vss nmos_sram l=20n nfin=11 asej=12.1e-15 adej=12.1e-15
* 11 fins slvt on vctrl: fills the middle of the window
Ntunelow bot vctrl vss vss nmos_slvt l=20n nfin=11 asej=12.1e-15 adej=12.1e-15
* 18 fins sram on vctrl: turns on last, against the ring's saturation at the window's top
Ntunehigh bot vctrl vss vss nmos_sram l=20n nfin=18 asej=19.8e-15 adej=19.8e-15

* rail decoupling
Ctop top vss {1p*cap_scale}
Cbot bot vss {1p*cap_scale}

* ring
Xstage1 vdd vss top bot p3 n3 p1 n1 vco_stage
Xstage2 vdd vss top bot p1 n1 p2 n2 vco_stage
Xstage3 vdd vss top bot p2 n2 p3 n3 vco_stage

* band banks
Xbank1p p1 vdd vss b0 b1 b2 b3 b4 b5 b6 band_bank
Xbank1n n1 vdd vss b0 b1 b2 b3 b4 b5 b6 band_bank
Xbank2p p2 vdd vss b0 b1 b2 b3 b4 b5 b6 band_bank
Xbank2n n2 vdd vss b0 b1 b2 b3 b4 b5 b6 band_bank
Xbank3p p3 vdd vss b0 b1 b2 b3 b4 b5 b6 band_bank
Xbank3n n3 vdd vss b0 b1 b2 b3 b4 b5 b6 band_bank

* prescaler clock buffers
Xbuffer vdd vss n3 p3 clk_p clk_n vco_buffer

* clock switch buffer
* The ring swings between its rails about a centre that moves with vctrl and the corner, so each
* side of the ring drives its own inverter and the keepers hold the two outputs complementary.
* clk_pll then changes where p1 and n1 cross, wherever the centre lies.
* 8 and 4 fins: threshold near the ring's centre of 0.41 to 0.43 V, offsets within 1 % of duty
Npbufl1 bufl p1 vdd vdd pmos_rvt l=20n nfin=8 asej=8.8e-15 adej=8.8e-15
Nnbufl1 bufl p1 vss vss nmos_rvt l=20n nfin=4 asej=4.4e-15 adej=4.4e-15
Npbufm1 bufm n1 vdd vdd pmos_rvt l=20n nfin=8 asej=8.8e-15 adej=8.8e-15
Nnbufm1 bufm n1 vss vss nmos_rvt l=20n nfin=4 asej=4.4e-15 adej=4.4e-15
* 4 fins: a third of the inverter, which holds the outputs apart without latching
Nkeepl_p bufl bufm vdd vdd pmos_rvt l=20n nfin=4 asej=4.4e-15 adej=4.4e-15
Nkeepl_n bufl bufm vss vss nmos_rvt l=20n nfin=4 asej=4.4e-15 adej=4.4e-15
Nkeepm_p bufm bufl vdd vdd pmos_rvt l=20n nfin=4 asej=4.4e-15 adej=4.4e-15
Nkeepm_n bufm bufl vss vss nmos_rvt l=20n nfin=4 asej=4.4e-15 adej=4.4e-15
* 8 and 6 fins: the faster rise makes up for the switch's slower rising path
Npbufl2 clk_pll bufl vdd vdd pmos_rvt l=20n nfin=8 asej=8.8e-15 adej=8.8e-15
Nnbufl2 clk_pll bufl vss vss nmos_rvt l=20n nfin=6 asej=6.6e-15 adej=6.6e-15
* as clk_pll's driver: loads bufm as that driver loads bufl
Npbufm2 bufm_load bufm vdd vdd pmos_rvt l=20n nfin=8 asej=8.8e-15 adej=8.8e-15
Nnbufm2 bufm_load bufm vss vss nmos_rvt l=20n nfin=6 asej=6.6e-15 adej=6.6e-15

* wire loads
Cwirehead head vss {0.15f*wire_scale}
Cwireshift shift vss {0.15f*wire_scale}
Cwiretop top vss {0.15f*wire_scale}
Cwirebot bot vss {0.15f*wire_scale}
Cwirep1 p1 vss {0.15f*wire_scale}
Cwiren1 n1 vss {0.15f*wire_scale}
Cwirep2 p2 vss {0.15f*wire_scale}
Cwiren2 n2 vss {0.15f*wire_scale}
Cwirep3 p3 vss {0.15f*wire_scale}
Cwiren3 n3 vss {0.15f*wire_scale}
Cwirebufl bufl vss {0.15f*wire_scale}
Cwirebufm bufm vss {0.15f*wire_scale}
Cwirebufm_load bufm_load vss {0.15f*wire_scale}
.ends vco
