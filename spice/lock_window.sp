* Lock window detector
.subckt lock_window vdd vss up dn clear wide_sel wide

* input complements
NP1 upn up vdd vdd pmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: keeps the load on up small
NN1 upn up vss vss nmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: keeps the load on up small
NP2 dnn dn vdd vdd pmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: keeps the load on dn small
NN2 dnn dn vss vss nmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: keeps the load on dn small

* agree is low while exactly one of up and dn is high
NN3 agree up x1 vss nmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: light load on up
NN4 x1 dnn vss vss nmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: in series with NN3
NN5 agree upn x2 vss nmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: the other sign, as NN3
NN6 x2 dn vss vss nmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: light load on dn
NP3 p1 up vdd vdd pmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: light load on up
NP4 p1 dnn vdd vdd pmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: parallel with NP3
NP5 agree upn p1 vdd pmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: in series with NP3 and NP4
NP6 agree dn p1 vdd pmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: light load on dn

* narrow delay
NP7 split agree vdd vdd pmos_lvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin lvt: with rvt here and in the set gate the narrow width was 50 to 60 ps at ss
NN7 split agree vss vss nmos_lvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin lvt: as NP7
NP8 late split vdd vdd pmos_lvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin lvt: as NP7
NN8 late split vss vss nmos_lvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin lvt: as NP7, and drives Rwide

* wide delay
* Take the delay on the falling edge of slow into a MOS gate. It then stays nearly flat over the corners,
* while an ideal capacitor would add its own spread to the resistor's.
Rwide late slow {200k*res_scale}
NN20 vss slow vss vss nmos_rvt l=20n nfin=68 asej=74.8e-15 adej=74.8e-15 $ 68 fins: gate capacitance for 0.65 ns with Rwide
NP9 wide_split slow vdd vdd pmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: restores the slow edge
NN9 wide_split slow vss vss nmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: restores the slow edge
NP19 agree_wide wide_split vdd vdd pmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: restores the polarity of agree
NN21 agree_wide wide_split vss vss nmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: restores the polarity of agree

* set pulse while the difference outlasts the selected delay
NN10 set agree vss vss nmos_lvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin lvt: ends the pulse with the difference
NN11 set late vss vss nmos_lvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin lvt: narrow width
NN12 set agree_wide w1 vss nmos_lvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin lvt: wide width
NN13 w1 wide_sel vss vss nmos_lvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin lvt: in series with NN12
NP10 s1 agree vdd vdd pmos_lvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15 $ 2 fins lvt: stack of three that raises set
NP11 s2 late s1 vdd pmos_lvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15 $ 2 fins lvt: stack of three that raises set
NP12 set agree_wide s2 vdd pmos_lvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15 $ 2 fins lvt: stack of three that raises set
NP13 set wide_sel s2 vdd pmos_lvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15 $ 2 fins lvt: parallel with NP12

* flag latch
NN14 flagb set vss vss nmos_rvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15 $ 2 fins: overrides the keeper
NP14 flagb wide vdd vdd pmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: keeper
NN15 flagb wide vss vss nmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: keeper
NP15 wide flagb vdd vdd pmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: drives the sampling flip-flop
NN16 wide flagb vss vss nmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: drives the sampling flip-flop

* clear on the rising edge
* The logic holds clear high across the next reference edge, so the reset lasts only while the RC copy of clear is still low.
NP16 clearb clear vdd vdd pmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: complement of clear
NN17 clearb clear vss vss nmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: complement of clear
Rclear clear clear_slow {60k*res_scale}
Cclear clear_slow vss {5f*cap_scale}
NP17 r1 clearb vdd vdd pmos_lvt l=20n nfin=4 asej=4.4e-15 adej=4.4e-15 $ 4 fins lvt: reset stack, twice the keeper
NP18 flagb clear_slow r1 vdd pmos_lvt l=20n nfin=4 asej=4.4e-15 adej=4.4e-15 $ 4 fins lvt: reset stack, twice the keeper

* wire loads
Cupn upn vss {0.15f*wire_scale}
Cdnn dnn vss {0.15f*wire_scale}
Cx1 x1 vss {0.15f*wire_scale}
Cx2 x2 vss {0.15f*wire_scale}
Cp1 p1 vss {0.15f*wire_scale}
Cagree agree vss {0.15f*wire_scale}
Csplit split vss {0.15f*wire_scale}
Clate late vss {0.15f*wire_scale}
Cslow slow vss {0.15f*wire_scale}
Cwide_split wide_split vss {0.15f*wire_scale}
Cagree_wide agree_wide vss {0.15f*wire_scale}
Cw1 w1 vss {0.15f*wire_scale}
Cs1 s1 vss {0.15f*wire_scale}
Cs2 s2 vss {0.15f*wire_scale}
Cset set vss {0.15f*wire_scale}
Cflagb flagb vss {0.15f*wire_scale}
Cclearb clearb vss {0.15f*wire_scale}
Cclear_slow clear_slow vss {0.15f*wire_scale}
Cr1 r1 vss {0.15f*wire_scale}
.ends lock_window
