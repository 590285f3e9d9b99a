* TSPC flip-flop, rising edge
.subckt tspc_dff vdd vss clk d q

* input stage, open while clk is low
Nin_p stack_in d vdd vdd pmos_lvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: d is the static counter's output, slow
Nin_clk first clk stack_in vdd pmos_lvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: first node settles in half a 9.6 GHz cycle at ss
Nin_n first d vss vss nmos_lvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: as in_clk

* precharged stage, evaluates while clk is high
Npre_p second clk vdd vdd pmos_lvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15 $ 2 fins: precharges two gates within half a 9.6 GHz cycle at ss
Npre_n second first stack_pre vss nmos_lvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15 $ 2 fins: discharges through the stack within half a 9.6 GHz cycle at ss
Npre_clk stack_pre clk vss vss nmos_lvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15 $ matches pre_n

* output stage, q_b = not d after the rising edge
Nout_p q_b second vdd vdd pmos_lvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15 $ 2 fins: output edge well inside a 9.6 GHz cycle at ss
Nout_clk q_b clk stack_out vss nmos_lvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15 $ 2 fins: as out_p through the stack
Nout_n stack_out second vss vss nmos_lvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15 $ matches out_clk

* output inverter
Nbuf_p q q_b vdd vdd pmos_lvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15 $ 2 fins: drives the OR-latch gate and the complement inverter
Nbuf_n q q_b vss vss nmos_lvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15 $ matches buf_p

Cstack_in stack_in vss {0.15f*wire_scale}
Cfirst first vss {0.15f*wire_scale}
Csecond second vss {0.15f*wire_scale}
Cstack_pre stack_pre vss {0.15f*wire_scale}
Cstack_out stack_out vss {0.15f*wire_scale}
Cq_b q_b vss {0.15f*wire_scale}
.ends tspc_dff
