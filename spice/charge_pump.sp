.subckt charge_pump up dn x2 code0 code1 code2 code3 code4 code5 pb0 pb1 pb2 pb3 out vdd vss

* STEERING DRIVE
* The output gate of each side opens on up or its copy two stages later, and the dump gate
* closes only on both, so that each edge connects the new path before it breaks the old one.
* Each complement goes through an always-on pass gate in place of an inverter, so that the
* two halves of every transmission gate switch together.
Nmup1 up_s1 up vdd vdd pmos_lvt l=20n nfin=4
Nmup2 up_s1 up vss vss nmos_lvt l=20n nfin=4
Nmup3 up_s2 up_s1 vdd vdd pmos_lvt l=20n nfin=8
Nmup4 up_s2 up_s1 vss vss nmos_lvt l=20n nfin=8
Nmup5 up_s3 up_s2 vdd vdd pmos_lvt l=20n nfin=2
Nmup6 up_s3 up_s2 vss vss nmos_lvt l=20n nfin=2
Nmup7 up_s4 up_s3 vdd vdd pmos_lvt l=20n nfin=8
Nmup8 up_s4 up_s3 vss vss nmos_lvt l=20n nfin=8
Nmup9 up_on_n up_s2 up_on_s vdd pmos_lvt l=20n nfin=8 ; nor of the two copies
Nmup10 up_on_s up_s4 vdd vdd pmos_lvt l=20n nfin=8
Nmup11 up_on_n up_s2 vss vss nmos_lvt l=20n nfin=4
Nmup12 up_on_n up_s4 vss vss nmos_lvt l=20n nfin=4
Nmup13 up_ot up_on_n vdd vdd pmos_lvt l=20n nfin=8
Nmup14 up_ot up_on_n vss vss nmos_lvt l=20n nfin=8
Nmup15 up_ob vdd up_on_n vss nmos_lvt l=20n nfin=4
Nmup16 up_ob vss up_on_n vdd pmos_lvt l=20n nfin=4
Nmup17 up_off_n up_s2 vdd vdd pmos_lvt l=20n nfin=4 ; nand of the two copies
Nmup18 up_off_n up_s4 vdd vdd pmos_lvt l=20n nfin=4
Nmup19 up_off_n up_s2 up_off_s vss nmos_lvt l=20n nfin=8
Nmup20 up_off_s up_s4 vss vss nmos_lvt l=20n nfin=8
Nmup21 up_db up_off_n vdd vdd pmos_lvt l=20n nfin=8
Nmup22 up_db up_off_n vss vss nmos_lvt l=20n nfin=8
Nmup23 up_dt vdd up_off_n vss nmos_lvt l=20n nfin=4
Nmup24 up_dt vss up_off_n vdd pmos_lvt l=20n nfin=4
Nmdn1 dn_s1 dn vdd vdd pmos_lvt l=20n nfin=4
Nmdn2 dn_s1 dn vss vss nmos_lvt l=20n nfin=4
Nmdn3 dn_s2 dn_s1 vdd vdd pmos_lvt l=20n nfin=8
Nmdn4 dn_s2 dn_s1 vss vss nmos_lvt l=20n nfin=8
Nmdn5 dn_s3 dn_s2 vdd vdd pmos_lvt l=20n nfin=2
Nmdn6 dn_s3 dn_s2 vss vss nmos_lvt l=20n nfin=2
Nmdn7 dn_s4 dn_s3 vdd vdd pmos_lvt l=20n nfin=8
Nmdn8 dn_s4 dn_s3 vss vss nmos_lvt l=20n nfin=8
Nmdn9 dn_on_n dn_s2 dn_on_s vdd pmos_lvt l=20n nfin=8 ; nor of the two copies
Nmdn10 dn_on_s dn_s4 vdd vdd pmos_lvt l=20n nfin=8
Nmdn11 dn_on_n dn_s2 vss vss nmos_lvt l=20n nfin=4
Nmdn12 dn_on_n dn_s4 vss vss nmos_lvt l=20n nfin=4
Nmdn13 dn_ot dn_on_n vdd vdd pmos_lvt l=20n nfin=8
Nmdn14 dn_ot dn_on_n vss vss nmos_lvt l=20n nfin=8
Nmdn15 dn_ob vdd dn_on_n vss nmos_lvt l=20n nfin=4
Nmdn16 dn_ob vss dn_on_n vdd pmos_lvt l=20n nfin=4
Nmdn17 dn_off_n dn_s2 vdd vdd pmos_lvt l=20n nfin=4 ; nand of the two copies
Nmdn18 dn_off_n dn_s4 vdd vdd pmos_lvt l=20n nfin=4
Nmdn19 dn_off_n dn_s2 dn_off_s vss nmos_lvt l=20n nfin=8
Nmdn20 dn_off_s dn_s4 vss vss nmos_lvt l=20n nfin=8
Nmdn21 dn_db dn_off_n vdd vdd pmos_lvt l=20n nfin=8
Nmdn22 dn_db dn_off_n vss vss nmos_lvt l=20n nfin=8
Nmdn23 dn_dt vdd dn_off_n vss nmos_lvt l=20n nfin=4
Nmdn24 dn_dt vss dn_off_n vdd pmos_lvt l=20n nfin=4

