* Beta-multiplier bias
.subckt bias vdd vss pd ib_pump ib_amp ib_vco vmid

* core mirror
RP1 vdd sp1 {30k*res_scale} $ 0.17 V at the core current, so that the mirror copies through its resistors more than through its thresholds
NP1a pg pg np1_1 vdd pmos_rvt l=20n nfin=512 asej=5.632e-13 adej=5.632e-13 $ 512 fins, 1 of 4 in series: diode of the core mirror at 5.6 uA with pg at 0.31 V at tt, 2048 fin-gates for matching, and no wider because the load on pg sets the start time
NP1b np1_1 pg np1_2 vdd pmos_rvt l=20n nfin=512 asej=5.632e-13 adej=5.632e-13 $ 512 fins, 2 of 4 in series: diode of the core mirror at 5.6 uA with pg at 0.31 V at tt, 2048 fin-gates for matching, and no wider because the load on pg sets the start time
NP1c np1_2 pg np1_3 vdd pmos_rvt l=20n nfin=512 asej=5.632e-13 adej=5.632e-13 $ 512 fins, 3 of 4 in series: diode of the core mirror at 5.6 uA with pg at 0.31 V at tt, 2048 fin-gates for matching, and no wider because the load on pg sets the start time
NP1d np1_3 pg sp1 vdd pmos_rvt l=20n nfin=512 asej=5.632e-13 adej=5.632e-13 $ 512 fins, 4 of 4 in series: diode of the core mirror at 5.6 uA with pg at 0.31 V at tt, 2048 fin-gates for matching, and no wider because the load on pg sets the start time
RP2 vdd sp2 {7.5k*res_scale} $ scaled with NP2
NP2a vgn pg np2_1 vdd pmos_rvt l=20n nfin=2048 asej=2.253e-12 adej=2.253e-12 $ 2048 fins, 1 of 4 in series: four times NP1, so that NN1 runs at four core currents and the PTAT voltage grows by ln 4
NP2b np2_1 pg np2_2 vdd pmos_rvt l=20n nfin=2048 asej=2.253e-12 adej=2.253e-12 $ 2048 fins, 2 of 4 in series: four times NP1, so that NN1 runs at four core currents and the PTAT voltage grows by ln 4
NP2c np2_2 pg np2_3 vdd pmos_rvt l=20n nfin=2048 asej=2.253e-12 adej=2.253e-12 $ 2048 fins, 3 of 4 in series: four times NP1, so that NN1 runs at four core currents and the PTAT voltage grows by ln 4
NP2d np2_3 pg sp2 vdd pmos_rvt l=20n nfin=2048 asej=2.253e-12 adej=2.253e-12 $ 2048 fins, 4 of 4 in series: four times NP1, so that NN1 runs at four core currents and the PTAT voltage grows by ln 4

