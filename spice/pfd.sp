* TSPC phase-frequency detector
.subckt pfd vdd vss ref div up upb dn dnb

* input buffers
* Each input passes two inverters, and div's are weaker, so that div reaches its flip-flop later by
* about the PFD and pump's own skew and the net charge per cycle is near zero with div and ref in
* phase: 1.4, 0.5 and 2.4 ps at tt, ss and ff against 6.3, 8.0 and 5.4 ps without the buffers, and
* -0.5 and -2.1 ps at tt and ss with doubled wire loads (doc/notes/pfd-div-delay.md). The inverters
* slow down with the corner as the skew does, and the two paths' wire loads offset each other.
NPri1 refb ref vdd vdd pmos_rvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15 $ 2 fins: the faster path, sets the reference's delay
NNri1 refb ref vss vss nmos_rvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15 $ 2 fins: as NPri1
NPri2 refd refb vdd vdd pmos_rvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15 $ 2 fins: drives the ref flip-flop
NNri2 refd refb vss vss nmos_rvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15 $ 2 fins: drives the ref flip-flop
NPdi1 divb div vdd vdd pmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: half the ref path's strength, about 5 ps later over the two stages at tt
NNdi1 divb div vss vss nmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: as NPdi1
NPdi2 divd divb vdd vdd pmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: drives the div flip-flop
NNdi2 divd divb vss vss nmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: drives the div flip-flop

* ref flip-flop precharge
NP1 ra rst vdd vdd pmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: precharge only has to finish within half a reference period
NP2 rx refd ra vdd pmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: in series with NP1
NN1 rx rst vss vss nmos_rvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15 $ 2 fins: discharges rx quickly on reset

* ref flip-flop evaluate
NP3 ry refd vdd vdd pmos_rvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15 $ 2 fins: precharges ry
NP4 ry rx vdd vdd pmos_rvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15 $ 2 fins: raises ry on reset while ref is still high
NN2 ry refd rm vss nmos_rvt l=20n nfin=3 asej=3.3e-15 adej=3.3e-15 $ 3 fins: fast fall of ry on the ref edge
NN3 rm rx vss vss nmos_rvt l=20n nfin=3 asej=3.3e-15 adej=3.3e-15 $ 3 fins: in series with NN2
NP5 up ry vdd vdd pmos_rvt l=20n nfin=3 asej=3.3e-15 adej=3.3e-15 $ 3 fins: drives the pump's steering gates
NN4 up ry vss vss nmos_rvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15 $ 2 fins: drives the pump's steering gates
* Pass upb through an always-on gate so that it switches together with up.
* An inverter in its place lets both steering switches of a pair open at once, which drains their source node.
NN5 upb vdd ry vss nmos_rvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15 $ 2 fins: delay matched to the up inverter
NP6 upb vss ry vdd pmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: a slightly slower rise of upb ends the up pulse a little later

* div flip-flop precharge
NP7 da rst vdd vdd pmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: as NP1
NP8 dx divd da vdd pmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: as NP2
NN6 dx rst vss vss nmos_rvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15 $ 2 fins: as NN1

* div flip-flop evaluate
NP9 dy divd vdd vdd pmos_rvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15 $ 2 fins: as NP3
NP10 dy dx vdd vdd pmos_rvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15 $ 2 fins: as NP4
NN7 dy divd dm vss nmos_rvt l=20n nfin=3 asej=3.3e-15 adej=3.3e-15 $ 3 fins: as NN2
NN8 dm dx vss vss nmos_rvt l=20n nfin=3 asej=3.3e-15 adej=3.3e-15 $ 3 fins: as NN3
NP11 dn dy vdd vdd pmos_rvt l=20n nfin=3 asej=3.3e-15 adej=3.3e-15 $ 3 fins: as NP5
NN9 dn dy vss vss nmos_rvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15 $ 2 fins: as NN4
NN10 dnb vdd dy vss nmos_rvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15 $ 2 fins: as NN5
NP12 dnb vss dy vdd pmos_rvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15 $ 2 fins: delay matched to the down inverter

* reset when both outputs are high
* The two inverters after the NOR stretch the overlap past the pump's turn-on time, which removes the dead zone.
NP13 ro ry vdd vdd pmos_rvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15 $ 2 fins: series pair of the NOR
NP14 both dy ro vdd pmos_rvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15 $ 2 fins: series pair of the NOR
NN11 both ry vss vss nmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: NOR pull-down
NN12 both dy vss vss nmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: NOR pull-down
NP15 bothb both vdd vdd pmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: delay stage
NN13 bothb both vss vss nmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: delay stage
NP16 rst bothb vdd vdd pmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: drives both reset gates
NN14 rst bothb vss vss nmos_rvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15 $ 2 fins: drives both reset gates

* wire loads
Crefb refb vss {0.15f*wire_scale}
Crefd refd vss {0.15f*wire_scale}
Cdivb divb vss {0.15f*wire_scale}
Cdivd divd vss {0.15f*wire_scale}
Cra ra vss {0.15f*wire_scale}
Crx rx vss {0.15f*wire_scale}
Cry ry vss {0.15f*wire_scale}
Crm rm vss {0.15f*wire_scale}
Cda da vss {0.15f*wire_scale}
Cdx dx vss {0.15f*wire_scale}
Cdy dy vss {0.15f*wire_scale}
Cdm dm vss {0.15f*wire_scale}
Cro ro vss {0.15f*wire_scale}
Cboth both vss {0.15f*wire_scale}
Cbothb bothb vss {0.15f*wire_scale}
Crst rst vss {0.15f*wire_scale}
.ends pfd
