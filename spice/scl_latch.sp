* SCL latch
.subckt scl_latch vdd vss ck ckb d_p d_n q_p q_n

* triode loads, gates at ground
Nload_p q_p vss vdd vdd pmos_slvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ 1 fin: high enough resistance for gain above one in the hold pair, ss
Nload_n q_n vss vdd vdd pmos_slvt l=20n nfin=1 asej=1.1e-15 adej=1.1e-15 $ matches q_p

* track pair
Ntrack_p q_n d_p track vss nmos_lvt l=20n nfin=3 asej=3.3e-15 adej=3.3e-15 $ 3 fins: pulls an output to about 0.15 V against the one-fin load
Ntrack_n q_p d_n track vss nmos_lvt l=20n nfin=3 asej=3.3e-15 adej=3.3e-15 $ matches track_p
Nclock_track track ck vss vss nmos_lvt l=20n nfin=4 asej=4.4e-15 adej=4.4e-15 $ 4 fins: with the clock at the rail, keeps the tail node near ground

* hold pair
Nhold_p q_n q_p hold vss nmos_lvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15 $ 2 fins: loop gain above one at ss with the one-fin loads
Nhold_n q_p q_n hold vss nmos_lvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15 $ matches hold_p
Nclock_hold hold ckb vss vss nmos_lvt l=20n nfin=3 asej=3.3e-15 adej=3.3e-15 $ 3 fins: less current than the track side is enough to hold

Ctrack track vss {0.15f*wire_scale}
Chold hold vss {0.15f*wire_scale}
.ends scl_latch