* beta multiplier
NN1a vgn vgn nn1_1 vss nmos_rvt l=20n nfin=512 asej=5.632e-13 adej=5.632e-13 $ 512 fins, 1 of 8 in series: PTAT unit device at four core currents, 4096 fin-gates because its offset sets one of the largest shares of vmid's spread
NN1b nn1_1 vgn nn1_2 vss nmos_rvt l=20n nfin=512 asej=5.632e-13 adej=5.632e-13 $ 512 fins, 2 of 8 in series: PTAT unit device at four core currents, 4096 fin-gates because its offset sets one of the largest shares of vmid's spread
NN1c nn1_2 vgn nn1_3 vss nmos_rvt l=20n nfin=512 asej=5.632e-13 adej=5.632e-13 $ 512 fins, 3 of 8 in series: PTAT unit device at four core currents, 4096 fin-gates because its offset sets one of the largest shares of vmid's spread
NN1d nn1_3 vgn nn1_4 vss nmos_rvt l=20n nfin=512 asej=5.632e-13 adej=5.632e-13 $ 512 fins, 4 of 8 in series: PTAT unit device at four core currents, 4096 fin-gates because its offset sets one of the largest shares of vmid's spread
NN1e nn1_4 vgn nn1_5 vss nmos_rvt l=20n nfin=512 asej=5.632e-13 adej=5.632e-13 $ 512 fins, 5 of 8 in series: PTAT unit device at four core currents, 4096 fin-gates because its offset sets one of the largest shares of vmid's spread
NN1f nn1_5 vgn nn1_6 vss nmos_rvt l=20n nfin=512 asej=5.632e-13 adej=5.632e-13 $ 512 fins, 6 of 8 in series: PTAT unit device at four core currents, 4096 fin-gates because its offset sets one of the largest shares of vmid's spread
NN1g nn1_6 vgn nn1_7 vss nmos_rvt l=20n nfin=512 asej=5.632e-13 adej=5.632e-13 $ 512 fins, 7 of 8 in series: PTAT unit device at four core currents, 4096 fin-gates because its offset sets one of the largest shares of vmid's spread
NN1h nn1_7 vgn vss vss nmos_rvt l=20n nfin=512 asej=5.632e-13 adej=5.632e-13 $ 512 fins, 8 of 8 in series: PTAT unit device at four core currents, 4096 fin-gates because its offset sets one of the largest shares of vmid's spread
NN2a pg vgn nn2_1 vss nmos_rvt l=20n nfin=4096 asej=4.506e-12 adej=4.506e-12 $ 4096 fins, 1 of 8 in series: eight times NN1 at a quarter of its current, 96 mV across R1 at tt
NN2b nn2_1 vgn nn2_2 vss nmos_rvt l=20n nfin=4096 asej=4.506e-12 adej=4.506e-12 $ 4096 fins, 2 of 8 in series: eight times NN1 at a quarter of its current, 96 mV across R1 at tt
NN2c nn2_2 vgn nn2_3 vss nmos_rvt l=20n nfin=4096 asej=4.506e-12 adej=4.506e-12 $ 4096 fins, 3 of 8 in series: eight times NN1 at a quarter of its current, 96 mV across R1 at tt
NN2d nn2_3 vgn nn2_4 vss nmos_rvt l=20n nfin=4096 asej=4.506e-12 adej=4.506e-12 $ 4096 fins, 4 of 8 in series: eight times NN1 at a quarter of its current, 96 mV across R1 at tt
NN2e nn2_4 vgn nn2_5 vss nmos_rvt l=20n nfin=4096 asej=4.506e-12 adej=4.506e-12 $ 4096 fins, 5 of 8 in series: eight times NN1 at a quarter of its current, 96 mV across R1 at tt
NN2f nn2_5 vgn nn2_6 vss nmos_rvt l=20n nfin=4096 asej=4.506e-12 adej=4.506e-12 $ 4096 fins, 6 of 8 in series: eight times NN1 at a quarter of its current, 96 mV across R1 at tt
NN2g nn2_6 vgn nn2_7 vss nmos_rvt l=20n nfin=4096 asej=4.506e-12 adej=4.506e-12 $ 4096 fins, 7 of 8 in series: eight times NN1 at a quarter of its current, 96 mV across R1 at tt
NN2h nn2_7 vgn src vss nmos_rvt l=20n nfin=4096 asej=4.506e-12 adej=4.506e-12 $ 4096 fins, 8 of 8 in series: eight times NN1 at a quarter of its current, 96 mV across R1 at tt
R1 src vss {17.15k*res_scale} $ sets the core current to 5.6 uA at tt from the PTAT voltage

* start-up leg
RPS vdd sps {60k*res_scale} $ scaled with NPS
NPSa sense pg nps_1 vdd pmos_rvt l=20n nfin=256 asej=2.816e-13 adej=2.816e-13 $ 256 fins, 1 of 4 in series: half of NP1 into sense, scaled with the core mirror
NPSb nps_1 pg nps_2 vdd pmos_rvt l=20n nfin=256 asej=2.816e-13 adej=2.816e-13 $ 256 fins, 2 of 4 in series: half of NP1 into sense, scaled with the core mirror
NPSc nps_2 pg nps_3 vdd pmos_rvt l=20n nfin=256 asej=2.816e-13 adej=2.816e-13 $ 256 fins, 3 of 4 in series: half of NP1 into sense, scaled with the core mirror
NPSd nps_3 pg sps vdd pmos_rvt l=20n nfin=256 asej=2.816e-13 adej=2.816e-13 $ 256 fins, 4 of 4 in series: half of NP1 into sense, scaled with the core mirror
Rsense sense vss {300k*res_scale} $ half the core current lifts sense to the rail, and about a quarter of it releases the kick, so that the kick releases at -40 C and fires at 125 C, where 1 Mohm held it off
Rstart vdd start {2Meg*res_scale} $ pull-up of the kick's gate
NN4 start sense vss vss nmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: turns on once the copy of the core current lifts sense
NN3 vdd start vgn vss nmos_rvt l=20n nfin=4 asej=4.4e-15 adej=4.4e-15 $ 4 fins: lifts vgn until the core current releases it, and leaves pg to the core, so that the sense sees the core alone
NN15 src start vss vss nmos_rvt l=20n nfin=4 asej=4.4e-15 adej=4.4e-15 $ 4 fins: shorts R1 while the kick is on, so that NN2 pulls pg down from the rail at start
NN5 start pd vss vss nmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: holds the start-up leg off in power-down

