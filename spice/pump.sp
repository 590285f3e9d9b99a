* Current-steering charge pump
.subckt pump vdd vss up upb dn dnb ib ib_amp hold trim0 trim1 vmid vctrl zero

* sink reference
* The mirror stays at 24 gates, because stacks of 3456 and 14500 fins by 4 gates found no operating point in the lock window decks at ff.
NP1_1 ib ib p1_1 vdd pmos_rvt l=20n nfin=96 asej=105.6e-15 adej=105.6e-15 $ 96 fins, 24 gates: takes the bias sink's 10 uA at tt (8.5 uA at ss), 2304 fin-gates for the mirror's spread
NP1_2 p1_1 ib p1_2 vdd pmos_rvt l=20n nfin=96 asej=105.6e-15 adej=105.6e-15 $ gate 2 of 24
NP1_3 p1_2 ib p1_3 vdd pmos_rvt l=20n nfin=96 asej=105.6e-15 adej=105.6e-15 $ gate 3 of 24
NP1_4 p1_3 ib p1_4 vdd pmos_rvt l=20n nfin=96 asej=105.6e-15 adej=105.6e-15 $ gate 4 of 24
NP1_5 p1_4 ib p1_5 vdd pmos_rvt l=20n nfin=96 asej=105.6e-15 adej=105.6e-15 $ gate 5 of 24
NP1_6 p1_5 ib p1_6 vdd pmos_rvt l=20n nfin=96 asej=105.6e-15 adej=105.6e-15 $ gate 6 of 24
NP1_7 p1_6 ib p1_7 vdd pmos_rvt l=20n nfin=96 asej=105.6e-15 adej=105.6e-15 $ gate 7 of 24
NP1_8 p1_7 ib p1_8 vdd pmos_rvt l=20n nfin=96 asej=105.6e-15 adej=105.6e-15 $ gate 8 of 24
NP1_9 p1_8 ib p1_9 vdd pmos_rvt l=20n nfin=96 asej=105.6e-15 adej=105.6e-15 $ gate 9 of 24
NP1_10 p1_9 ib p1_10 vdd pmos_rvt l=20n nfin=96 asej=105.6e-15 adej=105.6e-15 $ gate 10 of 24
NP1_11 p1_10 ib p1_11 vdd pmos_rvt l=20n nfin=96 asej=105.6e-15 adej=105.6e-15 $ gate 11 of 24
NP1_12 p1_11 ib p1_12 vdd pmos_rvt l=20n nfin=96 asej=105.6e-15 adej=105.6e-15 $ gate 12 of 24
NP1_13 p1_12 ib p1_13 vdd pmos_rvt l=20n nfin=96 asej=105.6e-15 adej=105.6e-15 $ gate 13 of 24
NP1_14 p1_13 ib p1_14 vdd pmos_rvt l=20n nfin=96 asej=105.6e-15 adej=105.6e-15 $ gate 14 of 24
NP1_15 p1_14 ib p1_15 vdd pmos_rvt l=20n nfin=96 asej=105.6e-15 adej=105.6e-15 $ gate 15 of 24
NP1_16 p1_15 ib p1_16 vdd pmos_rvt l=20n nfin=96 asej=105.6e-15 adej=105.6e-15 $ gate 16 of 24
NP1_17 p1_16 ib p1_17 vdd pmos_rvt l=20n nfin=96 asej=105.6e-15 adej=105.6e-15 $ gate 17 of 24
NP1_18 p1_17 ib p1_18 vdd pmos_rvt l=20n nfin=96 asej=105.6e-15 adej=105.6e-15 $ gate 18 of 24
NP1_19 p1_18 ib p1_19 vdd pmos_rvt l=20n nfin=96 asej=105.6e-15 adej=105.6e-15 $ gate 19 of 24
NP1_20 p1_19 ib p1_20 vdd pmos_rvt l=20n nfin=96 asej=105.6e-15 adej=105.6e-15 $ gate 20 of 24
NP1_21 p1_20 ib p1_21 vdd pmos_rvt l=20n nfin=96 asej=105.6e-15 adej=105.6e-15 $ gate 21 of 24
NP1_22 p1_21 ib p1_22 vdd pmos_rvt l=20n nfin=96 asej=105.6e-15 adej=105.6e-15 $ gate 22 of 24
NP1_23 p1_22 ib p1_23 vdd pmos_rvt l=20n nfin=96 asej=105.6e-15 adej=105.6e-15 $ gate 23 of 24
NP1_24 p1_23 ib vdd vdd pmos_rvt l=20n nfin=96 asej=105.6e-15 adej=105.6e-15 $ gate 24 of 24
NP2_1 vbr ib p2_1 vdd pmos_rvt l=20n nfin=403 asej=443.3e-15 adej=443.3e-15 $ 403 fins, 24 gates: 4.2 times NP1, 35.1 uA at ss, so that trim 01 gives 41.9 uA at tt, 35.1 at ss and 51.9 at ff
NP2_2 p2_1 ib p2_2 vdd pmos_rvt l=20n nfin=403 asej=443.3e-15 adej=443.3e-15 $ gate 2 of 24
NP2_3 p2_2 ib p2_3 vdd pmos_rvt l=20n nfin=403 asej=443.3e-15 adej=443.3e-15 $ gate 3 of 24
NP2_4 p2_3 ib p2_4 vdd pmos_rvt l=20n nfin=403 asej=443.3e-15 adej=443.3e-15 $ gate 4 of 24
NP2_5 p2_4 ib p2_5 vdd pmos_rvt l=20n nfin=403 asej=443.3e-15 adej=443.3e-15 $ gate 5 of 24
NP2_6 p2_5 ib p2_6 vdd pmos_rvt l=20n nfin=403 asej=443.3e-15 adej=443.3e-15 $ gate 6 of 24
NP2_7 p2_6 ib p2_7 vdd pmos_rvt l=20n nfin=403 asej=443.3e-15 adej=443.3e-15 $ gate 7 of 24
NP2_8 p2_7 ib p2_8 vdd pmos_rvt l=20n nfin=403 asej=443.3e-15 adej=443.3e-15 $ gate 8 of 24
NP2_9 p2_8 ib p2_9 vdd pmos_rvt l=20n nfin=403 asej=443.3e-15 adej=443.3e-15 $ gate 9 of 24
NP2_10 p2_9 ib p2_10 vdd pmos_rvt l=20n nfin=403 asej=443.3e-15 adej=443.3e-15 $ gate 10 of 24
NP2_11 p2_10 ib p2_11 vdd pmos_rvt l=20n nfin=403 asej=443.3e-15 adej=443.3e-15 $ gate 11 of 24
NP2_12 p2_11 ib p2_12 vdd pmos_rvt l=20n nfin=403 asej=443.3e-15 adej=443.3e-15 $ gate 12 of 24
NP2_13 p2_12 ib p2_13 vdd pmos_rvt l=20n nfin=403 asej=443.3e-15 adej=443.3e-15 $ gate 13 of 24
NP2_14 p2_13 ib p2_14 vdd pmos_rvt l=20n nfin=403 asej=443.3e-15 adej=443.3e-15 $ gate 14 of 24
NP2_15 p2_14 ib p2_15 vdd pmos_rvt l=20n nfin=403 asej=443.3e-15 adej=443.3e-15 $ gate 15 of 24
NP2_16 p2_15 ib p2_16 vdd pmos_rvt l=20n nfin=403 asej=443.3e-15 adej=443.3e-15 $ gate 16 of 24
NP2_17 p2_16 ib p2_17 vdd pmos_rvt l=20n nfin=403 asej=443.3e-15 adej=443.3e-15 $ gate 17 of 24
NP2_18 p2_17 ib p2_18 vdd pmos_rvt l=20n nfin=403 asej=443.3e-15 adej=443.3e-15 $ gate 18 of 24
NP2_19 p2_18 ib p2_19 vdd pmos_rvt l=20n nfin=403 asej=443.3e-15 adej=443.3e-15 $ gate 19 of 24
NP2_20 p2_19 ib p2_20 vdd pmos_rvt l=20n nfin=403 asej=443.3e-15 adej=443.3e-15 $ gate 20 of 24
NP2_21 p2_20 ib p2_21 vdd pmos_rvt l=20n nfin=403 asej=443.3e-15 adej=443.3e-15 $ gate 21 of 24
NP2_22 p2_21 ib p2_22 vdd pmos_rvt l=20n nfin=403 asej=443.3e-15 adej=443.3e-15 $ gate 22 of 24
NP2_23 p2_22 ib p2_23 vdd pmos_rvt l=20n nfin=403 asej=443.3e-15 adej=443.3e-15 $ gate 23 of 24
NP2_24 p2_23 ib vdd vdd pmos_rvt l=20n nfin=403 asej=443.3e-15 adej=443.3e-15 $ gate 24 of 24
NN1_1 vbr vbr n1_1 vss nmos_rvt l=20n nfin=128 asej=140.8e-15 adej=140.8e-15 $ 128 fins, 16 gates: four units, twice as long as a leg because it does not switch
NN1_2 n1_1 vbr n1_2 vss nmos_rvt l=20n nfin=128 asej=140.8e-15 adej=140.8e-15 $ gate 2 of 16
NN1_3 n1_2 vbr n1_3 vss nmos_rvt l=20n nfin=128 asej=140.8e-15 adej=140.8e-15 $ gate 3 of 16
NN1_4 n1_3 vbr n1_4 vss nmos_rvt l=20n nfin=128 asej=140.8e-15 adej=140.8e-15 $ gate 4 of 16
NN1_5 n1_4 vbr n1_5 vss nmos_rvt l=20n nfin=128 asej=140.8e-15 adej=140.8e-15 $ gate 5 of 16
NN1_6 n1_5 vbr n1_6 vss nmos_rvt l=20n nfin=128 asej=140.8e-15 adej=140.8e-15 $ gate 6 of 16
NN1_7 n1_6 vbr n1_7 vss nmos_rvt l=20n nfin=128 asej=140.8e-15 adej=140.8e-15 $ gate 7 of 16
NN1_8 n1_7 vbr n1_8 vss nmos_rvt l=20n nfin=128 asej=140.8e-15 adej=140.8e-15 $ gate 8 of 16
NN1_9 n1_8 vbr n1_9 vss nmos_rvt l=20n nfin=128 asej=140.8e-15 adej=140.8e-15 $ gate 9 of 16
NN1_10 n1_9 vbr n1_10 vss nmos_rvt l=20n nfin=128 asej=140.8e-15 adej=140.8e-15 $ gate 10 of 16
NN1_11 n1_10 vbr n1_11 vss nmos_rvt l=20n nfin=128 asej=140.8e-15 adej=140.8e-15 $ gate 11 of 16
NN1_12 n1_11 vbr n1_12 vss nmos_rvt l=20n nfin=128 asej=140.8e-15 adej=140.8e-15 $ gate 12 of 16
NN1_13 n1_12 vbr n1_13 vss nmos_rvt l=20n nfin=128 asej=140.8e-15 adej=140.8e-15 $ gate 13 of 16
NN1_14 n1_13 vbr n1_14 vss nmos_rvt l=20n nfin=128 asej=140.8e-15 adej=140.8e-15 $ gate 14 of 16
NN1_15 n1_14 vbr n1_15 vss nmos_rvt l=20n nfin=128 asej=140.8e-15 adej=140.8e-15 $ gate 15 of 16
NN1_16 n1_15 vbr vss vss nmos_rvt l=20n nfin=128 asej=140.8e-15 adej=140.8e-15 $ gate 16 of 16

