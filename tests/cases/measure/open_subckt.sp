* Subcircuit without its end
.subckt open a b
N1 a b b b nmos_rvt l=20n nfin=2