* power-down
NN6 vgn pd vss vss nmos_rvt l=20n nfin=4 asej=4.4e-15 adej=4.4e-15 $ 4 fins: overpowers the core diode in power-down
NN7 vbn pd vss vss nmos_rvt l=20n nfin=4 asej=4.4e-15 adej=4.4e-15 $ 4 fins: shuts the output mirror

* CTAT share
RP3 vdd sp3 {7.5k*res_scale} $ scaled with NP3
NP3a vgs pg np3_1 vdd pmos_rvt l=20n nfin=2048 asej=2.253e-12 adej=2.253e-12 $ 2048 fins, 1 of 4 in series: four core currents (22 uA at tt) into NN8 and R2, enough to keep NN8 on at -40 C, 8192 fin-gates because its error reaches the outputs doubled
NP3b np3_1 pg np3_2 vdd pmos_rvt l=20n nfin=2048 asej=2.253e-12 adej=2.253e-12 $ 2048 fins, 2 of 4 in series: four core currents (22 uA at tt) into NN8 and R2, enough to keep NN8 on at -40 C, 8192 fin-gates because its error reaches the outputs doubled
NP3c np3_2 pg np3_3 vdd pmos_rvt l=20n nfin=2048 asej=2.253e-12 adej=2.253e-12 $ 2048 fins, 3 of 4 in series: four core currents (22 uA at tt) into NN8 and R2, enough to keep NN8 on at -40 C, 8192 fin-gates because its error reaches the outputs doubled
NP3d np3_3 pg sp3 vdd pmos_rvt l=20n nfin=2048 asej=2.253e-12 adej=2.253e-12 $ 2048 fins, 4 of 4 in series: four core currents (22 uA at tt) into NN8 and R2, enough to keep NN8 on at -40 C, 8192 fin-gates because its error reaches the outputs doubled
RD8 s8 vss {8.1k*res_scale} $ degenerates NN8 and NN9 for matching, and its PTAT drop balances the fall of V_GS with temperature
NN8a vgs vgs nn8_1 vss nmos_lvt l=20n nfin=1024 asej=1.126e-12 adej=1.126e-12 $ 1024 fins, 1 of 8 in series: lvt diode at 9.5 uA with vgs at 0.26 V at tt, whose V_GS sets the CTAT share, wide for matching
NN8b nn8_1 vgs nn8_2 vss nmos_lvt l=20n nfin=1024 asej=1.126e-12 adej=1.126e-12 $ 1024 fins, 2 of 8 in series: lvt diode at 9.5 uA with vgs at 0.26 V at tt, whose V_GS sets the CTAT share, wide for matching
NN8c nn8_2 vgs nn8_3 vss nmos_lvt l=20n nfin=1024 asej=1.126e-12 adej=1.126e-12 $ 1024 fins, 3 of 8 in series: lvt diode at 9.5 uA with vgs at 0.26 V at tt, whose V_GS sets the CTAT share, wide for matching
NN8d nn8_3 vgs nn8_4 vss nmos_lvt l=20n nfin=1024 asej=1.126e-12 adej=1.126e-12 $ 1024 fins, 4 of 8 in series: lvt diode at 9.5 uA with vgs at 0.26 V at tt, whose V_GS sets the CTAT share, wide for matching
NN8e nn8_4 vgs nn8_5 vss nmos_lvt l=20n nfin=1024 asej=1.126e-12 adej=1.126e-12 $ 1024 fins, 5 of 8 in series: lvt diode at 9.5 uA with vgs at 0.26 V at tt, whose V_GS sets the CTAT share, wide for matching
NN8f nn8_5 vgs nn8_6 vss nmos_lvt l=20n nfin=1024 asej=1.126e-12 adej=1.126e-12 $ 1024 fins, 6 of 8 in series: lvt diode at 9.5 uA with vgs at 0.26 V at tt, whose V_GS sets the CTAT share, wide for matching
NN8g nn8_6 vgs nn8_7 vss nmos_lvt l=20n nfin=1024 asej=1.126e-12 adej=1.126e-12 $ 1024 fins, 7 of 8 in series: lvt diode at 9.5 uA with vgs at 0.26 V at tt, whose V_GS sets the CTAT share, wide for matching
NN8h nn8_7 vgs s8 vss nmos_lvt l=20n nfin=1024 asej=1.126e-12 adej=1.126e-12 $ 1024 fins, 8 of 8 in series: lvt diode at 9.5 uA with vgs at 0.26 V at tt, whose V_GS sets the CTAT share, wide for matching
R2 vgs vss {20.1k*res_scale} $ sets the output to 10 uA at tt
RD9 s9 vss {8.1k*res_scale} $ matches RD8
NN9a vbn vgs nn9_1 vss nmos_lvt l=20n nfin=1024 asej=1.126e-12 adej=1.126e-12 $ 1024 fins, 1 of 8 in series: copies NN8
NN9b nn9_1 vgs nn9_2 vss nmos_lvt l=20n nfin=1024 asej=1.126e-12 adej=1.126e-12 $ 1024 fins, 2 of 8 in series: copies NN8
NN9c nn9_2 vgs nn9_3 vss nmos_lvt l=20n nfin=1024 asej=1.126e-12 adej=1.126e-12 $ 1024 fins, 3 of 8 in series: copies NN8
NN9d nn9_3 vgs nn9_4 vss nmos_lvt l=20n nfin=1024 asej=1.126e-12 adej=1.126e-12 $ 1024 fins, 4 of 8 in series: copies NN8
NN9e nn9_4 vgs nn9_5 vss nmos_lvt l=20n nfin=1024 asej=1.126e-12 adej=1.126e-12 $ 1024 fins, 5 of 8 in series: copies NN8
NN9f nn9_5 vgs nn9_6 vss nmos_lvt l=20n nfin=1024 asej=1.126e-12 adej=1.126e-12 $ 1024 fins, 6 of 8 in series: copies NN8
NN9g nn9_6 vgs nn9_7 vss nmos_lvt l=20n nfin=1024 asej=1.126e-12 adej=1.126e-12 $ 1024 fins, 7 of 8 in series: copies NN8
NN9h nn9_7 vgs s9 vss nmos_lvt l=20n nfin=1024 asej=1.126e-12 adej=1.126e-12 $ 1024 fins, 8 of 8 in series: copies NN8