* sink legs
* Only the trim legs carry an enable switch. Its drop lowers their share by a few percent, which the trim steps tolerate.
* The legs stay at 8 gates, because a longer stack holds more charge, which upsets one-sided pulses.
NN3_1 sn vbr n3_1 vss nmos_rvt l=20n nfin=48 asej=52.8e-15 adej=52.8e-15 $ 48 fins, 8 gates: three units, with no enable switch so that it keeps its headroom at vctrl = 0.20 V
NN3_2 n3_1 vbr n3_2 vss nmos_rvt l=20n nfin=48 asej=52.8e-15 adej=52.8e-15 $ gate 2 of 8
NN3_3 n3_2 vbr n3_3 vss nmos_rvt l=20n nfin=48 asej=52.8e-15 adej=52.8e-15 $ gate 3 of 8
NN3_4 n3_3 vbr n3_4 vss nmos_rvt l=20n nfin=48 asej=52.8e-15 adej=52.8e-15 $ gate 4 of 8
NN3_5 n3_4 vbr n3_5 vss nmos_rvt l=20n nfin=48 asej=52.8e-15 adej=52.8e-15 $ gate 5 of 8
NN3_6 n3_5 vbr n3_6 vss nmos_rvt l=20n nfin=48 asej=52.8e-15 adej=52.8e-15 $ gate 6 of 8
NN3_7 n3_6 vbr n3_7 vss nmos_rvt l=20n nfin=48 asej=52.8e-15 adej=52.8e-15 $ gate 7 of 8
NN3_8 n3_7 vbr vss vss nmos_rvt l=20n nfin=48 asej=52.8e-15 adej=52.8e-15 $ gate 8 of 8
NN4 sn trim0 s5 vss nmos_rvt l=20n nfin=4 asej=4.4e-15 adej=4.4e-15 $ 4 fins: enables one unit on trim0
NN5_1 s5 vbr n5_1 vss nmos_rvt l=20n nfin=16 asej=17.6e-15 adej=17.6e-15 $ 16 fins, 8 gates: one unit of 10 uA
NN5_2 n5_1 vbr n5_2 vss nmos_rvt l=20n nfin=16 asej=17.6e-15 adej=17.6e-15 $ gate 2 of 8
NN5_3 n5_2 vbr n5_3 vss nmos_rvt l=20n nfin=16 asej=17.6e-15 adej=17.6e-15 $ gate 3 of 8
NN5_4 n5_3 vbr n5_4 vss nmos_rvt l=20n nfin=16 asej=17.6e-15 adej=17.6e-15 $ gate 4 of 8
NN5_5 n5_4 vbr n5_5 vss nmos_rvt l=20n nfin=16 asej=17.6e-15 adej=17.6e-15 $ gate 5 of 8
NN5_6 n5_5 vbr n5_6 vss nmos_rvt l=20n nfin=16 asej=17.6e-15 adej=17.6e-15 $ gate 6 of 8
NN5_7 n5_6 vbr n5_7 vss nmos_rvt l=20n nfin=16 asej=17.6e-15 adej=17.6e-15 $ gate 7 of 8
NN5_8 n5_7 vbr vss vss nmos_rvt l=20n nfin=16 asej=17.6e-15 adej=17.6e-15 $ gate 8 of 8
NN6 sn trim1 s7 vss nmos_rvt l=20n nfin=8 asej=8.8e-15 adej=8.8e-15 $ 8 fins: enables two units on trim1
NN7_1 s7 vbr n7_1 vss nmos_rvt l=20n nfin=32 asej=35.2e-15 adej=35.2e-15 $ 32 fins, 8 gates: two units
NN7_2 n7_1 vbr n7_2 vss nmos_rvt l=20n nfin=32 asej=35.2e-15 adej=35.2e-15 $ gate 2 of 8
NN7_3 n7_2 vbr n7_3 vss nmos_rvt l=20n nfin=32 asej=35.2e-15 adej=35.2e-15 $ gate 3 of 8
NN7_4 n7_3 vbr n7_4 vss nmos_rvt l=20n nfin=32 asej=35.2e-15 adej=35.2e-15 $ gate 4 of 8
NN7_5 n7_4 vbr n7_5 vss nmos_rvt l=20n nfin=32 asej=35.2e-15 adej=35.2e-15 $ gate 5 of 8
NN7_6 n7_5 vbr n7_6 vss nmos_rvt l=20n nfin=32 asej=35.2e-15 adej=35.2e-15 $ gate 6 of 8
NN7_7 n7_6 vbr n7_7 vss nmos_rvt l=20n nfin=32 asej=35.2e-15 adej=35.2e-15 $ gate 7 of 8
NN7_8 n7_7 vbr vss vss nmos_rvt l=20n nfin=32 asej=35.2e-15 adej=35.2e-15 $ gate 8 of 8

