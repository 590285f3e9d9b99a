* SCL latch with merged OR
.subckt scl_or_latch vdd vss ck ckb a_p a_n b_p b_n q_p q_n

* triode loads, gates at ground
Nload_p q_p vss vdd vdd pmos_slvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: high enough resistance for gain above one in the hold pair, ss
Nload_n q_n vss vdd vdd pmos_slvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ matches q_p

* OR side, q high when a or b is high
Ntrack_a q_n a_p track_or vss nmos_lvt l=20n nfin=3 asej=3.3e-15 adej=3.3e-15 $ 3 fins: beats one NOR-side device 3 to 1 with one input high
Ntrack_b q_n b_p track_or vss nmos_lvt l=20n nfin=3 asej=3.3e-15 adej=3.3e-15 $ matches track_a
Nclock_or track_or ck vss vss nmos_lvt l=20n nfin=4 asej=4.4e-15 adej=4.4e-15 $ 4 fins: as the plain latch's tail under a 3-fin pair

* NOR side
* Each device is a third of its OR-side partner, so that one high input wins against the other's complement.
* The NOR side has its own tail. With one input high, an OR-side and a NOR-side device are both on, and
* through a shared tail they joined q_p to q_n while the latch held, which let offsets flip the state.
Ntrack_an q_p a_n track_nor vss nmos_lvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: a third of track_a
Ntrack_bn q_p b_n track_nor vss nmos_lvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: a third of track_b
Nclock_nor track_nor ck vss vss nmos_lvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15 $ 2 fins: carries both NOR-side devices with their inputs low

* hold pair
Nhold_p q_n q_p hold vss nmos_lvt l=20n nfin=3 asej=3.3e-15 adej=3.3e-15 $ 3 fins: regenerates the one-high state, which starts from under half the plain latch's swing, against the one-fin loads' offsets at ss, 125 C
Nhold_n q_p q_n hold vss nmos_lvt l=20n nfin=3 asej=3.3e-15 adej=3.3e-15 $ matches hold_p
Nclock_hold hold ckb vss vss nmos_lvt l=20n nfin=4 asej=4.4e-15 adej=4.4e-15 $ 4 fins: as clock_or, under the wider hold pair

Ctrack_or track_or vss {0.15f*wire_scale}
Ctrack_nor track_nor vss {0.15f*wire_scale}
Chold hold vss {0.15f*wire_scale}
.ends scl_or_latch
