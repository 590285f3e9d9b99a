* Current-steering charge pump
.subckt pump vdd vss up upb dn dnb ib ib_amp hold trim0 trim1 vmid vctrl zero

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
NN8 vctrl dn_gate sn vss nmos_lvt l=20n nfin=6 asej=6.6e-15 adej=6.6e-15 $ 6 fins lvt: 30 mV drop at 60 uA leaves the sink near saturation at 0.20 V
NN9 vdum dnb_gate sn vss nmos_lvt l=20n nfin=6 asej=6.6e-15 adej=6.6e-15 $ 6 fins lvt: matches NN8

* up source, its gate set by the replica amplifier
NP3 sp vbp vdd vdd pmos_lvt l=20n nfin=16 asej=17.6e-15 adej=17.6e-15 $ 16 fins lvt: its gate stays between 0.27 and 0.44 V over the window and corners, inside the amplifier's output range
NP4 vctrl upb_gate sp vdd pmos_lvt l=20n nfin=6 asej=6.6e-15 adej=6.6e-15 $ 6 fins lvt: 30 mV drop at 60 uA and ss
NP5 vdum up_gate sp vdd pmos_lvt l=20n nfin=6 asej=6.6e-15 adej=6.6e-15 $ 6 fins lvt: matches NP4

* steering gated by hold
* Hold opens the four pass gates and pulls each steering gate so that both currents flow into vdum, while the sources
* and the amplifier keep their running bias. No switch stands in series with vctrl, which keeps the window's headroom,
* and every steering gate passes an equal pass gate, so that no edge gains a delay of its own.
NN20 up_gate holdb up vss nmos_rvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15 $ 2 fins: pass gate, closed unless hold
NP17 up_gate hold up vdd pmos_rvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15 $ 2 fins: pass gate
NN21 up_gate hold vss vss nmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: turns NP5 on in hold
NN22 upb_gate holdb upb vss nmos_rvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15 $ 2 fins: pass gate
NP18 upb_gate hold upb vdd pmos_rvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15 $ 2 fins: pass gate
NP19 upb_gate holdb vdd vdd pmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: turns NP4 off in hold
NN23 dn_gate holdb dn vss nmos_rvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15 $ 2 fins: pass gate
NP20 dn_gate hold dn vdd pmos_rvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15 $ 2 fins: pass gate
NN24 dn_gate hold vss vss nmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: turns NN8 off in hold
NN25 dnb_gate holdb dnb vss nmos_rvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15 $ 2 fins: pass gate
NP21 dnb_gate hold dnb vdd pmos_rvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15 $ 2 fins: pass gate
NP22 dnb_gate holdb vdd vdd pmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: turns NN9 on in hold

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
* Hold also pulls the filter's capacitor straight to vmid, because through the filter's resistor alone the pull is too slow at ss.
NN26 zero hold vmid vss nmos_lvt l=20n nfin=4 asej=4.4e-15 adej=4.4e-15 $ 4 fins lvt: with NP23 about 2 kohm near 0.35 V
NP23 zero holdb vmid vdd pmos_lvt l=20n nfin=4 asej=4.4e-15 adej=4.4e-15 $ 4 fins lvt: with NN26 about 2 kohm near 0.35 V

* wire loads
Cvbr vbr vss {0.15f*wire_scale}
Csn sn vss {0.15f*wire_scale}
Cs5 s5 vss {0.15f*wire_scale}
Cs7 s7 vss {0.15f*wire_scale}
Csp sp vss {0.15f*wire_scale}
Cvdum vdum vss {0.15f*wire_scale}
Cup_gate up_gate vss {0.15f*wire_scale}
Cupb_gate upb_gate vss {0.15f*wire_scale}
Cdn_gate dn_gate vss {0.15f*wire_scale}
Cdnb_gate dnb_gate vss {0.15f*wire_scale}
Cvbp vbp vss {0.15f*wire_scale}
Ctp tp vss {0.15f*wire_scale}
Cpa pa vss {0.15f*wire_scale}
Cna na vss {0.15f*wire_scale}
Ctn tn vss {0.15f*wire_scale}
Choldb holdb vss {0.15f*wire_scale}
.ends pump
