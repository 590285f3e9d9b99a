* Mismatch writer case
.param vt_sigma=0.03

.subckt inverter vdd vss a y
* pull-up
N1 y a vdd vdd pmos_rvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15 delvtrand={mismatch*agauss(0, vt_sigma/sqrt(2), 1)} $ 2 fins: drives 1 fF
N2 y a vss vss nmos_rvt l=20n
* n side, sized with its pull-up
+ nfin = 4
+ asej=4.4e-15 adej=4.4e-15 delvtrand={mismatch*agauss(0, vt_sigma/sqrt(4), 1)} $ 4 fins: balances N1
C1 y vss {0.15f*wire_scale}
.ends inverter

.subckt buffer vdd vss a y
n3 mid a vss vss nmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 delvtrand={mismatch*agauss(0, vt_sigma/sqrt(1), 1)}
Xfirst vdd vss a mid inverter
.ends buffer

N9 out in vss vss nmos_rvt l=20n nfin=1
.end
