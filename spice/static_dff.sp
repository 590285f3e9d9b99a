* Static flip-flop with reset
.subckt static_dff vdd vss clk d rstb q qb

* local clock complement
Nclk_p clk_b clk vdd vdd pmos_lvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: four transmission gates at 2.4 GHz
Nclk_n clk_b clk vss vss nmos_lvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: as clk_p

* master, open while clk is low
Nmin_n master clk_b d vss nmos_lvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: minimum, one gate load
Nmin_p master clk d vdd pmos_lvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: minimum
Nmnand_pa master_b master vdd vdd pmos_lvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: minimum
Nmnand_pr master_b rstb vdd vdd pmos_lvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: minimum
Nmnand_na master_b master mnand vss nmos_lvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: minimum
Nmnand_nr mnand rstb vss vss nmos_lvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: minimum
Nmkeep_p master_keep master_b vdd vdd pmos_lvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: minimum
Nmkeep_n master_keep master_b vss vss nmos_lvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: minimum
Nmfb_n master_keep clk master vss nmos_lvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: minimum
Nmfb_p master_keep clk_b master vdd pmos_lvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: minimum

* slave, open while clk is high
Nsin_n master_b clk slave vss nmos_lvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: minimum
Nsin_p master_b clk_b slave vdd pmos_lvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: minimum
Nq_p q slave vdd vdd pmos_lvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15 $ 2 fins: q drives up to eleven gates of the counters
Nq_n q slave vss vss nmos_lvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15 $ matches q_p
Nsnand_pq qb q vdd vdd pmos_lvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: minimum
Nsnand_pr qb rstb vdd vdd pmos_lvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: minimum
Nsnand_nq qb q snand vss nmos_lvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: minimum
Nsnand_nr snand rstb vss vss nmos_lvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: minimum
Nsfb_n qb clk_b slave vss nmos_lvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: minimum
Nsfb_p qb clk slave vdd pmos_lvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: minimum

Cclk_b clk_b vss {0.15f*wire_scale}
Cmaster master vss {0.15f*wire_scale}
Cmaster_b master_b vss {0.15f*wire_scale}
Cmnand mnand vss {0.15f*wire_scale}
Cmaster_keep master_keep vss {0.15f*wire_scale}
Cslave slave vss {0.15f*wire_scale}
Csnand snand vss {0.15f*wire_scale}
.ends static_dff
