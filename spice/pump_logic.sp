.subckt pump_logic up0 up90 up180 up270 dn0 dn90 dn180 dn270 pump2_en up1 dn1 up2 dn2 overlap vdd vss

* PUMP 1 UP, OR OF FOUR
Nm1 up_a_top up0 vdd vdd pmos_lvt l=20n nfin=2
Nm2 up_a up90 up_a_top vdd pmos_lvt l=20n nfin=2
Nm3 up_a up0 vss vss nmos_lvt l=20n nfin=1
Nm4 up_a up90 vss vss nmos_lvt l=20n nfin=1
Nm5 up_b_top up180 vdd vdd pmos_lvt l=20n nfin=2
Nm6 up_b up270 up_b_top vdd pmos_lvt l=20n nfin=2
Nm7 up_b up180 vss vss nmos_lvt l=20n nfin=1
Nm8 up_b up270 vss vss nmos_lvt l=20n nfin=1
Nm9 up1 up_a vdd vdd pmos_lvt l=20n nfin=2
Nm10 up1 up_b vdd vdd pmos_lvt l=20n nfin=2
Nm11 up1 up_a up1_s vss nmos_lvt l=20n nfin=2
Nm12 up1_s up_b vss vss nmos_lvt l=20n nfin=2

* PUMP 1 DOWN, OR OF FOUR
Nm13 dn_a_top dn0 vdd vdd pmos_lvt l=20n nfin=2
Nm14 dn_a dn90 dn_a_top vdd pmos_lvt l=20n nfin=2
Nm15 dn_a dn0 vss vss nmos_lvt l=20n nfin=1
Nm16 dn_a dn90 vss vss nmos_lvt l=20n nfin=1
Nm17 dn_b_top dn180 vdd vdd pmos_lvt l=20n nfin=2
Nm18 dn_b dn270 dn_b_top vdd pmos_lvt l=20n nfin=2
Nm19 dn_b dn180 vss vss nmos_lvt l=20n nfin=1
Nm20 dn_b dn270 vss vss nmos_lvt l=20n nfin=1
Nm21 dn1 dn_a vdd vdd pmos_lvt l=20n nfin=2
Nm22 dn1 dn_b vdd vdd pmos_lvt l=20n nfin=2
Nm23 dn1 dn_a dn1_s vss nmos_lvt l=20n nfin=2
Nm24 dn1_s dn_b vss vss nmos_lvt l=20n nfin=2

* PUMP 2 UP
* The sum of adjacent products factors as (up0 + up180)(up90 + up270), one complex gate.
Nm25 up2_n pump2_en vdd vdd pmos_lvt l=20n nfin=1
Nm26 up2_n up0 up2_p vdd pmos_lvt l=20n nfin=2
Nm27 up2_p up180 vdd vdd pmos_lvt l=20n nfin=2
Nm28 up2_n up90 up2_q vdd pmos_lvt l=20n nfin=2
Nm29 up2_q up270 vdd vdd pmos_lvt l=20n nfin=2
Nm30 up2_n up0 up2_r vss nmos_lvt l=20n nfin=2
Nm31 up2_n up180 up2_r vss nmos_lvt l=20n nfin=2
Nm32 up2_r up90 up2_s vss nmos_lvt l=20n nfin=2
Nm33 up2_r up270 up2_s vss nmos_lvt l=20n nfin=2
Nm34 up2_s pump2_en vss vss nmos_lvt l=20n nfin=2
Nm35 up2 up2_n vdd vdd pmos_lvt l=20n nfin=2
Nm36 up2 up2_n vss vss nmos_lvt l=20n nfin=2

