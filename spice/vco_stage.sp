* VCO delay stage
.subckt vco_stage vdd vss top bot in_p in_n out_p out_n

* main inverters
* 80 fins: sets the ring's charge per cycle near 1.5 mW at 6.5 GHz for phase noise
Npmain_p out_p in_p top vdd pmos_rvt l=20n nfin=80 asej=88e-15 adej=88e-15
Nnmain_p out_p in_p bot vss nmos_rvt l=20n nfin=80 asej=88e-15 adej=88e-15
Npmain_n out_n in_n top vdd pmos_rvt l=20n nfin=80 asej=88e-15 adej=88e-15
Nnmain_n out_n in_n bot vss nmos_rvt l=20n nfin=80 asej=88e-15 adej=88e-15

* cross-coupled keepers
* 40 fins: half the main inverter, enough to hold the two halves in antiphase
Npkeep_p out_p out_n top vdd pmos_rvt l=20n nfin=40 asej=44e-15 adej=44e-15
Nnkeep_p out_p out_n bot vss nmos_rvt l=20n nfin=40 asej=44e-15 adej=44e-15
Npkeep_n out_n out_p top vdd pmos_rvt l=20n nfin=40 asej=44e-15 adej=44e-15
Nnkeep_n out_n out_p bot vss nmos_rvt l=20n nfin=40 asej=44e-15 adej=44e-15
.ends vco_stage
