.subckt pfd r v en up dn vdd vss

* ENABLE RETIMING ON FALLING R
* Negative-edge TSPC flip-flop. Its output floats while r is high, for 2.5 ns at most.
Nm1 en_n en vdd vdd pmos_lvt l=20n nfin=1          ; minimum, en is static
Nm2 en_n en vss vss nmos_lvt l=20n nfin=1          ; minimum, en is static
Nm3 en_a en_n vdd vdd pmos_lvt l=20n nfin=1        ; minimum, sampled 2.5 ns later
Nm4 en_a r en_s vss nmos_lvt l=20n nfin=1          ; minimum, keeps the load on r small
Nm5 en_s en_n vss vss nmos_lvt l=20n nfin=1        ; minimum
Nm6 en_t en_a vdd vdd pmos_lvt l=20n nfin=1        ; minimum
Nm7 en_b r en_t vdd pmos_lvt l=20n nfin=1          ; minimum, keeps the load on r small
Nm8 en_b r vss vss nmos_lvt l=20n nfin=1           ; minimum, keeps the load on r small
Nm9 en_u en_b vdd vdd pmos_lvt l=20n nfin=1        ; minimum
Nm10 enable r en_u vdd pmos_lvt l=20n nfin=1       ; minimum, keeps the load on r small
Nm11 enable en_b vss vss nmos_lvt l=20n nfin=1     ; minimum

* UP HALF
Nm12 x_up_top r vdd vdd pmos_lvt l=20n nfin=2      ; stacked pair rearms x_up within 20 ps of r falling
Nm13 x_up reset x_up_top vdd pmos_lvt l=20n nfin=2 ; stacked pair, as Nm12
Nm14 x_up reset vss vss nmos_lvt l=20n nfin=1      ; 1 fin, part of the reset delay
Nm15 y_up x_up vdd vdd pmos_lvt l=20n nfin=1       ; 1 fin, part of the reset delay
Nm16 y_up r y_up_bot vss nmos_lvt l=20n nfin=2     ; stacked pair gives r to up in 11 ps
Nm17 y_up_bot x_up vss vss nmos_lvt l=20n nfin=2   ; stacked pair, as Nm16
Nm18 up y_up vdd vdd pmos_lvt l=20n nfin=2         ; drives pump_logic and the reset gate
Nm19 up y_up vss vss nmos_lvt l=20n nfin=2         ; drives pump_logic and the reset gate

* DOWN HALF
Nm20 x_dn_top v vdd vdd pmos_lvt l=20n nfin=2      ; mirror of the up half
Nm21 x_dn reset x_dn_top vdd pmos_lvt l=20n nfin=2 ; mirror of the up half
Nm22 x_dn reset vss vss nmos_lvt l=20n nfin=1      ; mirror of the up half
Nm23 y_dn x_dn vdd vdd pmos_lvt l=20n nfin=1       ; mirror of the up half
Nm24 y_dn v y_dn_bot vss nmos_lvt l=20n nfin=2     ; mirror of the up half
Nm25 y_dn_bot x_dn vss vss nmos_lvt l=20n nfin=2   ; mirror of the up half
Nm26 dn y_dn vdd vdd pmos_lvt l=20n nfin=2         ; mirror of the up half
Nm27 dn y_dn vss vss nmos_lvt l=20n nfin=2         ; mirror of the up half

* V LOAD MATCH
* Gives v the gate load that the retiming flip-flop puts on r, so both quad_dividers see equal loads.
Nm28 v_dummy v vdd vdd pmos_lvt l=20n nfin=2       ; equals Nm7 and Nm10
Nm29 v_dummy v vss vss nmos_lvt l=20n nfin=2       ; equals Nm4 and Nm8

* RESET PATH
* reset = (up and dn) or not enable, five gate delays round the loop for a 37 ps reset at tt.
Nm30 both_n up vdd vdd pmos_lvt l=20n nfin=1       ; 1 fin, sets the reset delay
Nm31 both_n dn vdd vdd pmos_lvt l=20n nfin=1       ; 1 fin, sets the reset delay
Nm32 both_n up both_s vss nmos_lvt l=20n nfin=1    ; 1 fin, sets the reset delay
Nm33 both_s dn vss vss nmos_lvt l=20n nfin=1       ; 1 fin, sets the reset delay
Nm34 reset both_n vdd vdd pmos_lvt l=20n nfin=1    ; 1 fin, sets the reset delay
Nm35 reset enable vdd vdd pmos_lvt l=20n nfin=1    ; minimum, holds reset while disabled
Nm36 reset both_n reset_s vss nmos_lvt l=20n nfin=1 ; 1 fin, sets the reset delay
Nm37 reset_s enable vss vss nmos_lvt l=20n nfin=1  ; minimum

* WIRE LOAD
Cw1 en_n vss {wire_cap}
Cw2 en_a vss {wire_cap}
Cw3 en_s vss {wire_cap}
Cw4 en_t vss {wire_cap}
Cw5 en_b vss {wire_cap}
Cw6 en_u vss {wire_cap}
Cw7 enable vss {wire_cap}
Cw8 x_up_top vss {wire_cap}
Cw9 x_up vss {wire_cap}
Cw10 y_up vss {wire_cap}
Cw11 y_up_bot vss {wire_cap}
Cw12 x_dn_top vss {wire_cap}
Cw13 x_dn vss {wire_cap}
Cw14 y_dn vss {wire_cap}
Cw15 y_dn_bot vss {wire_cap}
Cw16 v_dummy vss {wire_cap}
Cw17 both_n vss {wire_cap}
Cw18 both_s vss {wire_cap}
Cw19 reset vss {wire_cap}
Cw20 reset_s vss {wire_cap}
.ends pfd
