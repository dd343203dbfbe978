.subckt pump_logic up0 up90 up180 up270 dn0 dn90 dn180 dn270 pump2_en up1 dn1 up2 dn2 overlap vdd vss

* PUMP 1 UP, OR OF FOUR
Nm1 up_a_top up0 vdd vdd pmos_lvt l=20n nfin=2       ; stacked pmos at twice the nmos
Nm2 up_a up90 up_a_top vdd pmos_lvt l=20n nfin=2     ; stacked pmos at twice the nmos
Nm3 up_a up0 vss vss nmos_lvt l=20n nfin=1           ; 1 fin, light load on the pfd
Nm4 up_a up90 vss vss nmos_lvt l=20n nfin=1          ; 1 fin, light load on the pfd
Nm5 up_b_top up180 vdd vdd pmos_lvt l=20n nfin=2     ; as Nm1
Nm6 up_b up270 up_b_top vdd pmos_lvt l=20n nfin=2    ; as Nm2
Nm7 up_b up180 vss vss nmos_lvt l=20n nfin=1         ; as Nm3
Nm8 up_b up270 vss vss nmos_lvt l=20n nfin=1         ; as Nm4
Nm9 up1 up_a vdd vdd pmos_lvt l=20n nfin=2           ; drives the pump switch inverter and the overlap gate
Nm10 up1 up_b vdd vdd pmos_lvt l=20n nfin=2          ; as Nm9
Nm11 up1 up_a up1_s vss nmos_lvt l=20n nfin=2        ; stacked, falls as fast as Nm9 rises
Nm12 up1_s up_b vss vss nmos_lvt l=20n nfin=2        ; stacked, as Nm11

* PUMP 1 DOWN, OR OF FOUR
Nm13 dn_a_top dn0 vdd vdd pmos_lvt l=20n nfin=2      ; mirror of the up path
Nm14 dn_a dn90 dn_a_top vdd pmos_lvt l=20n nfin=2    ; mirror of the up path
Nm15 dn_a dn0 vss vss nmos_lvt l=20n nfin=1          ; mirror of the up path
Nm16 dn_a dn90 vss vss nmos_lvt l=20n nfin=1         ; mirror of the up path
Nm17 dn_b_top dn180 vdd vdd pmos_lvt l=20n nfin=2    ; mirror of the up path
Nm18 dn_b dn270 dn_b_top vdd pmos_lvt l=20n nfin=2   ; mirror of the up path
Nm19 dn_b dn180 vss vss nmos_lvt l=20n nfin=1        ; mirror of the up path
Nm20 dn_b dn270 vss vss nmos_lvt l=20n nfin=1        ; mirror of the up path
Nm21 dn1 dn_a vdd vdd pmos_lvt l=20n nfin=2          ; mirror of the up path
Nm22 dn1 dn_b vdd vdd pmos_lvt l=20n nfin=2          ; mirror of the up path
Nm23 dn1 dn_a dn1_s vss nmos_lvt l=20n nfin=2        ; mirror of the up path
Nm24 dn1_s dn_b vss vss nmos_lvt l=20n nfin=2        ; mirror of the up path

* PUMP 2 UP
* The sum of adjacent products equals (up0 + up180)(up90 + up270), so one complex gate does it.
Nm25 up2_n pump2_en vdd vdd pmos_lvt l=20n nfin=1    ; minimum, static
Nm26 up2_n up0 up2_p vdd pmos_lvt l=20n nfin=2       ; stacked pair
Nm27 up2_p up180 vdd vdd pmos_lvt l=20n nfin=2       ; stacked pair
Nm28 up2_n up90 up2_q vdd pmos_lvt l=20n nfin=2      ; stacked pair
Nm29 up2_q up270 vdd vdd pmos_lvt l=20n nfin=2       ; stacked pair
Nm30 up2_n up0 up2_r vss nmos_lvt l=20n nfin=2       ; 2 fins in a stack of three
Nm31 up2_n up180 up2_r vss nmos_lvt l=20n nfin=2     ; 2 fins in a stack of three
Nm32 up2_r up90 up2_s vss nmos_lvt l=20n nfin=2      ; 2 fins in a stack of three
Nm33 up2_r up270 up2_s vss nmos_lvt l=20n nfin=2     ; 2 fins in a stack of three
Nm34 up2_s pump2_en vss vss nmos_lvt l=20n nfin=2    ; 2 fins in a stack of three
Nm35 up2 up2_n vdd vdd pmos_lvt l=20n nfin=2         ; drives the pump switch inverter
Nm36 up2 up2_n vss vss nmos_lvt l=20n nfin=2         ; drives the pump switch inverter