* output mirror
RP4 vdd sp4 {8.571k*res_scale} $ scaled with NP4
NP4a vbn pg np4_1 vdd pmos_rvt l=20n nfin=1792 asej=1.971e-12 adej=1.971e-12 $ 1792 fins, 1 of 4 in series: 3.5 core currents (19.6 uA at tt) into vbn, so that vbn keeps V/R2 less half a core current, 7168 fin-gates because its error reaches the outputs nearly doubled
NP4b np4_1 pg np4_2 vdd pmos_rvt l=20n nfin=1792 asej=1.971e-12 adej=1.971e-12 $ 1792 fins, 2 of 4 in series: 3.5 core currents (19.6 uA at tt) into vbn, so that vbn keeps V/R2 less half a core current, 7168 fin-gates because its error reaches the outputs nearly doubled
NP4c np4_2 pg np4_3 vdd pmos_rvt l=20n nfin=1792 asej=1.971e-12 adej=1.971e-12 $ 1792 fins, 3 of 4 in series: 3.5 core currents (19.6 uA at tt) into vbn, so that vbn keeps V/R2 less half a core current, 7168 fin-gates because its error reaches the outputs nearly doubled
NP4d np4_3 pg sp4 vdd pmos_rvt l=20n nfin=1792 asej=1.971e-12 adej=1.971e-12 $ 1792 fins, 4 of 4 in series: 3.5 core currents (19.6 uA at tt) into vbn, so that vbn keeps V/R2 less half a core current, 7168 fin-gates because its error reaches the outputs nearly doubled
RN10 s10 vss {8k*res_scale} $ 80 mV at 10 uA for matching, room that the wider sinks' lower V_GS leaves, so that ib_vco still keeps 78 mV across its stack at ss and -40 C
NN10a vbn vbn nn10_1 vss nmos_rvt l=20n nfin=1024 asej=1.126e-12 adej=1.126e-12 $ 1024 fins, 1 of 8 in series: reference of the 10 uA sinks with vbn at 0.33 V at tt, 8192 fin-gates for matching
NN10b nn10_1 vbn nn10_2 vss nmos_rvt l=20n nfin=1024 asej=1.126e-12 adej=1.126e-12 $ 1024 fins, 2 of 8 in series: reference of the 10 uA sinks with vbn at 0.33 V at tt, 8192 fin-gates for matching
NN10c nn10_2 vbn nn10_3 vss nmos_rvt l=20n nfin=1024 asej=1.126e-12 adej=1.126e-12 $ 1024 fins, 3 of 8 in series: reference of the 10 uA sinks with vbn at 0.33 V at tt, 8192 fin-gates for matching
NN10d nn10_3 vbn nn10_4 vss nmos_rvt l=20n nfin=1024 asej=1.126e-12 adej=1.126e-12 $ 1024 fins, 4 of 8 in series: reference of the 10 uA sinks with vbn at 0.33 V at tt, 8192 fin-gates for matching
NN10e nn10_4 vbn nn10_5 vss nmos_rvt l=20n nfin=1024 asej=1.126e-12 adej=1.126e-12 $ 1024 fins, 5 of 8 in series: reference of the 10 uA sinks with vbn at 0.33 V at tt, 8192 fin-gates for matching
NN10f nn10_5 vbn nn10_6 vss nmos_rvt l=20n nfin=1024 asej=1.126e-12 adej=1.126e-12 $ 1024 fins, 6 of 8 in series: reference of the 10 uA sinks with vbn at 0.33 V at tt, 8192 fin-gates for matching
NN10g nn10_6 vbn nn10_7 vss nmos_rvt l=20n nfin=1024 asej=1.126e-12 adej=1.126e-12 $ 1024 fins, 7 of 8 in series: reference of the 10 uA sinks with vbn at 0.33 V at tt, 8192 fin-gates for matching
NN10h nn10_7 vbn s10 vss nmos_rvt l=20n nfin=1024 asej=1.126e-12 adej=1.126e-12 $ 1024 fins, 8 of 8 in series: reference of the 10 uA sinks with vbn at 0.33 V at tt, 8192 fin-gates for matching
RN11 s11 vss {8k*res_scale} $ matches RN10
NN11a ib_pump vbn nn11_1 vss nmos_rvt l=20n nfin=1024 asej=1.126e-12 adej=1.126e-12 $ 1024 fins, 1 of 8 in series: copies NN10
NN11b nn11_1 vbn nn11_2 vss nmos_rvt l=20n nfin=1024 asej=1.126e-12 adej=1.126e-12 $ 1024 fins, 2 of 8 in series: copies NN10
NN11c nn11_2 vbn nn11_3 vss nmos_rvt l=20n nfin=1024 asej=1.126e-12 adej=1.126e-12 $ 1024 fins, 3 of 8 in series: copies NN10
NN11d nn11_3 vbn nn11_4 vss nmos_rvt l=20n nfin=1024 asej=1.126e-12 adej=1.126e-12 $ 1024 fins, 4 of 8 in series: copies NN10
NN11e nn11_4 vbn nn11_5 vss nmos_rvt l=20n nfin=1024 asej=1.126e-12 adej=1.126e-12 $ 1024 fins, 5 of 8 in series: copies NN10
NN11f nn11_5 vbn nn11_6 vss nmos_rvt l=20n nfin=1024 asej=1.126e-12 adej=1.126e-12 $ 1024 fins, 6 of 8 in series: copies NN10
NN11g nn11_6 vbn nn11_7 vss nmos_rvt l=20n nfin=1024 asej=1.126e-12 adej=1.126e-12 $ 1024 fins, 7 of 8 in series: copies NN10
NN11h nn11_7 vbn s11 vss nmos_rvt l=20n nfin=1024 asej=1.126e-12 adej=1.126e-12 $ 1024 fins, 8 of 8 in series: copies NN10
RN12 s12 vss {8k*res_scale} $ matches RN10
NN12a ib_amp vbn nn12_1 vss nmos_rvt l=20n nfin=1024 asej=1.126e-12 adej=1.126e-12 $ 1024 fins, 1 of 8 in series: copies NN10
NN12b nn12_1 vbn nn12_2 vss nmos_rvt l=20n nfin=1024 asej=1.126e-12 adej=1.126e-12 $ 1024 fins, 2 of 8 in series: copies NN10
NN12c nn12_2 vbn nn12_3 vss nmos_rvt l=20n nfin=1024 asej=1.126e-12 adej=1.126e-12 $ 1024 fins, 3 of 8 in series: copies NN10
NN12d nn12_3 vbn nn12_4 vss nmos_rvt l=20n nfin=1024 asej=1.126e-12 adej=1.126e-12 $ 1024 fins, 4 of 8 in series: copies NN10
NN12e nn12_4 vbn nn12_5 vss nmos_rvt l=20n nfin=1024 asej=1.126e-12 adej=1.126e-12 $ 1024 fins, 5 of 8 in series: copies NN10
NN12f nn12_5 vbn nn12_6 vss nmos_rvt l=20n nfin=1024 asej=1.126e-12 adej=1.126e-12 $ 1024 fins, 6 of 8 in series: copies NN10
NN12g nn12_6 vbn nn12_7 vss nmos_rvt l=20n nfin=1024 asej=1.126e-12 adej=1.126e-12 $ 1024 fins, 7 of 8 in series: copies NN10
NN12h nn12_7 vbn s12 vss nmos_rvt l=20n nfin=1024 asej=1.126e-12 adej=1.126e-12 $ 1024 fins, 8 of 8 in series: copies NN10
RN13 s13 vss {8k*res_scale} $ matches RN10
NN13a ib_vco vbn nn13_1 vss nmos_rvt l=20n nfin=1024 asej=1.126e-12 adej=1.126e-12 $ 1024 fins, 1 of 8 in series: copies NN10
NN13b nn13_1 vbn nn13_2 vss nmos_rvt l=20n nfin=1024 asej=1.126e-12 adej=1.126e-12 $ 1024 fins, 2 of 8 in series: copies NN10
NN13c nn13_2 vbn nn13_3 vss nmos_rvt l=20n nfin=1024 asej=1.126e-12 adej=1.126e-12 $ 1024 fins, 3 of 8 in series: copies NN10
NN13d nn13_3 vbn nn13_4 vss nmos_rvt l=20n nfin=1024 asej=1.126e-12 adej=1.126e-12 $ 1024 fins, 4 of 8 in series: copies NN10
NN13e nn13_4 vbn nn13_5 vss nmos_rvt l=20n nfin=1024 asej=1.126e-12 adej=1.126e-12 $ 1024 fins, 5 of 8 in series: copies NN10
NN13f nn13_5 vbn nn13_6 vss nmos_rvt l=20n nfin=1024 asej=1.126e-12 adej=1.126e-12 $ 1024 fins, 6 of 8 in series: copies NN10
NN13g nn13_6 vbn nn13_7 vss nmos_rvt l=20n nfin=1024 asej=1.126e-12 adej=1.126e-12 $ 1024 fins, 7 of 8 in series: copies NN10
NN13h nn13_7 vbn s13 vss nmos_rvt l=20n nfin=1024 asej=1.126e-12 adej=1.126e-12 $ 1024 fins, 8 of 8 in series: copies NN10