* PUMP 2 DOWN
Nm37 dn2_n pump2_en vdd vdd pmos_lvt l=20n nfin=1
Nm38 dn2_n dn0 dn2_p vdd pmos_lvt l=20n nfin=2
Nm39 dn2_p dn180 vdd vdd pmos_lvt l=20n nfin=2
Nm40 dn2_n dn90 dn2_q vdd pmos_lvt l=20n nfin=2
Nm41 dn2_q dn270 vdd vdd pmos_lvt l=20n nfin=2
Nm42 dn2_n dn0 dn2_r vss nmos_lvt l=20n nfin=2
Nm43 dn2_n dn180 dn2_r vss nmos_lvt l=20n nfin=2
Nm44 dn2_r dn90 dn2_s vss nmos_lvt l=20n nfin=2
Nm45 dn2_r dn270 dn2_s vss nmos_lvt l=20n nfin=2
Nm46 dn2_s pump2_en vss vss nmos_lvt l=20n nfin=2
Nm47 dn2 dn2_n vdd vdd pmos_lvt l=20n nfin=2
Nm48 dn2 dn2_n vss vss nmos_lvt l=20n nfin=2

* OVERLAP DETECTOR
Nm49 both_n up1 vdd vdd pmos_lvt l=20n nfin=1
Nm50 both_n dn1 vdd vdd pmos_lvt l=20n nfin=1
Nm51 both_n up1 both_s vss nmos_lvt l=20n nfin=1
Nm52 both_s dn1 vss vss nmos_lvt l=20n nfin=1

* delay node: slow RC charge while up1 and dn1 are both high, fast clear otherwise
Nm53 charge_top both_n vdd vdd pmos_lvt l=20n nfin=1
Rd1 charge_top delay {40k*res_scale}
Cd1 delay vss {20f*cap_scale}
Nm54 delay both_n vss vss nmos_lvt l=20n nfin=2   ; clears 20 fF well inside the 1.25 ns between comparisons
Nm55 tripped_n delay vdd vdd pmos_lvt l=20n nfin=1
Nm56 tripped_n delay vss vss nmos_lvt l=20n nfin=1

* stretcher: fast set, about 250 ps hold
Nm57 hold tripped_n vdd vdd pmos_lvt l=20n nfin=2
Nm58 hold_bottom tripped_n vss vss nmos_lvt l=20n nfin=1
Rd2 hold hold_bottom {20k*res_scale}
Cd2 hold vss {18f*cap_scale}
Nm59 hold_n hold vdd vdd pmos_lvt l=20n nfin=1
Nm60 hold_n hold vss vss nmos_lvt l=20n nfin=1
Nm61 overlap hold_n vdd vdd pmos_lvt l=20n nfin=1
Nm62 overlap hold_n vss vss nmos_lvt l=20n nfin=1

* WIRE LOAD
Cw1 up_a_top vss {wire_cap}
Cw2 up_a vss {wire_cap}
Cw3 up_b_top vss {wire_cap}
Cw4 up_b vss {wire_cap}
Cw5 up1_s vss {wire_cap}
Cw6 dn_a_top vss {wire_cap}
Cw7 dn_a vss {wire_cap}
Cw8 dn_b_top vss {wire_cap}
Cw9 dn_b vss {wire_cap}
Cw10 dn1_s vss {wire_cap}
Cw11 up2_n vss {wire_cap}
Cw12 up2_p vss {wire_cap}
Cw13 up2_q vss {wire_cap}
Cw14 up2_r vss {wire_cap}
Cw15 up2_s vss {wire_cap}
Cw16 dn2_n vss {wire_cap}
Cw17 dn2_p vss {wire_cap}
Cw18 dn2_q vss {wire_cap}
Cw19 dn2_r vss {wire_cap}
Cw20 dn2_s vss {wire_cap}
Cw21 both_n vss {wire_cap}
Cw22 both_s vss {wire_cap}
Cw23 charge_top vss {wire_cap}
Cw24 delay vss {wire_cap}
Cw25 tripped_n vss {wire_cap}
Cw26 hold vss {wire_cap}
Cw27 hold_bottom vss {wire_cap}
Cw28 hold_n vss {wire_cap}
.ends pump_logic
