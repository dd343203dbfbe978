.subckt charge_pump up dn x2 code0 code1 code2 code3 code4 code5 pb0 pb1 pb2 pb3 out vdd vss

* UP SWITCH DRIVE
Nm1 upb up vdd vdd pmos_lvt l=20n nfin=4 ; drives the 64-fin UP switch
Nm2 upb up vss vss nmos_lvt l=20n nfin=4

* CODE DAC, 0.5 UA PER FIN FROM PB0, CASCODED BY PB1
Nm3 gp pb1 c0 vss nmos_lvt l=20n nfin=1 ; holds every bit drain still as gp moves with the code
Nm4 c0 pb0 d0 vss nmos_lvt l=40n nfin=1 ; unit of the bias_gen reference, 0.5 uA per fin
Nm5 d0 code0 vss vss nmos_lvt l=20n nfin=1 ; source switch scaled with its bit
Nm6 gp pb1 c1 vss nmos_lvt l=20n nfin=2
Nm7 c1 pb0 d1 vss nmos_lvt l=40n nfin=2
Nm8 d1 code1 vss vss nmos_lvt l=20n nfin=2
Nm9 gp pb1 c2 vss nmos_lvt l=20n nfin=4
Nm10 c2 pb0 d2 vss nmos_lvt l=40n nfin=4
Nm11 d2 code2 vss vss nmos_lvt l=20n nfin=4
Nm12 gp pb1 c3 vss nmos_lvt l=20n nfin=8
Nm13 c3 pb0 d3 vss nmos_lvt l=40n nfin=8
Nm14 d3 code3 vss vss nmos_lvt l=20n nfin=8
Nm15 gp pb1 c4 vss nmos_lvt l=20n nfin=16
Nm16 c4 pb0 d4 vss nmos_lvt l=40n nfin=16
Nm17 d4 code4 vss vss nmos_lvt l=20n nfin=16
Nm18 gp pb1 c5 vss nmos_lvt l=20n nfin=32
Nm19 c5 pb0 d5 vss nmos_lvt l=40n nfin=32
Nm20 d5 code5 vss vss nmos_lvt l=20n nfin=32

* UP REFERENCE, TWO HALVES
* The second half drops out when x2 is high, which doubles every mirror ratio below.
Nm21 ra_s vss vdd vdd pmos_lvt l=20n nfin=32 ; dummy of the UP source switch
Nm22 ra_m gp ra_s vdd pmos_lvt l=40n nfin=32 ; 1 uA per fin at code 63 with x2, near weak inversion
Nm23 gp pcas ra_m vdd pmos_lvt l=40n nfin=32
Nm24 rb_s x2 vdd vdd pmos_lvt l=20n nfin=32
Nm25 rb_m gp rb_s vdd pmos_lvt l=40n nfin=32
Nm26 gp pcas rb_m vdd pmos_lvt l=40n nfin=32

* UP OUTPUT
Nm27 up_s upb vdd vdd pmos_lvt l=20n nfin=64
Nm28 up_m gp up_s vdd pmos_lvt l=40n nfin=64 ; twice one reference half
Nm29 out pcas up_m vdd pmos_lvt l=40n nfin=64

* TRANSFER TO THE DN REFERENCE
Nm30 tr_s vss vdd vdd pmos_lvt l=20n nfin=32
Nm31 tr_m gp tr_s vdd pmos_lvt l=40n nfin=32
Nm32 gn pcas tr_m vdd pmos_lvt l=40n nfin=32

* DN REFERENCE
Nm33 gn ncas rn_m vss nmos_lvt l=40n nfin=32
Nm34 rn_m gn rn_s vss nmos_lvt l=40n nfin=32 ; carries half the output current
Nm35 rn_s vdd vss vss nmos_lvt l=20n nfin=32 ; dummy of the DN source switch

* DN OUTPUT
Nm36 out ncas dn_m vss nmos_lvt l=40n nfin=64
Nm37 dn_m gn dn_s vss nmos_lvt l=40n nfin=64
Nm38 dn_s dn vss vss nmos_lvt l=20n nfin=64

* CASCODE BIAS
* Each cascode gate comes from a one-fin diode at four times the cascode current density,
* so the mirror drain sits a few kT/q above its source at every code.
Nm39 ncas gp vdd vdd pmos_lvt l=40n nfin=4 ; 1/16 of the output current
Nm40 ncas ncas vss vss nmos_lvt l=40n nfin=1
Nm41 pcas gn vss vss nmos_lvt l=40n nfin=4
Nm42 pcas pcas vdd vdd pmos_lvt l=40n nfin=1

* WIRE LOAD
Cw1 upb vss {wire_cap}
Cw2 gp vss {wire_cap}
Cw3 gn vss {wire_cap}
Cw4 pcas vss {wire_cap}
Cw5 ncas vss {wire_cap}
Cw6 d0 vss {wire_cap}
Cw7 d1 vss {wire_cap}
Cw8 d2 vss {wire_cap}
Cw9 d3 vss {wire_cap}
Cw10 d4 vss {wire_cap}
Cw11 d5 vss {wire_cap}
Cw12 ra_s vss {wire_cap}
Cw13 ra_m vss {wire_cap}
Cw14 rb_s vss {wire_cap}
Cw15 rb_m vss {wire_cap}
Cw16 up_s vss {wire_cap}
Cw17 up_m vss {wire_cap}
Cw18 tr_s vss {wire_cap}
Cw19 tr_m vss {wire_cap}
Cw20 rn_m vss {wire_cap}
Cw21 rn_s vss {wire_cap}
Cw22 dn_m vss {wire_cap}
Cw23 dn_s vss {wire_cap}
Cw24 c0 vss {wire_cap}
Cw25 c1 vss {wire_cap}
Cw26 c2 vss {wire_cap}
Cw27 c3 vss {wire_cap}
Cw28 c4 vss {wire_cap}
Cw29 c5 vss {wire_cap}
.ends charge_pump
