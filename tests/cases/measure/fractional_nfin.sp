* Device with a fractional fin count
.subckt half a b
N1 a b b b nmos_rvt l=20n nfin=2.5
.ends half
