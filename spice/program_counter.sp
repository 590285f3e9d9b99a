* Program counter
.subckt program_counter vdd vss clk p0 p1 p2 rstb last last_b

* Count in a three-bit Johnson ring, 000 001 011 111 110 100, with bits 1 and 2 stored inverted.
* The ring is loaded with a thermometer code P - 2 states before 110, the decoded state.
* Reset clears every flip-flop, which leaves the ring at 110, so div rises at the first prescaler edge after reset.

* load code from the program pins
Nv0_pa load0 p2 vdd vdd pmos_lvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: static pins
Nv0_pb load0 p1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: static pins
Nv0_na load0 p2 v0_stack vss nmos_lvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: static pins
Nv0_nb v0_stack p1 vss vss nmos_lvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: static pins
Nv1_pa load1 p2 vdd vdd pmos_lvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: static pins
Nv1_pb v1_stack p1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: static pins
Nv1_pc load1 p0 v1_stack vdd pmos_lvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: static pins
Nv1_na load1 p2 v1_or vss nmos_lvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: static pins
Nv1_nb v1_or p1 vss vss nmos_lvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: static pins
Nv1_nc v1_or p0 vss vss nmos_lvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: static pins
Nv1_ip load1_b load1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: static pins
Nv1_in load1_b load1 vss vss nmos_lvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: static pins

* next state, load on the last cycle, else shift
Nm0_ln next0 last load0 vss nmos_lvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: one flip-flop input at 2.4 GHz
Nm0_lp next0 last_b load0 vdd pmos_lvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: as m0_ln
Nm0_sn next0 last_b count2_b vss nmos_lvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: as m0_ln
Nm0_sp next0 last count2_b vdd pmos_lvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: as m0_ln
Nm1_ln next1 last load1_b vss nmos_lvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: as m0_ln
Nm1_lp next1 last_b load1_b vdd pmos_lvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: as m0_ln
Nm1_sn next1 last_b count0_b vss nmos_lvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: as m0_ln
Nm1_sp next1 last count0_b vdd pmos_lvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: as m0_ln
Nm2_ln next2 last p2 vss nmos_lvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: as m0_ln
Nm2_lp next2 last_b p2 vdd pmos_lvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: as m0_ln
Nm2_sn next2 last_b count1_b vss nmos_lvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: as m0_ln
Nm2_sp next2 last count1_b vdd pmos_lvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: as m0_ln

* ring
Xbit0 vdd vss clk next0 rstb count0 count0_b static_dff
Xbit1 vdd vss clk next1 rstb count1_b count1 static_dff
Xbit2 vdd vss clk next2 rstb count2_b count2 static_dff

* decode 110 one cycle early and register it
Nend_pa end_stack count1_b vdd vdd pmos_lvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: one flip-flop input
Nend_pb end count0 end_stack vdd pmos_lvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: as end_pa
Nend_na end count1_b vss vss nmos_lvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: as end_pa
Nend_nb end count0 vss vss nmos_lvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: as end_pa
Xlast vdd vss clk end rstb last last_b static_dff

Cload0 load0 vss {0.15f*wire_scale}
Cload1 load1 vss {0.15f*wire_scale}
Cload1_b load1_b vss {0.15f*wire_scale}
Cv0_stack v0_stack vss {0.15f*wire_scale}
Cv1_stack v1_stack vss {0.15f*wire_scale}
Cv1_or v1_or vss {0.15f*wire_scale}
Cnext0 next0 vss {0.15f*wire_scale}
Cnext1 next1 vss {0.15f*wire_scale}
Cnext2 next2 vss {0.15f*wire_scale}
Ccount0 count0 vss {0.15f*wire_scale}
Ccount0_b count0_b vss {0.15f*wire_scale}
Ccount1 count1 vss {0.15f*wire_scale}
Ccount1_b count1_b vss {0.15f*wire_scale}
Ccount2 count2 vss {0.15f*wire_scale}
Ccount2_b count2_b vss {0.15f*wire_scale}
Cend_stack end_stack vss {0.15f*wire_scale}
Cend end vss {0.15f*wire_scale}
.ends program_counter
