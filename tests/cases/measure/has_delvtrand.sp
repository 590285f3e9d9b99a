* Device with an offset already
.subckt shifted a b
N1 a b b b nmos_rvt l=20n nfin=2
+ delvtrand=0.01
.ends shifted
