* Loop filter
.subckt filter vctrl vss
* 6.2 kohm: crossover near 9.5 MHz at N = 26 with the measured 6 GHz/V and 42 uA at tt
R1 vctrl zero {6.2k*res_scale}
* 13.5 pF: zero at 1.9 MHz, a fifth of the crossover
C1 zero vss {13.5p*cap_scale}
* 0.53 pF: third pole at 48 MHz, five times the crossover
C2 vctrl vss {0.53p*cap_scale}
Czero zero vss {0.15f*wire_scale}
.ends filter
