.subckt ref_buffer in clk clkb clk_ref vdd vss

* INPUT STAGE
Nm1 a in vdd vdd pmos_lvt l=20n nfin=5
Nm2 a in vss vss nmos_lvt l=20n nfin=4

* TRUE CHAIN
Nm3 b a vdd vdd pmos_lvt l=20n nfin=2
Nm4 b a vss vss nmos_lvt l=20n nfin=2
Nm5 c b vdd vdd pmos_lvt l=20n nfin=3
Nm6 c b vss vss nmos_lvt l=20n nfin=3
Nm7 clk c vdd vdd pmos_lvt l=20n nfin=4
Nm8 clk c vss vss nmos_lvt l=20n nfin=4

* COMPLEMENT CHAIN
* The always-on transmission gate stands in for the second inverter, so that
* both chains carry the same number of delays.
Nm9 a vdd bt vss nmos_lvt l=20n nfin=1
Nm10 a vss bt vdd pmos_lvt l=20n nfin=1
Nm11 ct bt vdd vdd pmos_lvt l=20n nfin=3
Nm12 ct bt vss vss nmos_lvt l=20n nfin=3
Nm13 clkb ct vdd vdd pmos_lvt l=20n nfin=4
Nm14 clkb ct vss vss nmos_lvt l=20n nfin=4

* OUTPUT ALIGNMENT
Nm15 clk clkb vdd vdd pmos_lvt l=20n nfin=1
Nm16 clk clkb vss vss nmos_lvt l=20n nfin=1
Nm17 clkb clk vdd vdd pmos_lvt l=20n nfin=1
Nm18 clkb clk vss vss nmos_lvt l=20n nfin=1

* LOGIC CLOCK
Nm19 clk_ref a vdd vdd pmos_lvt l=20n nfin=3
Nm20 clk_ref a vss vss nmos_lvt l=20n nfin=3

Cw1 a vss {wire_cap}
Cw2 b vss {wire_cap}
Cw3 c vss {wire_cap}
Cw4 bt vss {wire_cap}
Cw5 ct vss {wire_cap}
.ends ref_buffer
