.subckt pfd r v en up dn vdd vss

* ENABLE RETIMING ON FALLING R
Nm1 en_a en vdd vdd pmos_lvt l=20n nfin=1   ; minimum, en is static
Nm2 en_a r en_s vss nmos_lvt l=20n nfin=1
Nm3 en_s en vss vss nmos_lvt l=20n nfin=1
Nm4 en_t en_a vdd vdd pmos_lvt l=20n nfin=1
Nm5 en_b r en_t vdd pmos_lvt l=20n nfin=1
Nm6 en_b r vss vss nmos_lvt l=20n nfin=1
Nm7 en_u en_b vdd vdd pmos_lvt l=20n nfin=1
Nm8 disable r en_u vdd pmos_lvt l=20n nfin=1
Nm9 disable en_b vss vss nmos_lvt l=20n nfin=1

* UP HALF
Nm10 x_up_top r vdd vdd pmos_lvt l=20n nfin=2    ; two in series, precharge inside 200 ps
Nm11 x_up reset x_up_top vdd pmos_lvt l=20n nfin=2
Nm12 x_up reset vss vss nmos_lvt l=20n nfin=1
Nm13 y_up x_up vdd vdd pmos_lvt l=20n nfin=1
Nm14 y_up r y_up_bot vss nmos_lvt l=20n nfin=2   ; stacked pull-down sets the r-to-up delay
Nm15 y_up_bot x_up vss vss nmos_lvt l=20n nfin=2
Nm16 up y_up vdd vdd pmos_lvt l=20n nfin=2       ; drives pump_logic and the reset gate
Nm17 up y_up vss vss nmos_lvt l=20n nfin=2

* DOWN HALF
Nm18 x_dn_top v vdd vdd pmos_lvt l=20n nfin=2
Nm19 x_dn reset x_dn_top vdd pmos_lvt l=20n nfin=2
Nm20 x_dn reset vss vss nmos_lvt l=20n nfin=1
Nm21 y_dn x_dn vdd vdd pmos_lvt l=20n nfin=1
Nm22 y_dn v y_dn_bot vss nmos_lvt l=20n nfin=2
Nm23 y_dn_bot x_dn vss vss nmos_lvt l=20n nfin=2
Nm24 dn y_dn vdd vdd pmos_lvt l=20n nfin=2
Nm25 dn y_dn vss vss nmos_lvt l=20n nfin=2

* v sees the same gate load as r, so both quad_dividers stay matched
Nm26 v_dummy v vdd vdd pmos_lvt l=20n nfin=2     ; matches Nm5 and Nm8
Nm27 v_dummy v vss vss nmos_lvt l=20n nfin=2     ; matches Nm2 and Nm6

* RESET PATH
Nm28 both_n up vdd vdd pmos_lvt l=20n nfin=1
Nm29 both_n dn vdd vdd pmos_lvt l=20n nfin=1
Nm30 both_n up both_s vss nmos_lvt l=20n nfin=1
Nm31 both_s dn vss vss nmos_lvt l=20n nfin=1
Nm32 both both_n vdd vdd pmos_lvt l=20n nfin=1
Nm33 both both_n vss vss nmos_lvt l=20n nfin=1
Nm34 reset_n_top both vdd vdd pmos_lvt l=20n nfin=2
Nm35 reset_n disable reset_n_top vdd pmos_lvt l=20n nfin=2
Nm36 reset_n both vss vss nmos_lvt l=20n nfin=1
Nm37 reset_n disable vss vss nmos_lvt l=20n nfin=1
Nm38 reset reset_n vdd vdd pmos_lvt l=20n nfin=2
Nm39 reset reset_n vss vss nmos_lvt l=20n nfin=2

* WIRE LOAD
Cw1 en_a vss {wire_cap}
Cw2 en_s vss {wire_cap}
Cw3 en_t vss {wire_cap}
Cw4 en_b vss {wire_cap}
Cw5 en_u vss {wire_cap}
Cw6 disable vss {wire_cap}
Cw7 x_up_top vss {wire_cap}
Cw8 x_up vss {wire_cap}
Cw9 y_up vss {wire_cap}
Cw10 y_up_bot vss {wire_cap}
Cw11 x_dn_top vss {wire_cap}
Cw12 x_dn vss {wire_cap}
Cw13 y_dn vss {wire_cap}
Cw14 y_dn_bot vss {wire_cap}
Cw15 v_dummy vss {wire_cap}
Cw16 both_n vss {wire_cap}
Cw17 both_s vss {wire_cap}
Cw18 both vss {wire_cap}
Cw19 reset_n_top vss {wire_cap}
Cw20 reset_n vss {wire_cap}
Cw21 reset vss {wire_cap}
.ends pfd
