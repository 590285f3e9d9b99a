* Loop filter
.subckt filter vctrl vss zero
* 9.0 kohm: bandwidth near 9.4 MHz at N = 26 with the measured 4.2 GHz/V and 42 uA at tt, and
* 7.6 to 10.2 MHz over every N, band and corner in the fitted model, inside 6 to 15 MHz
R1 vctrl zero {9.0k*res_scale}
* 13.5 pF: zero at 1.3 MHz, a seventh of the bandwidth
C1 zero vss {13.5p*cap_scale}
* 0.36 pF: third pole at 50 MHz, five times the bandwidth
C2 vctrl vss {0.36p*cap_scale}
Czero zero vss {0.15f*wire_scale}
.ends filter