* CODE DAC, 0.5 UA PER FIN FROM PB0, CASCODED BY PB1
Nm13 gp pb1 c0 vss nmos_lvt l=20n nfin=1 ; holds every bit drain still as gp moves with the code
Nm14 c0 pb0 d0 vss nmos_lvt l=40n nfin=1 ; unit of the bias_gen reference, 0.5 uA per fin
Nm15 d0 code0 vss vss nmos_lvt l=20n nfin=1 ; source switch scaled with its bit
Nm16 gp pb1 c1 vss nmos_lvt l=20n nfin=2
Nm17 c1 pb0 d1 vss nmos_lvt l=40n nfin=2
Nm18 d1 code1 vss vss nmos_lvt l=20n nfin=2
Nm19 gp pb1 c2 vss nmos_lvt l=20n nfin=4
Nm20 c2 pb0 d2 vss nmos_lvt l=40n nfin=4
Nm21 d2 code2 vss vss nmos_lvt l=20n nfin=4
Nm22 gp pb1 c3 vss nmos_lvt l=20n nfin=8
Nm23 c3 pb0 d3 vss nmos_lvt l=40n nfin=8
Nm24 d3 code3 vss vss nmos_lvt l=20n nfin=8
Nm25 gp pb1 c4 vss nmos_lvt l=20n nfin=16
Nm26 c4 pb0 d4 vss nmos_lvt l=40n nfin=16
Nm27 d4 code4 vss vss nmos_lvt l=20n nfin=16
Nm28 gp pb1 c5 vss nmos_lvt l=20n nfin=32
Nm29 c5 pb0 d5 vss nmos_lvt l=40n nfin=32
Nm30 d5 code5 vss vss nmos_lvt l=20n nfin=32

* UP REFERENCE, TWO HALVES
* The second half drops out when x2 is high, which doubles every mirror ratio below.
Nm31 ra_s vss vdd vdd pmos_lvt l=20n nfin=32 ; dummy of the x2 switch
Nm32 ra_m gp ra_s vdd pmos_lvt l=40n nfin=32
Nm33 gp pcas ra_m vdd pmos_lvt l=40n nfin=32
Nm34 rb_s x2 vdd vdd pmos_lvt l=20n nfin=32
Nm35 rb_m gp rb_s vdd pmos_lvt l=40n nfin=32
Nm36 gp pcas rb_m vdd pmos_lvt l=40n nfin=32

* UP SOURCE, 1.5 TIMES THE DAC CURRENT
Nm37 up_s vss vdd vdd pmos_lvt l=20n nfin=96 ; dummy, same drop as the reference halves
Nm38 up_m gp up_s vdd pmos_lvt l=40n nfin=96 ; 1 uA per fin at code 63 with x2
Nm39 up_c pcas up_m vdd pmos_lvt l=40n nfin=96

* TRANSFER TO THE DN REFERENCE
Nm40 tr_s vss vdd vdd pmos_lvt l=20n nfin=32
Nm41 tr_m gp tr_s vdd pmos_lvt l=40n nfin=32
Nm42 gn pcas tr_m vdd pmos_lvt l=40n nfin=32

* DN REFERENCE
Nm43 gn ncas rn_m vss nmos_lvt l=40n nfin=32
Nm44 rn_m gn rn_s vss nmos_lvt l=40n nfin=32 ; a third of the output current
Nm45 rn_s vdd vss vss nmos_lvt l=20n nfin=32

* DN SINK
Nm46 dn_c ncas dn_m vss nmos_lvt l=40n nfin=96
Nm47 dn_m gn dn_s vss nmos_lvt l=40n nfin=96
Nm48 dn_s vdd vss vss nmos_lvt l=20n nfin=96

* CASCODE BIAS
* Each cascode gate comes from a one-fin diode at four times the cascode current density,
* so the mirror drain sits a few kT/q above its source at every code.
Nm49 ncas gp vdd vdd pmos_lvt l=40n nfin=4 ; 1/24 of the output current
Nm50 ncas ncas vss vss nmos_lvt l=40n nfin=1
Nm51 pcas gn vss vss nmos_lvt l=40n nfin=4
Nm52 pcas pcas vdd vdd pmos_lvt l=40n nfin=1

