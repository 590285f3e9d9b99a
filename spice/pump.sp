* Current-steering charge pump
.subckt pump vdd vss up upb dn dnb ib ib_amp hold trim0 trim1 vmid vctrl

* sink reference
NP1 ib ib vdd vdd pmos_rvt l=20n nfin=7 asej=7.7e-15 adej=7.7e-15 $ 7 fins: takes the 10 uA of the bias sink
NP2 vbr ib vdd vdd pmos_rvt l=20n nfin=8 asej=8.8e-15 adej=8.8e-15 $ 8 fins: ratio 8/7 makes up the loss of the two mirrors, so that trim 01 gives 40 uA at tt
NN1 vbr vbr vss vss nmos_rvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15 $ 2 fins: unit leg of 10 uA

* sink legs
* Only the trim legs carry an enable switch. Its drop lowers their share by a few percent, which the trim steps tolerate.
NN3 sn vbr vss vss nmos_rvt l=20n nfin=6 asej=6.6e-15 adej=6.6e-15 $ 6 fins: three units of 10 uA, with no enable switch so that it keeps about 0.14 V at vctrl = 0.20 V behind two switches
NN4 sn trim0 s5 vss nmos_rvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15 $ 2 fins: one unit on trim0
NN5 s5 vbr vss vss nmos_rvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15 $ 2 fins: one unit of 10 uA
NN6 sn trim1 s7 vss nmos_rvt l=20n nfin=4 asej=4.4e-15 adej=4.4e-15 $ 4 fins: two units on trim1
NN7 s7 vbr vss vss nmos_rvt l=20n nfin=4 asej=4.4e-15 adej=4.4e-15 $ 4 fins: two units of 10 uA

* down steering
NN8 dout dn sn vss nmos_lvt l=20n nfin=6 asej=6.6e-15 adej=6.6e-15 $ 6 fins lvt: 30 mV drop at 60 uA leaves the sink near saturation at 0.20 V
NN9 ddum dnb sn vss nmos_lvt l=20n nfin=6 asej=6.6e-15 adej=6.6e-15 $ 6 fins lvt: matches NN8

* up source, its gate set by the replica amplifier
NP3 sp vbp vdd vdd pmos_lvt l=20n nfin=16 asej=17.6e-15 adej=17.6e-15 $ 16 fins lvt: its gate stays between 0.27 and 0.44 V over the window and corners, inside the amplifier's output range
NP4 uout upb sp vdd pmos_lvt l=20n nfin=6 asej=6.6e-15 adej=6.6e-15 $ 6 fins lvt: 30 mV drop at 60 uA and ss
NP5 udum up sp vdd pmos_lvt l=20n nfin=6 asej=6.6e-15 adej=6.6e-15 $ 6 fins lvt: matches NP4

* hold steering
* Hold moves each output branch from vctrl to vdum, so that the sources and the amplifier keep their running bias.
* Every path from a source to vctrl or vdum passes two equal switches, so that the source nodes do not move when hold changes.
NP14 vctrl hold uout vdd pmos_lvt l=20n nfin=12 asej=13.2e-15 adej=13.2e-15 $ 12 fins lvt: adds 35 mV at 40 uA and 0.50 V at tt
NP16 vdum holdb uout vdd pmos_lvt l=20n nfin=12 asej=13.2e-15 adej=13.2e-15 $ 12 fins lvt: matches NP14, carries the up current in hold
NP15 vdum vss udum vdd pmos_lvt l=20n nfin=12 asej=13.2e-15 adej=13.2e-15 $ 12 fins lvt: matches NP14 in the dummy path
NN17 vctrl holdb dout vss nmos_lvt l=20n nfin=12 asej=13.2e-15 adej=13.2e-15 $ 12 fins lvt: adds 21 mV at 40 uA and 0.20 V at tt
NN19 vdum hold dout vss nmos_lvt l=20n nfin=12 asej=13.2e-15 adej=13.2e-15 $ 12 fins lvt: matches NN17, carries the down current in hold
NN18 vdum vdd ddum vss nmos_lvt l=20n nfin=12 asej=13.2e-15 adej=13.2e-15 $ 12 fins lvt: matches NN17 in the dummy path

* replica amplifier
* Both pairs drive vbp, so that the amplifier works from 0.20 to 0.50 V. It sets the up current equal to the down current at vdum = vctrl.
NP6 ib_amp ib_amp vdd vdd pmos_rvt l=20n nfin=4 asej=4.4e-15 adej=4.4e-15 $ 4 fins: takes the 10 uA of the bias sink, twice the PMOS tail
NP7 tp ib_amp vdd vdd pmos_rvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15 $ 2 fins: 5 uA tail of the PMOS pair
NP8 pa vdum tp vdd pmos_lvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15 $ 2 fins lvt: active at the low end of the window
NP9 vbp vctrl tp vdd pmos_lvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15 $ 2 fins lvt: matches NP8
NN10 pa pa vss vss nmos_rvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15 $ 2 fins: load of the PMOS pair
NN11 vbp pa vss vss nmos_rvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15 $ 2 fins: mirror of NN10
NN12 na vdum tn vss nmos_lvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15 $ 2 fins lvt: active at the high end of the window
NN13 vbp vctrl tn vss nmos_lvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15 $ 2 fins lvt: matches NN12
NN14 tn vbr vss vss nmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: 5 uA tail of the NMOS pair
NP10 na na vdd vdd pmos_rvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15 $ 2 fins: load of the NMOS pair
NP11 vbp na vdd vdd pmos_rvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15 $ 2 fins: mirror of NP10
* Keep the slew of vbp near 2.5 mV/ns, so that one-sided pulses of a few hundred ps barely move the up current.
Ccomp vbp vdd {2p*cap_scale}

* hold switch
NP12 holdb hold vdd vdd pmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: static inverter
NN15 holdb hold vss vss nmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: static inverter
NN16 vctrl hold vmid vss nmos_lvt l=20n nfin=4 asej=4.4e-15 adej=4.4e-15 $ 4 fins lvt: with NP13 about 2 kohm near 0.35 V
NP13 vctrl holdb vmid vdd pmos_lvt l=20n nfin=4 asej=4.4e-15 adej=4.4e-15 $ 4 fins lvt: with NN16 about 2 kohm near 0.35 V

* wire loads
Cvbr vbr vss {0.15f*wire_scale}
Csn sn vss {0.15f*wire_scale}
Cs5 s5 vss {0.15f*wire_scale}
Cs7 s7 vss {0.15f*wire_scale}
Csp sp vss {0.15f*wire_scale}
Cvdum vdum vss {0.15f*wire_scale}
Cuout uout vss {0.15f*wire_scale}
Cudum udum vss {0.15f*wire_scale}
Cdout dout vss {0.15f*wire_scale}
Cddum ddum vss {0.15f*wire_scale}
Cvbp vbp vss {0.15f*wire_scale}
Ctp tp vss {0.15f*wire_scale}
Cpa pa vss {0.15f*wire_scale}
Cna na vss {0.15f*wire_scale}
Ctn tn vss {0.15f*wire_scale}
Choldb holdb vss {0.15f*wire_scale}
.ends pump
