* Device without fins
.subckt leaky a b
N1 a b b b nmos_rvt l=20n asej=1.1e-15 adej=1.1e-15
.ends leaky