* window centre
RN14 s14 vss {4k*res_scale} $ half of RN10 at twice its current
NN14a mid vbn nn14_1 vss nmos_rvt l=20n nfin=2048 asej=2.253e-12 adej=2.253e-12 $ 2048 fins, 1 of 8 in series: twice NN10 at its current density, 20 uA into the vmid mirror
NN14b nn14_1 vbn nn14_2 vss nmos_rvt l=20n nfin=2048 asej=2.253e-12 adej=2.253e-12 $ 2048 fins, 2 of 8 in series: twice NN10 at its current density, 20 uA into the vmid mirror
NN14c nn14_2 vbn nn14_3 vss nmos_rvt l=20n nfin=2048 asej=2.253e-12 adej=2.253e-12 $ 2048 fins, 3 of 8 in series: twice NN10 at its current density, 20 uA into the vmid mirror
NN14d nn14_3 vbn nn14_4 vss nmos_rvt l=20n nfin=2048 asej=2.253e-12 adej=2.253e-12 $ 2048 fins, 4 of 8 in series: twice NN10 at its current density, 20 uA into the vmid mirror
NN14e nn14_4 vbn nn14_5 vss nmos_rvt l=20n nfin=2048 asej=2.253e-12 adej=2.253e-12 $ 2048 fins, 5 of 8 in series: twice NN10 at its current density, 20 uA into the vmid mirror
NN14f nn14_5 vbn nn14_6 vss nmos_rvt l=20n nfin=2048 asej=2.253e-12 adej=2.253e-12 $ 2048 fins, 6 of 8 in series: twice NN10 at its current density, 20 uA into the vmid mirror
NN14g nn14_6 vbn nn14_7 vss nmos_rvt l=20n nfin=2048 asej=2.253e-12 adej=2.253e-12 $ 2048 fins, 7 of 8 in series: twice NN10 at its current density, 20 uA into the vmid mirror
NN14h nn14_7 vbn s14 vss nmos_rvt l=20n nfin=2048 asej=2.253e-12 adej=2.253e-12 $ 2048 fins, 8 of 8 in series: twice NN10 at its current density, 20 uA into the vmid mirror
RP5 vdd sp5 {7.5k*res_scale} $ 0.15 V at 20 uA
NP5a mid mid np5_1 vdd pmos_rvt l=20n nfin=1024 asej=1.126e-12 adej=1.126e-12 $ 1024 fins, 1 of 4 in series: diode of the vmid mirror at 20 uA, wide for matching
NP5b np5_1 mid np5_2 vdd pmos_rvt l=20n nfin=1024 asej=1.126e-12 adej=1.126e-12 $ 1024 fins, 2 of 4 in series: diode of the vmid mirror at 20 uA, wide for matching
NP5c np5_2 mid np5_3 vdd pmos_rvt l=20n nfin=1024 asej=1.126e-12 adej=1.126e-12 $ 1024 fins, 3 of 4 in series: diode of the vmid mirror at 20 uA, wide for matching
NP5d np5_3 mid sp5 vdd pmos_rvt l=20n nfin=1024 asej=1.126e-12 adej=1.126e-12 $ 1024 fins, 4 of 4 in series: diode of the vmid mirror at 20 uA, wide for matching
RP6 vdd sp6 {1.332k*res_scale} $ scaled with NP6
NP6a vmid mid np6_1 vdd pmos_rvt l=20n nfin=5767 asej=6.344e-12 adej=6.344e-12 $ 5767 fins, 1 of 4 in series: 5.63 times NP5, 112 uA into R3
NP6b np6_1 mid np6_2 vdd pmos_rvt l=20n nfin=5767 asej=6.344e-12 adej=6.344e-12 $ 5767 fins, 2 of 4 in series: 5.63 times NP5, 112 uA into R3
NP6c np6_2 mid np6_3 vdd pmos_rvt l=20n nfin=5767 asej=6.344e-12 adej=6.344e-12 $ 5767 fins, 3 of 4 in series: 5.63 times NP5, 112 uA into R3
NP6d np6_3 mid sp6 vdd pmos_rvt l=20n nfin=5767 asej=6.344e-12 adej=6.344e-12 $ 5767 fins, 4 of 4 in series: 5.63 times NP5, 112 uA into R3
R3 vmid vss {3.11k*res_scale} $ 112 uA into 3.11 kohm, which gives vmid the output resistance that 3.74 kohm beside the old 20-fin mirror gave, so that the hold time constant stays near 190 ns at tt

