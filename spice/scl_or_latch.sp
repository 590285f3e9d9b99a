* SCL latch with merged OR
.subckt scl_or_latch vdd vss ck ckb a_p a_n b_p b_n q_p q_n

* triode loads, gates at ground
Nload_p q_p vss vdd vdd pmos_slvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: high enough resistance for gain above one in the hold pair, ss
Nload_n q_n vss vdd vdd pmos_slvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ matches q_p

* OR side, q high when a or b is high
Ntrack_a q_n a_p track vss nmos_lvt l=20n nfin=3 asej=3.3e-15 adej=3.3e-15 $ 3 fins: beats one NOR-side device 3 to 1 with one input high
Ntrack_b q_n b_p track vss nmos_lvt l=20n nfin=3 asej=3.3e-15 adej=3.3e-15 $ matches track_a

* NOR side
* Each device is a third of its OR-side partner, so that one high input wins against the other's complement.
Ntrack_an q_p a_n track vss nmos_lvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: a third of track_a
Ntrack_bn q_p b_n track vss nmos_lvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: a third of track_b
Nclock_track track ck vss vss nmos_lvt l=20n nfin=5 asej=5.5e-15 adej=5.5e-15 $ 5 fins: keeps the tail node near ground under the wider OR side

* hold pair
Nhold_p q_n q_p hold vss nmos_lvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15 $ 2 fins: loop gain above one at ss with the one-fin loads
Nhold_n q_p q_n hold vss nmos_lvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15 $ matches hold_p
Nclock_hold hold ckb vss vss nmos_lvt l=20n nfin=3 asej=3.3e-15 adej=3.3e-15 $ 3 fins: less current than the track side is enough to hold

Ctrack track vss {0.15f*wire_scale}
Chold hold vss {0.15f*wire_scale}
.ends scl_or_latch