* down steering
NN8 vctrl dn_gate sn vss nmos_lvt l=20n nfin=20 asej=22.0e-15 adej=22.0e-15 $ 20 fins lvt: drops 25 mV at 50 uA (trim 11, vctrl = 0.20 V, ss)
NN9 vdum dnb_gate sn vss nmos_lvt l=20n nfin=20 asej=22.0e-15 adej=22.0e-15 $ 20 fins lvt: matches NN8, 7 mV sigma

* up source, its gate set by the replica amplifier
NP3_1 sp vbp p3_1 vdd pmos_lvt l=20n nfin=32 asej=35.2e-15 adej=35.2e-15 $ 32 fins lvt, 2 gates: 52 uA with 0.14 V across it at trim 11, 0.50 V and ss, where it leaves saturation and moves 0.29 % per mV; vbp stays within 0.31 to 0.42 V
NP3_2 p3_1 vbp vdd vdd pmos_lvt l=20n nfin=32 asej=35.2e-15 adej=35.2e-15 $ gate 2 of 2
NP4 vctrl upb_gate sp vdd pmos_lvt l=20n nfin=32 asej=35.2e-15 adej=35.2e-15 $ 32 fins lvt: drops 24 mV at 52 uA (trim 11, vctrl = 0.50 V, ss)
NP5 vdum up_gate sp vdd pmos_lvt l=20n nfin=32 asej=35.2e-15 adej=35.2e-15 $ 32 fins lvt: matches NP4, 5 mV sigma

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
* The pairs are rvt and their loads lvt, so that each pair keeps 0.13 V or more across it at its own end of the window at ss.
NP6_1 ib_amp ib_amp p6_1 vdd pmos_rvt l=20n nfin=16 asej=17.6e-15 adej=17.6e-15 $ 16 fins, 4 gates: takes the bias sink's 10 uA at tt (8.4 uA at ss), twice the PMOS tail
NP6_2 p6_1 ib_amp p6_2 vdd pmos_rvt l=20n nfin=16 asej=17.6e-15 adej=17.6e-15 $ gate 2 of 4
NP6_3 p6_2 ib_amp p6_3 vdd pmos_rvt l=20n nfin=16 asej=17.6e-15 adej=17.6e-15 $ gate 3 of 4
NP6_4 p6_3 ib_amp vdd vdd pmos_rvt l=20n nfin=16 asej=17.6e-15 adej=17.6e-15 $ gate 4 of 4
NP7_1 tp ib_amp p7_1 vdd pmos_rvt l=20n nfin=8 asej=8.8e-15 adej=8.8e-15 $ 8 fins, 4 gates: 5 uA tail of the PMOS pair
NP7_2 p7_1 ib_amp p7_2 vdd pmos_rvt l=20n nfin=8 asej=8.8e-15 adej=8.8e-15 $ gate 2 of 4
NP7_3 p7_2 ib_amp p7_3 vdd pmos_rvt l=20n nfin=8 asej=8.8e-15 adej=8.8e-15 $ gate 3 of 4
NP7_4 p7_3 ib_amp vdd vdd pmos_rvt l=20n nfin=8 asej=8.8e-15 adej=8.8e-15 $ gate 4 of 4
NP8_1 pa vdum p8_1 vdd pmos_rvt l=20n nfin=16 asej=17.6e-15 adej=17.6e-15 $ 16 fins, 4 gates: active at the low end of the window, 0.19 V across it at 0.20 V and ss
NP8_2 p8_1 vdum p8_2 vdd pmos_rvt l=20n nfin=16 asej=17.6e-15 adej=17.6e-15 $ gate 2 of 4
NP8_3 p8_2 vdum p8_3 vdd pmos_rvt l=20n nfin=16 asej=17.6e-15 adej=17.6e-15 $ gate 3 of 4
NP8_4 p8_3 vdum tp vdd pmos_rvt l=20n nfin=16 asej=17.6e-15 adej=17.6e-15 $ gate 4 of 4
NP9_1 vbp vctrl p9_1 vdd pmos_rvt l=20n nfin=16 asej=17.6e-15 adej=17.6e-15 $ 16 fins, 4 gates: matches NP8
NP9_2 p9_1 vctrl p9_2 vdd pmos_rvt l=20n nfin=16 asej=17.6e-15 adej=17.6e-15 $ gate 2 of 4
NP9_3 p9_2 vctrl p9_3 vdd pmos_rvt l=20n nfin=16 asej=17.6e-15 adej=17.6e-15 $ gate 3 of 4
NP9_4 p9_3 vctrl tp vdd pmos_rvt l=20n nfin=16 asej=17.6e-15 adej=17.6e-15 $ gate 4 of 4
NN10_1 pa pa n10_1 vss nmos_lvt l=20n nfin=8 asej=8.8e-15 adej=8.8e-15 $ 8 fins lvt, 8 gates: load of the PMOS pair
NN10_2 n10_1 pa n10_2 vss nmos_lvt l=20n nfin=8 asej=8.8e-15 adej=8.8e-15 $ gate 2 of 8
NN10_3 n10_2 pa n10_3 vss nmos_lvt l=20n nfin=8 asej=8.8e-15 adej=8.8e-15 $ gate 3 of 8
NN10_4 n10_3 pa n10_4 vss nmos_lvt l=20n nfin=8 asej=8.8e-15 adej=8.8e-15 $ gate 4 of 8
NN10_5 n10_4 pa n10_5 vss nmos_lvt l=20n nfin=8 asej=8.8e-15 adej=8.8e-15 $ gate 5 of 8
NN10_6 n10_5 pa n10_6 vss nmos_lvt l=20n nfin=8 asej=8.8e-15 adej=8.8e-15 $ gate 6 of 8
NN10_7 n10_6 pa n10_7 vss nmos_lvt l=20n nfin=8 asej=8.8e-15 adej=8.8e-15 $ gate 7 of 8
NN10_8 n10_7 pa vss vss nmos_lvt l=20n nfin=8 asej=8.8e-15 adej=8.8e-15 $ gate 8 of 8
NN11_1 vbp pa n11_1 vss nmos_lvt l=20n nfin=8 asej=8.8e-15 adej=8.8e-15 $ 8 fins lvt, 8 gates: mirror of NN10
NN11_2 n11_1 pa n11_2 vss nmos_lvt l=20n nfin=8 asej=8.8e-15 adej=8.8e-15 $ gate 2 of 8
NN11_3 n11_2 pa n11_3 vss nmos_lvt l=20n nfin=8 asej=8.8e-15 adej=8.8e-15 $ gate 3 of 8
NN11_4 n11_3 pa n11_4 vss nmos_lvt l=20n nfin=8 asej=8.8e-15 adej=8.8e-15 $ gate 4 of 8
NN11_5 n11_4 pa n11_5 vss nmos_lvt l=20n nfin=8 asej=8.8e-15 adej=8.8e-15 $ gate 5 of 8
NN11_6 n11_5 pa n11_6 vss nmos_lvt l=20n nfin=8 asej=8.8e-15 adej=8.8e-15 $ gate 6 of 8
NN11_7 n11_6 pa n11_7 vss nmos_lvt l=20n nfin=8 asej=8.8e-15 adej=8.8e-15 $ gate 7 of 8
NN11_8 n11_7 pa vss vss nmos_lvt l=20n nfin=8 asej=8.8e-15 adej=8.8e-15 $ gate 8 of 8
NN12_1 na vdum n12_1 vss nmos_rvt l=20n nfin=32 asej=35.2e-15 adej=35.2e-15 $ 32 fins, 4 gates: active at the high end of the window, 0.13 V across it at 0.50 V and ss
NN12_2 n12_1 vdum n12_2 vss nmos_rvt l=20n nfin=32 asej=35.2e-15 adej=35.2e-15 $ gate 2 of 4
NN12_3 n12_2 vdum n12_3 vss nmos_rvt l=20n nfin=32 asej=35.2e-15 adej=35.2e-15 $ gate 3 of 4
NN12_4 n12_3 vdum tn vss nmos_rvt l=20n nfin=32 asej=35.2e-15 adej=35.2e-15 $ gate 4 of 4
NN13_1 vbp vctrl n13_1 vss nmos_rvt l=20n nfin=32 asej=35.2e-15 adej=35.2e-15 $ 32 fins, 4 gates: matches NN12
NN13_2 n13_1 vctrl n13_2 vss nmos_rvt l=20n nfin=32 asej=35.2e-15 adej=35.2e-15 $ gate 2 of 4
NN13_3 n13_2 vctrl n13_3 vss nmos_rvt l=20n nfin=32 asej=35.2e-15 adej=35.2e-15 $ gate 3 of 4
NN13_4 n13_3 vctrl tn vss nmos_rvt l=20n nfin=32 asej=35.2e-15 adej=35.2e-15 $ gate 4 of 4
NN14_1 tn vbr n14_1 vss nmos_rvt l=20n nfin=8 asej=8.8e-15 adej=8.8e-15 $ 8 fins, 8 gates: 5 uA tail of the NMOS pair, half a unit
NN14_2 n14_1 vbr n14_2 vss nmos_rvt l=20n nfin=8 asej=8.8e-15 adej=8.8e-15 $ gate 2 of 8
NN14_3 n14_2 vbr n14_3 vss nmos_rvt l=20n nfin=8 asej=8.8e-15 adej=8.8e-15 $ gate 3 of 8
NN14_4 n14_3 vbr n14_4 vss nmos_rvt l=20n nfin=8 asej=8.8e-15 adej=8.8e-15 $ gate 4 of 8
NN14_5 n14_4 vbr n14_5 vss nmos_rvt l=20n nfin=8 asej=8.8e-15 adej=8.8e-15 $ gate 5 of 8
NN14_6 n14_5 vbr n14_6 vss nmos_rvt l=20n nfin=8 asej=8.8e-15 adej=8.8e-15 $ gate 6 of 8
NN14_7 n14_6 vbr n14_7 vss nmos_rvt l=20n nfin=8 asej=8.8e-15 adej=8.8e-15 $ gate 7 of 8
NN14_8 n14_7 vbr vss vss nmos_rvt l=20n nfin=8 asej=8.8e-15 adej=8.8e-15 $ gate 8 of 8
NP10_1 na na p10_1 vdd pmos_lvt l=20n nfin=16 asej=17.6e-15 adej=17.6e-15 $ 16 fins lvt, 16 gates: load of the NMOS pair
NP10_2 p10_1 na p10_2 vdd pmos_lvt l=20n nfin=16 asej=17.6e-15 adej=17.6e-15 $ gate 2 of 16
NP10_3 p10_2 na p10_3 vdd pmos_lvt l=20n nfin=16 asej=17.6e-15 adej=17.6e-15 $ gate 3 of 16
NP10_4 p10_3 na p10_4 vdd pmos_lvt l=20n nfin=16 asej=17.6e-15 adej=17.6e-15 $ gate 4 of 16
NP10_5 p10_4 na p10_5 vdd pmos_lvt l=20n nfin=16 asej=17.6e-15 adej=17.6e-15 $ gate 5 of 16
NP10_6 p10_5 na p10_6 vdd pmos_lvt l=20n nfin=16 asej=17.6e-15 adej=17.6e-15 $ gate 6 of 16
NP10_7 p10_6 na p10_7 vdd pmos_lvt l=20n nfin=16 asej=17.6e-15 adej=17.6e-15 $ gate 7 of 16
NP10_8 p10_7 na p10_8 vdd pmos_lvt l=20n nfin=16 asej=17.6e-15 adej=17.6e-15 $ gate 8 of 16
NP10_9 p10_8 na p10_9 vdd pmos_lvt l=20n nfin=16 asej=17.6e-15 adej=17.6e-15 $ gate 9 of 16
NP10_10 p10_9 na p10_10 vdd pmos_lvt l=20n nfin=16 asej=17.6e-15 adej=17.6e-15 $ gate 10 of 16
NP10_11 p10_10 na p10_11 vdd pmos_lvt l=20n nfin=16 asej=17.6e-15 adej=17.6e-15 $ gate 11 of 16
NP10_12 p10_11 na p10_12 vdd pmos_lvt l=20n nfin=16 asej=17.6e-15 adej=17.6e-15 $ gate 12 of 16
NP10_13 p10_12 na p10_13 vdd pmos_lvt l=20n nfin=16 asej=17.6e-15 adej=17.6e-15 $ gate 13 of 16
NP10_14 p10_13 na p10_14 vdd pmos_lvt l=20n nfin=16 asej=17.6e-15 adej=17.6e-15 $ gate 14 of 16
NP10_15 p10_14 na p10_15 vdd pmos_lvt l=20n nfin=16 asej=17.6e-15 adej=17.6e-15 $ gate 15 of 16
NP10_16 p10_15 na vdd vdd pmos_lvt l=20n nfin=16 asej=17.6e-15 adej=17.6e-15 $ gate 16 of 16
NP11_1 vbp na p11_1 vdd pmos_lvt l=20n nfin=16 asej=17.6e-15 adej=17.6e-15 $ 16 fins lvt, 16 gates: mirror of NP10
NP11_2 p11_1 na p11_2 vdd pmos_lvt l=20n nfin=16 asej=17.6e-15 adej=17.6e-15 $ gate 2 of 16
NP11_3 p11_2 na p11_3 vdd pmos_lvt l=20n nfin=16 asej=17.6e-15 adej=17.6e-15 $ gate 3 of 16
NP11_4 p11_3 na p11_4 vdd pmos_lvt l=20n nfin=16 asej=17.6e-15 adej=17.6e-15 $ gate 4 of 16
NP11_5 p11_4 na p11_5 vdd pmos_lvt l=20n nfin=16 asej=17.6e-15 adej=17.6e-15 $ gate 5 of 16
NP11_6 p11_5 na p11_6 vdd pmos_lvt l=20n nfin=16 asej=17.6e-15 adej=17.6e-15 $ gate 6 of 16
NP11_7 p11_6 na p11_7 vdd pmos_lvt l=20n nfin=16 asej=17.6e-15 adej=17.6e-15 $ gate 7 of 16
NP11_8 p11_7 na p11_8 vdd pmos_lvt l=20n nfin=16 asej=17.6e-15 adej=17.6e-15 $ gate 8 of 16
NP11_9 p11_8 na p11_9 vdd pmos_lvt l=20n nfin=16 asej=17.6e-15 adej=17.6e-15 $ gate 9 of 16
NP11_10 p11_9 na p11_10 vdd pmos_lvt l=20n nfin=16 asej=17.6e-15 adej=17.6e-15 $ gate 10 of 16
NP11_11 p11_10 na p11_11 vdd pmos_lvt l=20n nfin=16 asej=17.6e-15 adej=17.6e-15 $ gate 11 of 16
NP11_12 p11_11 na p11_12 vdd pmos_lvt l=20n nfin=16 asej=17.6e-15 adej=17.6e-15 $ gate 12 of 16
NP11_13 p11_12 na p11_13 vdd pmos_lvt l=20n nfin=16 asej=17.6e-15 adej=17.6e-15 $ gate 13 of 16
NP11_14 p11_13 na p11_14 vdd pmos_lvt l=20n nfin=16 asej=17.6e-15 adej=17.6e-15 $ gate 14 of 16
NP11_15 p11_14 na p11_15 vdd pmos_lvt l=20n nfin=16 asej=17.6e-15 adej=17.6e-15 $ gate 15 of 16
NP11_16 p11_15 na vdd vdd pmos_lvt l=20n nfin=16 asej=17.6e-15 adej=17.6e-15 $ gate 16 of 16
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

