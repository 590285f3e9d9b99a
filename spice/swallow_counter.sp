* Swallow counter
.subckt swallow_counter vdd vss clk s0 s1 rstb last last_b mc

* A thermometer code of S ones is loaded on the last cycle and shifted out through mc,
* so that mc is low, and the prescaler divides by 5, for the first S cycles of each period.

* third swallow, stored inverted
Nt0_pa next_t0 last vdd vdd pmos_lvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: one flip-flop input at 2.4 GHz
Nt0_pb next_t0 s1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: as t0_pa
Nt0_pc next_t0 s0 vdd vdd pmos_lvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: as t0_pa
Nt0_na next_t0 last t0_stack_a vss nmos_lvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: as t0_pa
Nt0_nb t0_stack_a s1 t0_stack_b vss nmos_lvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: as t0_pa
Nt0_nc t0_stack_b s0 vss vss nmos_lvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: as t0_pa
Xthird vdd vss clk next_t0 rstb third_b third static_dff

* second swallow
Nt1_ln next_t1 last s1 vss nmos_lvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: as t0_pa
Nt1_lp next_t1 last_b s1 vdd pmos_lvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: as t0_pa
Nt1_sn next_t1 last_b third vss nmos_lvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: as t0_pa
Nt1_sp next_t1 last third vdd pmos_lvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: as t0_pa
Xsecond vdd vss clk next_t1 rstb second second_b static_dff

* modulus control, registered so that only its clock-to-output leads to the retiming flip-flop
Nzero_pa zero_stack s1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: static pins
Nzero_pb s_zero s0 zero_stack vdd pmos_lvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: static pins
Nzero_na s_zero s1 vss vss nmos_lvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: static pins
Nzero_nb s_zero s0 vss vss nmos_lvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: static pins
Nmc_ln next_mc last s_zero vss nmos_lvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: as t0_pa
Nmc_lp next_mc last_b s_zero vdd pmos_lvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: as t0_pa
Nmc_sn next_mc last_b second_b vss nmos_lvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: as t0_pa
Nmc_sp next_mc last second_b vdd pmos_lvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: as t0_pa
Xmodulus vdd vss clk next_mc rstb mc mc_b static_dff

Cnext_t0 next_t0 vss {0.15f*wire_scale}
Ct0_stack_a t0_stack_a vss {0.15f*wire_scale}
Ct0_stack_b t0_stack_b vss {0.15f*wire_scale}
Cthird third vss {0.15f*wire_scale}
Cthird_b third_b vss {0.15f*wire_scale}
Cnext_t1 next_t1 vss {0.15f*wire_scale}
Csecond second vss {0.15f*wire_scale}
Csecond_b second_b vss {0.15f*wire_scale}
Czero_stack zero_stack vss {0.15f*wire_scale}
Cs_zero s_zero vss {0.15f*wire_scale}
Cnext_mc next_mc vss {0.15f*wire_scale}
Cmc_b mc_b vss {0.15f*wire_scale}
.ends swallow_counter
