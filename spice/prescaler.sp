* Divide-by-4/5 SCL prescaler
.subckt prescaler vdd vss clk_p clk_n mc out

* first flip-flop, q1 = not (q2 or x)
Xmaster1 vdd vss clk_n clk_p q2_p q2_n x_p x_n m1_p m1_n scl_or_latch
Xslave1 vdd vss clk_p clk_n m1_n m1_p q1_p q1_n scl_latch

* second flip-flop
Xmaster2 vdd vss clk_n clk_p q1_p q1_n m2_p m2_n scl_latch
Xslave2 vdd vss clk_p clk_n m2_p m2_n q2_p q2_n scl_latch

* third flip-flop, y = (not q2) or mc, and x = not y
* mc high keeps y high and x low, so the loop of the first two flip-flops divides by 4.
Xmaster3 vdd vss clk_n clk_p q2_n q2_p mc mc_b m3_p m3_n scl_or_latch
Xslave3 vdd vss clk_p clk_n m3_p m3_n x_n x_p scl_latch

* complement of the modulus control
Nmc_p mc_b mc vdd vdd pmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: one OR-side gate at the counter rate
Nmc_n mc_b mc vss vss nmos_rvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: as mc_p

* SCL to CMOS on q1, whose rising edge is three input cycles ahead of the modulus decision
Nconv_a mirror q1_n vss vss nmos_lvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15 $ 2 fins: converter edges well inside a 9.6 GHz cycle at ss
Nconv_b cmos q1_p vss vss nmos_lvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15 $ matches conv_a
Nmirror_in mirror mirror vdd vdd pmos_lvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15 $ 2 fins: equal to conv_a, so cmos swings near both rails
Nmirror_out cmos mirror vdd vdd pmos_lvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15 $ matches mirror_in
Nout_p out cmos vdd vdd pmos_lvt l=20n nfin=3 asej=3.3e-15 adej=3.3e-15 $ 3 fins: drives the seven counter clocks, PMOS weaker per fin
Nout_n out cmos vss vss nmos_lvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15 $ 2 fins: as out_p

Cm1p m1_p vss {0.15f*wire_scale}
Cm1n m1_n vss {0.15f*wire_scale}
Cq1p q1_p vss {0.15f*wire_scale}
Cq1n q1_n vss {0.15f*wire_scale}
Cm2p m2_p vss {0.15f*wire_scale}
Cm2n m2_n vss {0.15f*wire_scale}
Cq2p q2_p vss {0.15f*wire_scale}
Cq2n q2_n vss {0.15f*wire_scale}
Cm3p m3_p vss {0.15f*wire_scale}
Cm3n m3_n vss {0.15f*wire_scale}
Cxp x_p vss {0.15f*wire_scale}
Cxn x_n vss {0.15f*wire_scale}
Cmcb mc_b vss {0.15f*wire_scale}
Cmirror mirror vss {0.15f*wire_scale}
Ccmos cmos vss {0.15f*wire_scale}
.ends prescaler
