* Pulse-swallow feedback divider
.subckt divider vdd vss clk_p clk_n p0 p1 p2 s0 s1 rstb div

Xprescaler vdd vss clk_p clk_n mc_retimed prescaled prescaler
Xretime vdd vss clk_p mc mc_retimed tspc_dff
Xprogram vdd vss prescaled p0 p1 p2 rstb div last_b program_counter
Xswallow vdd vss prescaled s0 s1 rstb div last_b mc swallow_counter

Cmc_retimed mc_retimed vss {0.15f*wire_scale}
Cprescaled prescaled vss {0.15f*wire_scale}
Cmc mc vss {0.15f*wire_scale}
Clast_b last_b vss {0.15f*wire_scale}
.ends divider
