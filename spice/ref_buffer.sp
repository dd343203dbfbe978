.subckt ref_buffer in clk clkb clk_ref vdd vss

* INPUT STAGE
* The pmos is one fin wider to put the trip point at VDD/2, because a 40 ps
* input edge turns every 10 mV of trip error into about 1 ps of duty error.
Nm1 a in vdd vdd pmos_lvt l=20n nfin=5
Nm2 a in vss vss nmos_lvt l=20n nfin=4        ; drives both chains and clk_ref

* TRUE CHAIN
Nm3 b a vdd vdd pmos_lvt l=20n nfin=2         ; fanout about 1.5
Nm4 b a vss vss nmos_lvt l=20n nfin=2
Nm5 c b vdd vdd pmos_lvt l=20n nfin=3         ; fanout about 1.5
Nm6 c b vss vss nmos_lvt l=20n nfin=3
Nm7 clk c vdd vdd pmos_lvt l=20n nfin=4       ; one quad_divider tail and the keeper pair
Nm8 clk c vss vss nmos_lvt l=20n nfin=4

* COMPLEMENT CHAIN
* The always-on transmission gate stands in for the second inverter, so that
* both chains carry the same number of stages.
Nm9 a vdd bt vss nmos_lvt l=20n nfin=1        ; 1 fin matches the delay of Nm3 and Nm4
Nm10 a vss bt vdd pmos_lvt l=20n nfin=1
Nm11 ct bt vdd vdd pmos_lvt l=20n nfin=3      ; as Nm5
Nm12 ct bt vss vss nmos_lvt l=20n nfin=3
Nm13 clkb ct vdd vdd pmos_lvt l=20n nfin=4    ; as Nm7
Nm14 clkb ct vss vss nmos_lvt l=20n nfin=4

* OUTPUT ALIGNMENT
Nm15 clk clkb vdd vdd pmos_lvt l=20n nfin=1   ; a quarter of the drivers, pulls the edges together
Nm16 clk clkb vss vss nmos_lvt l=20n nfin=1
Nm17 clkb clk vdd vdd pmos_lvt l=20n nfin=1
Nm18 clkb clk vss vss nmos_lvt l=20n nfin=1

* LOGIC CLOCK
Nm19 clk_ref a vdd vdd pmos_lvt l=20n nfin=3  ; 2 fF of logic at about 10 ps per edge
Nm20 clk_ref a vss vss nmos_lvt l=20n nfin=3

Cw1 a vss {wire_cap}
Cw2 b vss {wire_cap}
Cw3 c vss {wire_cap}
Cw4 bt vss {wire_cap}
Cw5 ct vss {wire_cap}
.ends ref_buffer
