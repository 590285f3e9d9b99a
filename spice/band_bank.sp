* VCO band bank
.subckt band_bank node vdd vss b0 b1 b2 b3 b4 b5 b6

* fixed load
* 7 fF: code 0 reaches 6.5 GHz below vctrl = 0.35 V in the slow hot corner
Cfixed node vss {7f*cap_scale}

* binary capacitors
* 1.05 fF unit: 127 units give about 5:1 over the fixed load at every corner
C0 node s0 {1.05f*cap_scale}
C1 node s1 {2.1f*cap_scale}
C2 node s2 {4.2f*cap_scale}
C3 node s3 {8.4f*cap_scale}
C4 node s4 {16.8f*cap_scale}
C5 node s5 {33.6f*cap_scale}
C6 node s6 {67.2f*cap_scale}

* switches
* 5 fins a unit: keeps each switch's RC near 2 ps, scaled with its capacitor
Nswitch0 s0 b0 vss vss nmos_rvt l=20n nfin=5 asej=5.5e-15 adej=5.5e-15
Nswitch1 s1 b1 vss vss nmos_rvt l=20n nfin=10 asej=11e-15 adej=11e-15
Nswitch2 s2 b2 vss vss nmos_rvt l=20n nfin=20 asej=22e-15 adej=22e-15
Nswitch3 s3 b3 vss vss nmos_rvt l=20n nfin=40 asej=44e-15 adej=44e-15
Nswitch4 s4 b4 vss vss nmos_rvt l=20n nfin=80 asej=88e-15 adej=88e-15
Nswitch5 s5 b5 vss vss nmos_rvt l=20n nfin=160 asej=176e-15 adej=176e-15
Nswitch6 s6 b6 vss vss nmos_rvt l=20n nfin=320 asej=352e-15 adej=352e-15

* off-state bias
* Pull each bottom plate to vdd so that an off switch stays off on the ring's negative swing.
* A floating plate pumped itself up over several cycles and moved the band's frequency by
* up to 9 % after each start or code change. Each R*C is 6.7 ns, so a band change settles quickly.
Rbias0 s0 vdd {6.4meg*res_scale}
Rbias1 s1 vdd {3.2meg*res_scale}
Rbias2 s2 vdd {1.6meg*res_scale}
Rbias3 s3 vdd {800k*res_scale}
Rbias4 s4 vdd {400k*res_scale}
Rbias5 s5 vdd {200k*res_scale}
Rbias6 s6 vdd {100k*res_scale}

* wire loads
Cwire0 s0 vss {0.15f*wire_scale}
Cwire1 s1 vss {0.15f*wire_scale}
Cwire2 s2 vss {0.15f*wire_scale}
Cwire3 s3 vss {0.15f*wire_scale}
Cwire4 s4 vss {0.15f*wire_scale}
Cwire5 s5 vss {0.15f*wire_scale}
Cwire6 s6 vss {0.15f*wire_scale}
.ends band_bank
