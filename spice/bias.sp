* Beta-multiplier bias
.subckt bias vdd vss pd ib_pump ib_amp ib_vco vmid

* core mirror
NP1 pg pg vdd vdd pmos_rvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15 $ 2 fins: 2.5 uA near threshold leaves 0.25 V for the NMOS side at 0.665 V
NP2 vgn pg vdd vdd pmos_rvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15 $ 2 fins: matches NP1

* beta multiplier
NN1 vgn vgn vss vss nmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: unit device of the PTAT pair
NN2 pg vgn src vss nmos_rvt l=20n nfin=8 asej=8.8e-15 adej=8.8e-15 $ 8 fins: ratio 8 sets the PTAT voltage on R1
R1 src vss {29k*res_scale}

* start-up leg
Rstart vdd start {2Meg*res_scale}
NN3 pg start vss vss nmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: pulls the mirror gate until the core carries current
NN4 start vgn vss vss nmos_lvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin lvt: releases start-up near 0.25 V on vgn, below the running level
NN5 start pd vss vss nmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: holds start-up off in power-down

* power-down
NN6 vgn pd vss vss nmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: overpowers the core near threshold
NN7 vbn pd vss vss nmos_rvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15 $ 2 fins: shuts the output mirror

* CTAT share
* R2 takes V_GS/R2 from eight times the core current, and NN9 returns the remainder, so that vbn carries V_GS/R2 less about one core current.
NP3 vgs pg vdd vdd pmos_rvt l=20n nfin=16 asej=17.6e-15 adej=17.6e-15 $ 16 fins: eight times the core current keeps NN8 on at -40 C, with 3.4 uA beside the 14 uA in R2 at tt
NN8 vgs vgs vss vss nmos_lvt l=20n nfin=4 asej=4.4e-15 adej=4.4e-15 $ 4 fins lvt: the low V_GS makes the threshold's shift a larger share of V_GS/R2, so that the slow corner makes up for its low supply and the fast corner for its high one
R2 vgs vss {19.1k*res_scale} $ 19.1 kohm: sets vmid to 0.350 V at tt
NN9 vbn vgs vss vss nmos_lvt l=20n nfin=4 asej=4.4e-15 adej=4.4e-15 $ 4 fins lvt: copies NN8

* output mirror
NP4 vbn pg vdd vdd pmos_rvt l=20n nfin=14 asej=15.4e-15 adej=15.4e-15 $ 14 fins: seven times the core current, one less than NP3, so that vbn loses one core current, which cancels the rise of V_GS with NN8's PTAT current
NN10 vbn vbn vss vss nmos_rvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15 $ 2 fins: reference for the 10 uA sinks
NN11 ib_pump vbn vss vss nmos_rvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15 $ 2 fins: copies NN10
NN12 ib_amp vbn vss vss nmos_rvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15 $ 2 fins: copies NN10
NN13 ib_vco vbn vss vss nmos_rvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15 $ 2 fins: copies NN10

* window centre
NN14 mid vbn vss vss nmos_rvt l=20n nfin=4 asej=4.4e-15 adej=4.4e-15 $ 4 fins: 20 uA into the vmid mirror
NP5 mid mid vdd vdd pmos_rvt l=20n nfin=4 asej=4.4e-15 adej=4.4e-15 $ 4 fins: diode for the vmid mirror
NP6 vmid mid vdd vdd pmos_rvt l=20n nfin=20 asej=22e-15 adej=22e-15 $ 20 fins: 100 uA into a 3.74 kohm R3, so that vmid pulls the filter (13.5 pF behind 9.0 kohm) with a time constant near 190 ns at tt (the fit's hold deck)
R3 vmid vss {3.74k*res_scale}

* wire loads
Cpg pg vss {0.15f*wire_scale}
Cvgn vgn vss {0.15f*wire_scale}
Csrc src vss {0.15f*wire_scale}
Cstart start vss {0.15f*wire_scale}
Cvgs vgs vss {0.15f*wire_scale}
Cvbn vbn vss {0.15f*wire_scale}
Cmid mid vss {0.15f*wire_scale}
.ends bias