* wire loads
Csp1 sp1 vss {0.15f*wire_scale}
Cpg pg vss {0.15f*wire_scale}
Cnp1_1 np1_1 vss {0.15f*wire_scale}
Cnp1_2 np1_2 vss {0.15f*wire_scale}
Cnp1_3 np1_3 vss {0.15f*wire_scale}
Csp2 sp2 vss {0.15f*wire_scale}
Cvgn vgn vss {0.15f*wire_scale}
Cnp2_1 np2_1 vss {0.15f*wire_scale}
Cnp2_2 np2_2 vss {0.15f*wire_scale}
Cnp2_3 np2_3 vss {0.15f*wire_scale}
Cnn1_1 nn1_1 vss {0.15f*wire_scale}
Cnn1_2 nn1_2 vss {0.15f*wire_scale}
Cnn1_3 nn1_3 vss {0.15f*wire_scale}
Cnn1_4 nn1_4 vss {0.15f*wire_scale}
Cnn1_5 nn1_5 vss {0.15f*wire_scale}
Cnn1_6 nn1_6 vss {0.15f*wire_scale}
Cnn1_7 nn1_7 vss {0.15f*wire_scale}
Cnn2_1 nn2_1 vss {0.15f*wire_scale}
Cnn2_2 nn2_2 vss {0.15f*wire_scale}
Cnn2_3 nn2_3 vss {0.15f*wire_scale}
Cnn2_4 nn2_4 vss {0.15f*wire_scale}
Cnn2_5 nn2_5 vss {0.15f*wire_scale}
Cnn2_6 nn2_6 vss {0.15f*wire_scale}
Cnn2_7 nn2_7 vss {0.15f*wire_scale}
Csrc src vss {0.15f*wire_scale}
Csps sps vss {0.15f*wire_scale}
Csense sense vss {0.15f*wire_scale}
Cnps_1 nps_1 vss {0.15f*wire_scale}
Cnps_2 nps_2 vss {0.15f*wire_scale}
Cnps_3 nps_3 vss {0.15f*wire_scale}
Cstart start vss {0.15f*wire_scale}
Cvbn vbn vss {0.15f*wire_scale}
Csp3 sp3 vss {0.15f*wire_scale}
Cvgs vgs vss {0.15f*wire_scale}
Cnp3_1 np3_1 vss {0.15f*wire_scale}
Cnp3_2 np3_2 vss {0.15f*wire_scale}
Cnp3_3 np3_3 vss {0.15f*wire_scale}
Cs8 s8 vss {0.15f*wire_scale}
Cnn8_1 nn8_1 vss {0.15f*wire_scale}
Cnn8_2 nn8_2 vss {0.15f*wire_scale}
Cnn8_3 nn8_3 vss {0.15f*wire_scale}
Cnn8_4 nn8_4 vss {0.15f*wire_scale}
Cnn8_5 nn8_5 vss {0.15f*wire_scale}
Cnn8_6 nn8_6 vss {0.15f*wire_scale}
Cnn8_7 nn8_7 vss {0.15f*wire_scale}
Cs9 s9 vss {0.15f*wire_scale}
Cnn9_1 nn9_1 vss {0.15f*wire_scale}
Cnn9_2 nn9_2 vss {0.15f*wire_scale}
Cnn9_3 nn9_3 vss {0.15f*wire_scale}
Cnn9_4 nn9_4 vss {0.15f*wire_scale}
Cnn9_5 nn9_5 vss {0.15f*wire_scale}
Cnn9_6 nn9_6 vss {0.15f*wire_scale}
Cnn9_7 nn9_7 vss {0.15f*wire_scale}
Csp4 sp4 vss {0.15f*wire_scale}
Cnp4_1 np4_1 vss {0.15f*wire_scale}
Cnp4_2 np4_2 vss {0.15f*wire_scale}
Cnp4_3 np4_3 vss {0.15f*wire_scale}
Cs10 s10 vss {0.15f*wire_scale}
Cnn10_1 nn10_1 vss {0.15f*wire_scale}
Cnn10_2 nn10_2 vss {0.15f*wire_scale}
Cnn10_3 nn10_3 vss {0.15f*wire_scale}
Cnn10_4 nn10_4 vss {0.15f*wire_scale}
Cnn10_5 nn10_5 vss {0.15f*wire_scale}
Cnn10_6 nn10_6 vss {0.15f*wire_scale}
Cnn10_7 nn10_7 vss {0.15f*wire_scale}
Cs11 s11 vss {0.15f*wire_scale}
Cnn11_1 nn11_1 vss {0.15f*wire_scale}
Cnn11_2 nn11_2 vss {0.15f*wire_scale}
Cnn11_3 nn11_3 vss {0.15f*wire_scale}
Cnn11_4 nn11_4 vss {0.15f*wire_scale}
Cnn11_5 nn11_5 vss {0.15f*wire_scale}
Cnn11_6 nn11_6 vss {0.15f*wire_scale}
Cnn11_7 nn11_7 vss {0.15f*wire_scale}
Cs12 s12 vss {0.15f*wire_scale}
Cnn12_1 nn12_1 vss {0.15f*wire_scale}
Cnn12_2 nn12_2 vss {0.15f*wire_scale}
Cnn12_3 nn12_3 vss {0.15f*wire_scale}
Cnn12_4 nn12_4 vss {0.15f*wire_scale}
Cnn12_5 nn12_5 vss {0.15f*wire_scale}
Cnn12_6 nn12_6 vss {0.15f*wire_scale}
Cnn12_7 nn12_7 vss {0.15f*wire_scale}
Cs13 s13 vss {0.15f*wire_scale}
Cnn13_1 nn13_1 vss {0.15f*wire_scale}
Cnn13_2 nn13_2 vss {0.15f*wire_scale}
Cnn13_3 nn13_3 vss {0.15f*wire_scale}
Cnn13_4 nn13_4 vss {0.15f*wire_scale}
Cnn13_5 nn13_5 vss {0.15f*wire_scale}
Cnn13_6 nn13_6 vss {0.15f*wire_scale}
Cnn13_7 nn13_7 vss {0.15f*wire_scale}
Cs14 s14 vss {0.15f*wire_scale}
Cmid mid vss {0.15f*wire_scale}
Cnn14_1 nn14_1 vss {0.15f*wire_scale}
Cnn14_2 nn14_2 vss {0.15f*wire_scale}
Cnn14_3 nn14_3 vss {0.15f*wire_scale}
Cnn14_4 nn14_4 vss {0.15f*wire_scale}
Cnn14_5 nn14_5 vss {0.15f*wire_scale}
Cnn14_6 nn14_6 vss {0.15f*wire_scale}
Cnn14_7 nn14_7 vss {0.15f*wire_scale}
Csp5 sp5 vss {0.15f*wire_scale}
Cnp5_1 np5_1 vss {0.15f*wire_scale}
Cnp5_2 np5_2 vss {0.15f*wire_scale}
Cnp5_3 np5_3 vss {0.15f*wire_scale}
Csp6 sp6 vss {0.15f*wire_scale}
Cnp6_1 np6_1 vss {0.15f*wire_scale}
Cnp6_2 np6_2 vss {0.15f*wire_scale}
Cnp6_3 np6_3 vss {0.15f*wire_scale}
.ends bias
