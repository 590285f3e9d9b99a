* Oscillator clock buffers
.subckt vco_buffer vdd vss ring_p ring_n clk_p clk_n

* prescaler clock buffers
* 3 then 8 fins: restores rail-to-rail edges from the ring's reduced swing into the SCL inputs
Npbufp1 bufp ring_p vdd vdd pmos_rvt l=20n nfin=3 asej=3.3e-15 adej=3.3e-15
Nnbufp1 bufp ring_p vss vss nmos_rvt l=20n nfin=3 asej=3.3e-15 adej=3.3e-15
Npbufp2 clk_p bufp vdd vdd pmos_rvt l=20n nfin=8 asej=8.8e-15 adej=8.8e-15
Nnbufp2 clk_p bufp vss vss nmos_rvt l=20n nfin=8 asej=8.8e-15 adej=8.8e-15
Npbufn1 bufn ring_n vdd vdd pmos_rvt l=20n nfin=3 asej=3.3e-15 adej=3.3e-15
Nnbufn1 bufn ring_n vss vss nmos_rvt l=20n nfin=3 asej=3.3e-15 adej=3.3e-15
Npbufn2 clk_n bufn vdd vdd pmos_rvt l=20n nfin=8 asej=8.8e-15 adej=8.8e-15
Nnbufn2 clk_n bufn vss vss nmos_rvt l=20n nfin=8 asej=8.8e-15 adej=8.8e-15

* buffer keepers
* 2 fins inside and 3 fins at the outputs: hold clk_p and clk_n complementary, so the SCL
* latches never see both clocks high, which let the master and slave run through
Nkeepbufp_p bufp bufn vdd vdd pmos_rvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15
Nkeepbufp_n bufp bufn vss vss nmos_rvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15
Nkeepbufn_p bufn bufp vdd vdd pmos_rvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15
Nkeepbufn_n bufn bufp vss vss nmos_rvt l=20n nfin=2 asej=2.2e-15 adej=2.2e-15
Nkeepclkp_p clk_p clk_n vdd vdd pmos_rvt l=20n nfin=3 asej=3.3e-15 adej=3.3e-15
Nkeepclkp_n clk_p clk_n vss vss nmos_rvt l=20n nfin=3 asej=3.3e-15 adej=3.3e-15
Nkeepclkn_p clk_n clk_p vdd vdd pmos_rvt l=20n nfin=3 asej=3.3e-15 adej=3.3e-15
Nkeepclkn_n clk_n clk_p vss vss nmos_rvt l=20n nfin=3 asej=3.3e-15 adej=3.3e-15

* wire loads
Cwirebufp bufp vss {0.15f*wire_scale}
Cwirebufn bufn vss {0.15f*wire_scale}
.ends vco_buffer