* stack nodes
Cp1_1 p1_1 vss {0.15f*wire_scale}
Cp1_2 p1_2 vss {0.15f*wire_scale}
Cp1_3 p1_3 vss {0.15f*wire_scale}
Cp1_4 p1_4 vss {0.15f*wire_scale}
Cp1_5 p1_5 vss {0.15f*wire_scale}
Cp1_6 p1_6 vss {0.15f*wire_scale}
Cp1_7 p1_7 vss {0.15f*wire_scale}
Cp1_8 p1_8 vss {0.15f*wire_scale}
Cp1_9 p1_9 vss {0.15f*wire_scale}
Cp1_10 p1_10 vss {0.15f*wire_scale}
Cp1_11 p1_11 vss {0.15f*wire_scale}
Cp1_12 p1_12 vss {0.15f*wire_scale}
Cp1_13 p1_13 vss {0.15f*wire_scale}
Cp1_14 p1_14 vss {0.15f*wire_scale}
Cp1_15 p1_15 vss {0.15f*wire_scale}
Cp1_16 p1_16 vss {0.15f*wire_scale}
Cp1_17 p1_17 vss {0.15f*wire_scale}
Cp1_18 p1_18 vss {0.15f*wire_scale}
Cp1_19 p1_19 vss {0.15f*wire_scale}
Cp1_20 p1_20 vss {0.15f*wire_scale}
Cp1_21 p1_21 vss {0.15f*wire_scale}
Cp1_22 p1_22 vss {0.15f*wire_scale}
Cp1_23 p1_23 vss {0.15f*wire_scale}
Cp2_1 p2_1 vss {0.15f*wire_scale}
Cp2_2 p2_2 vss {0.15f*wire_scale}
Cp2_3 p2_3 vss {0.15f*wire_scale}
Cp2_4 p2_4 vss {0.15f*wire_scale}
Cp2_5 p2_5 vss {0.15f*wire_scale}
Cp2_6 p2_6 vss {0.15f*wire_scale}
Cp2_7 p2_7 vss {0.15f*wire_scale}
Cp2_8 p2_8 vss {0.15f*wire_scale}
Cp2_9 p2_9 vss {0.15f*wire_scale}
Cp2_10 p2_10 vss {0.15f*wire_scale}
Cp2_11 p2_11 vss {0.15f*wire_scale}
Cp2_12 p2_12 vss {0.15f*wire_scale}
Cp2_13 p2_13 vss {0.15f*wire_scale}
Cp2_14 p2_14 vss {0.15f*wire_scale}
Cp2_15 p2_15 vss {0.15f*wire_scale}
Cp2_16 p2_16 vss {0.15f*wire_scale}
Cp2_17 p2_17 vss {0.15f*wire_scale}
Cp2_18 p2_18 vss {0.15f*wire_scale}
Cp2_19 p2_19 vss {0.15f*wire_scale}
Cp2_20 p2_20 vss {0.15f*wire_scale}
Cp2_21 p2_21 vss {0.15f*wire_scale}
Cp2_22 p2_22 vss {0.15f*wire_scale}
Cp2_23 p2_23 vss {0.15f*wire_scale}
Cn1_1 n1_1 vss {0.15f*wire_scale}
Cn1_2 n1_2 vss {0.15f*wire_scale}
Cn1_3 n1_3 vss {0.15f*wire_scale}
Cn1_4 n1_4 vss {0.15f*wire_scale}
Cn1_5 n1_5 vss {0.15f*wire_scale}
Cn1_6 n1_6 vss {0.15f*wire_scale}
Cn1_7 n1_7 vss {0.15f*wire_scale}
Cn1_8 n1_8 vss {0.15f*wire_scale}
Cn1_9 n1_9 vss {0.15f*wire_scale}
Cn1_10 n1_10 vss {0.15f*wire_scale}
Cn1_11 n1_11 vss {0.15f*wire_scale}
Cn1_12 n1_12 vss {0.15f*wire_scale}
Cn1_13 n1_13 vss {0.15f*wire_scale}
Cn1_14 n1_14 vss {0.15f*wire_scale}
Cn1_15 n1_15 vss {0.15f*wire_scale}
Cn3_1 n3_1 vss {0.15f*wire_scale}
Cn3_2 n3_2 vss {0.15f*wire_scale}
Cn3_3 n3_3 vss {0.15f*wire_scale}
Cn3_4 n3_4 vss {0.15f*wire_scale}
Cn3_5 n3_5 vss {0.15f*wire_scale}
Cn3_6 n3_6 vss {0.15f*wire_scale}
Cn3_7 n3_7 vss {0.15f*wire_scale}
Cn5_1 n5_1 vss {0.15f*wire_scale}
Cn5_2 n5_2 vss {0.15f*wire_scale}
Cn5_3 n5_3 vss {0.15f*wire_scale}
Cn5_4 n5_4 vss {0.15f*wire_scale}
Cn5_5 n5_5 vss {0.15f*wire_scale}
Cn5_6 n5_6 vss {0.15f*wire_scale}
Cn5_7 n5_7 vss {0.15f*wire_scale}
Cn7_1 n7_1 vss {0.15f*wire_scale}
Cn7_2 n7_2 vss {0.15f*wire_scale}
Cn7_3 n7_3 vss {0.15f*wire_scale}
Cn7_4 n7_4 vss {0.15f*wire_scale}
Cn7_5 n7_5 vss {0.15f*wire_scale}
Cn7_6 n7_6 vss {0.15f*wire_scale}
Cn7_7 n7_7 vss {0.15f*wire_scale}
Cp3_1 p3_1 vss {0.15f*wire_scale}
Cp6_1 p6_1 vss {0.15f*wire_scale}
Cp6_2 p6_2 vss {0.15f*wire_scale}
Cp6_3 p6_3 vss {0.15f*wire_scale}
Cp7_1 p7_1 vss {0.15f*wire_scale}
Cp7_2 p7_2 vss {0.15f*wire_scale}
Cp7_3 p7_3 vss {0.15f*wire_scale}
Cp8_1 p8_1 vss {0.15f*wire_scale}
Cp8_2 p8_2 vss {0.15f*wire_scale}
Cp8_3 p8_3 vss {0.15f*wire_scale}
Cp9_1 p9_1 vss {0.15f*wire_scale}
Cp9_2 p9_2 vss {0.15f*wire_scale}
Cp9_3 p9_3 vss {0.15f*wire_scale}
Cn10_1 n10_1 vss {0.15f*wire_scale}
Cn10_2 n10_2 vss {0.15f*wire_scale}
Cn10_3 n10_3 vss {0.15f*wire_scale}
Cn10_4 n10_4 vss {0.15f*wire_scale}
Cn10_5 n10_5 vss {0.15f*wire_scale}
Cn10_6 n10_6 vss {0.15f*wire_scale}
Cn10_7 n10_7 vss {0.15f*wire_scale}
Cn11_1 n11_1 vss {0.15f*wire_scale}
Cn11_2 n11_2 vss {0.15f*wire_scale}
Cn11_3 n11_3 vss {0.15f*wire_scale}
Cn11_4 n11_4 vss {0.15f*wire_scale}
Cn11_5 n11_5 vss {0.15f*wire_scale}
Cn11_6 n11_6 vss {0.15f*wire_scale}
Cn11_7 n11_7 vss {0.15f*wire_scale}
Cn12_1 n12_1 vss {0.15f*wire_scale}
Cn12_2 n12_2 vss {0.15f*wire_scale}
Cn12_3 n12_3 vss {0.15f*wire_scale}
Cn13_1 n13_1 vss {0.15f*wire_scale}
Cn13_2 n13_2 vss {0.15f*wire_scale}
Cn13_3 n13_3 vss {0.15f*wire_scale}
Cn14_1 n14_1 vss {0.15f*wire_scale}
Cn14_2 n14_2 vss {0.15f*wire_scale}
Cn14_3 n14_3 vss {0.15f*wire_scale}
Cn14_4 n14_4 vss {0.15f*wire_scale}
Cn14_5 n14_5 vss {0.15f*wire_scale}
Cn14_6 n14_6 vss {0.15f*wire_scale}
Cn14_7 n14_7 vss {0.15f*wire_scale}
Cp10_1 p10_1 vss {0.15f*wire_scale}
Cp10_2 p10_2 vss {0.15f*wire_scale}
Cp10_3 p10_3 vss {0.15f*wire_scale}
Cp10_4 p10_4 vss {0.15f*wire_scale}
Cp10_5 p10_5 vss {0.15f*wire_scale}
Cp10_6 p10_6 vss {0.15f*wire_scale}
Cp10_7 p10_7 vss {0.15f*wire_scale}
Cp10_8 p10_8 vss {0.15f*wire_scale}
Cp10_9 p10_9 vss {0.15f*wire_scale}
Cp10_10 p10_10 vss {0.15f*wire_scale}
Cp10_11 p10_11 vss {0.15f*wire_scale}
Cp10_12 p10_12 vss {0.15f*wire_scale}
Cp10_13 p10_13 vss {0.15f*wire_scale}
Cp10_14 p10_14 vss {0.15f*wire_scale}
Cp10_15 p10_15 vss {0.15f*wire_scale}
Cp11_1 p11_1 vss {0.15f*wire_scale}
Cp11_2 p11_2 vss {0.15f*wire_scale}
Cp11_3 p11_3 vss {0.15f*wire_scale}
Cp11_4 p11_4 vss {0.15f*wire_scale}
Cp11_5 p11_5 vss {0.15f*wire_scale}
Cp11_6 p11_6 vss {0.15f*wire_scale}
Cp11_7 p11_7 vss {0.15f*wire_scale}
Cp11_8 p11_8 vss {0.15f*wire_scale}
Cp11_9 p11_9 vss {0.15f*wire_scale}
Cp11_10 p11_10 vss {0.15f*wire_scale}
Cp11_11 p11_11 vss {0.15f*wire_scale}
Cp11_12 p11_12 vss {0.15f*wire_scale}
Cp11_13 p11_13 vss {0.15f*wire_scale}
Cp11_14 p11_14 vss {0.15f*wire_scale}
Cp11_15 p11_15 vss {0.15f*wire_scale}
.ends pump