* STEERING SWITCHES
* Both sources run all the time. Each cascode drain goes to out during its pulse and to dump
* otherwise, and dump follows out, so the drain never moves and holds no charge to share.
Nm53 up_c up_ot out vss nmos_lvt l=20n nfin=24
Nm54 up_c up_ob out vdd pmos_lvt l=20n nfin=96 ; about 0.2 kohm at 0.65 VDD, ss_hot
Nm55 up_c up_dt dump vss nmos_lvt l=20n nfin=24
Nm56 up_c up_db dump vdd pmos_lvt l=20n nfin=96
Nm57 dn_c dn_ot out vss nmos_lvt l=20n nfin=48 ; about 0.25 kohm at 0.35 VDD, ss_hot
Nm58 dn_c dn_ob out vdd pmos_lvt l=20n nfin=24
Nm59 dn_c dn_dt dump vss nmos_lvt l=20n nfin=48
Nm60 dn_c dn_db dump vdd pmos_lvt l=20n nfin=24

* DUMP BUFFER
* Two-stage follower of out. The second stage runs at the density of the first-stage load, so
* the first-stage drains sit at the same voltage and the systematic offset stays well under
* a millivolt. The slvt pair keeps the tail above ground at 0.35 VDD, and the tail and the
* second-stage load are resistors, so that the buffer always has current.
Nm61 bx dump btail vss nmos_slvt l=40n nfin=8
Nm62 by out btail vss nmos_slvt l=40n nfin=8
Nm63 bx bx vdd vdd pmos_lvt l=40n nfin=4
Nm64 by bx vdd vdd pmos_lvt l=40n nfin=4
Rb btail vss {12k*res_scale}
Nm65 dump by vdd vdd pmos_lvt l=40n nfin=8
Rl dump vss {24k*res_scale}
Rz by bz {5k*res_scale}
Cc bz dump {0.5p*cap_scale}
Cd dump vss {200f*cap_scale}

* WIRE LOAD
Cw7 gp vss {wire_cap}
Cw8 gn vss {wire_cap}
Cw9 pcas vss {wire_cap}
Cw10 ncas vss {wire_cap}
Cw11 d0 vss {wire_cap}
Cw12 d1 vss {wire_cap}
Cw13 d2 vss {wire_cap}
Cw14 d3 vss {wire_cap}
Cw15 d4 vss {wire_cap}
Cw16 d5 vss {wire_cap}
Cw17 c0 vss {wire_cap}
Cw18 c1 vss {wire_cap}
Cw19 c2 vss {wire_cap}
Cw20 c3 vss {wire_cap}
Cw21 c4 vss {wire_cap}
Cw22 c5 vss {wire_cap}
Cw23 ra_s vss {wire_cap}
Cw24 ra_m vss {wire_cap}
Cw25 rb_s vss {wire_cap}
Cw26 rb_m vss {wire_cap}
Cw27 up_s vss {wire_cap}
Cw28 up_m vss {wire_cap}
Cw29 up_c vss {wire_cap}
Cw30 tr_s vss {wire_cap}
Cw31 tr_m vss {wire_cap}
Cw32 rn_m vss {wire_cap}
Cw33 rn_s vss {wire_cap}
Cw34 dn_m vss {wire_cap}
Cw35 dn_s vss {wire_cap}
Cw36 dn_c vss {wire_cap}
Cw37 dump vss {wire_cap}
Cw38 bx vss {wire_cap}
Cw39 btail vss {wire_cap}
Cw40 by vss {wire_cap}
Cw41 bz vss {wire_cap}
Cw_up_s1 up_s1 vss {wire_cap}
Cw_up_s2 up_s2 vss {wire_cap}
Cw_up_s3 up_s3 vss {wire_cap}
Cw_up_s4 up_s4 vss {wire_cap}
Cw_up_on_n up_on_n vss {wire_cap}
Cw_up_on_s up_on_s vss {wire_cap}
Cw_up_ot up_ot vss {wire_cap}
Cw_up_ob up_ob vss {wire_cap}
Cw_up_off_n up_off_n vss {wire_cap}
Cw_up_off_s up_off_s vss {wire_cap}
Cw_up_db up_db vss {wire_cap}
Cw_up_dt up_dt vss {wire_cap}
Cw_dn_s1 dn_s1 vss {wire_cap}
Cw_dn_s2 dn_s2 vss {wire_cap}
Cw_dn_s3 dn_s3 vss {wire_cap}
Cw_dn_s4 dn_s4 vss {wire_cap}
Cw_dn_on_n dn_on_n vss {wire_cap}
Cw_dn_on_s dn_on_s vss {wire_cap}
Cw_dn_ot dn_ot vss {wire_cap}
Cw_dn_ob dn_ob vss {wire_cap}
Cw_dn_off_n dn_off_n vss {wire_cap}
Cw_dn_off_s dn_off_s vss {wire_cap}
Cw_dn_db dn_db vss {wire_cap}
Cw_dn_dt dn_dt vss {wire_cap}
.ends charge_pump