* PUMP 2 DOWN
Nm37 dn2_n pump2_en vdd vdd pmos_lvt l=20n nfin=1    ; mirror of the up path
Nm38 dn2_n dn0 dn2_p vdd pmos_lvt l=20n nfin=2       ; mirror of the up path
Nm39 dn2_p dn180 vdd vdd pmos_lvt l=20n nfin=2       ; mirror of the up path
Nm40 dn2_n dn90 dn2_q vdd pmos_lvt l=20n nfin=2      ; mirror of the up path
Nm41 dn2_q dn270 vdd vdd pmos_lvt l=20n nfin=2       ; mirror of the up path
Nm42 dn2_n dn0 dn2_r vss nmos_lvt l=20n nfin=2       ; mirror of the up path
Nm43 dn2_n dn180 dn2_r vss nmos_lvt l=20n nfin=2     ; mirror of the up path
Nm44 dn2_r dn90 dn2_s vss nmos_lvt l=20n nfin=2      ; mirror of the up path
Nm45 dn2_r dn270 dn2_s vss nmos_lvt l=20n nfin=2     ; mirror of the up path
Nm46 dn2_s pump2_en vss vss nmos_lvt l=20n nfin=2    ; mirror of the up path
Nm47 dn2 dn2_n vdd vdd pmos_lvt l=20n nfin=2         ; mirror of the up path
Nm48 dn2 dn2_n vss vss nmos_lvt l=20n nfin=2         ; mirror of the up path

* OVERLAP DETECTOR
Nm49 both_n up1 vdd vdd pmos_lvt l=20n nfin=1        ; minimum, equal load on up1 and dn1
Nm50 both_n dn1 vdd vdd pmos_lvt l=20n nfin=1        ; minimum, equal load on up1 and dn1
Nm51 both_n up1 both_s vss nmos_lvt l=20n nfin=1     ; minimum, equal load on up1 and dn1
Nm52 both_s dn1 vss vss nmos_lvt l=20n nfin=1        ; minimum, equal load on up1 and dn1

* Rd1 and Cd1 set the threshold, so it follows res_scale x cap_scale over the corners.
Nm53 charge_top both_n vdd vdd pmos_lvt l=20n nfin=1 ; minimum, small beside Rd1
Rd1 charge_top delay {30k*res_scale}
Cd1 delay vss {20f*cap_scale}
Nm54 delay both_n vss vss nmos_lvt l=20n nfin=2      ; clears Cd1 well inside the 1.25 ns between comparisons
Nm55 tripped_n delay vdd vdd pmos_lvt l=20n nfin=1   ; minimum
Nm56 tripped_n delay vss vss nmos_lvt l=20n nfin=1   ; minimum

* PULSE STRETCHER
Nm57 hold tripped_n vdd vdd pmos_lvt l=20n nfin=2    ; sets hold within 20 ps
Nm58 hold_bottom tripped_n vss vss nmos_lvt l=20n nfin=1 ; minimum, small beside Rd2
Rd2 hold hold_bottom {20k*res_scale}
Cd2 hold vss {18f*cap_scale}
Nm59 hold_n hold vdd vdd pmos_lvt l=20n nfin=1       ; minimum
Nm60 hold_n hold vss vss nmos_lvt l=20n nfin=1       ; minimum
Nm61 overlap hold_n vdd vdd pmos_lvt l=20n nfin=1    ; 1 fin into the logic's 2 fF
Nm62 overlap hold_n vss vss nmos_lvt l=20n nfin=1    ; 1 fin into the logic's 2 fF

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
