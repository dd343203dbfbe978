.subckt charge_pump up dn x2 code0 code1 code2 code3 code4 code5 pb0 pb1 pb2 pb3 out vdd vss

* STEERING DRIVE
* The output gate of each side opens on up or its copy two stages later, and the dump gate
* closes only on both, so that each edge connects the new path before it breaks the old one.
* Each complement goes through an always-on pass gate in place of an inverter, so that the
* two halves of every transmission gate switch together.
Nm1 up_s1 up vdd vdd pmos_lvt l=20n nfin=4
Nm2 up_s1 up vss vss nmos_lvt l=20n nfin=4
Nm3 up_s2 up_s1 vdd vdd pmos_lvt l=20n nfin=8
Nm4 up_s2 up_s1 vss vss nmos_lvt l=20n nfin=8
Nm5 up_s3 up_s2 vdd vdd pmos_lvt l=20n nfin=2
Nm6 up_s3 up_s2 vss vss nmos_lvt l=20n nfin=2
Nm7 up_s4 up_s3 vdd vdd pmos_lvt l=20n nfin=8
Nm8 up_s4 up_s3 vss vss nmos_lvt l=20n nfin=8
Nm9 up_on_n up_s2 up_on_s vdd pmos_lvt l=20n nfin=8 ; nor of the two copies
Nm10 up_on_s up_s4 vdd vdd pmos_lvt l=20n nfin=8
Nm11 up_on_n up_s2 vss vss nmos_lvt l=20n nfin=4
Nm12 up_on_n up_s4 vss vss nmos_lvt l=20n nfin=4
Nm13 up_ot up_on_n vdd vdd pmos_lvt l=20n nfin=8
Nm14 up_ot up_on_n vss vss nmos_lvt l=20n nfin=8
Nm15 up_ob vdd up_on_n vss nmos_lvt l=20n nfin=4
Nm16 up_ob vss up_on_n vdd pmos_lvt l=20n nfin=4
Nm17 up_off_n up_s2 vdd vdd pmos_lvt l=20n nfin=4 ; nand of the two copies
Nm18 up_off_n up_s4 vdd vdd pmos_lvt l=20n nfin=4
Nm19 up_off_n up_s2 up_off_s vss nmos_lvt l=20n nfin=8
Nm20 up_off_s up_s4 vss vss nmos_lvt l=20n nfin=8
Nm21 up_db up_off_n vdd vdd pmos_lvt l=20n nfin=8
Nm22 up_db up_off_n vss vss nmos_lvt l=20n nfin=8
Nm23 up_dt vdd up_off_n vss nmos_lvt l=20n nfin=4
Nm24 up_dt vss up_off_n vdd pmos_lvt l=20n nfin=4
Nm25 dn_s1 dn vdd vdd pmos_lvt l=20n nfin=4
Nm26 dn_s1 dn vss vss nmos_lvt l=20n nfin=4
Nm27 dn_s2 dn_s1 vdd vdd pmos_lvt l=20n nfin=8
Nm28 dn_s2 dn_s1 vss vss nmos_lvt l=20n nfin=8
Nm29 dn_s3 dn_s2 vdd vdd pmos_lvt l=20n nfin=2
Nm30 dn_s3 dn_s2 vss vss nmos_lvt l=20n nfin=2
Nm31 dn_s4 dn_s3 vdd vdd pmos_lvt l=20n nfin=8
Nm32 dn_s4 dn_s3 vss vss nmos_lvt l=20n nfin=8
Nm33 dn_on_n dn_s2 dn_on_s vdd pmos_lvt l=20n nfin=8 ; nor of the two copies
Nm34 dn_on_s dn_s4 vdd vdd pmos_lvt l=20n nfin=8
Nm35 dn_on_n dn_s2 vss vss nmos_lvt l=20n nfin=4
Nm36 dn_on_n dn_s4 vss vss nmos_lvt l=20n nfin=4
Nm37 dn_ot dn_on_n vdd vdd pmos_lvt l=20n nfin=8
Nm38 dn_ot dn_on_n vss vss nmos_lvt l=20n nfin=8
Nm39 dn_ob vdd dn_on_n vss nmos_lvt l=20n nfin=4
Nm40 dn_ob vss dn_on_n vdd pmos_lvt l=20n nfin=4
Nm41 dn_off_n dn_s2 vdd vdd pmos_lvt l=20n nfin=4 ; nand of the two copies
Nm42 dn_off_n dn_s4 vdd vdd pmos_lvt l=20n nfin=4
Nm43 dn_off_n dn_s2 dn_off_s vss nmos_lvt l=20n nfin=8
Nm44 dn_off_s dn_s4 vss vss nmos_lvt l=20n nfin=8
Nm45 dn_db dn_off_n vdd vdd pmos_lvt l=20n nfin=8
Nm46 dn_db dn_off_n vss vss nmos_lvt l=20n nfin=8
Nm47 dn_dt vdd dn_off_n vss nmos_lvt l=20n nfin=4
Nm48 dn_dt vss dn_off_n vdd pmos_lvt l=20n nfin=4

* CODE DAC, 0.5 UA PER FIN FROM PB0, CASCODED BY PB1
Nm49 rd_up pb1 c0 vss nmos_lvt l=20n nfin=1
Nm50 c0 pb0 d0 vss nmos_lvt l=40n nfin=1 ; unit of the bias_gen reference, 0.5 uA per fin
Nm51 d0 code0 s0 vss nmos_lvt l=20n nfin=1 ; switch pair, whose stack cuts the off-bit leakage at 125 C
Nm52 s0 code0 vss vss nmos_lvt l=20n nfin=1
Nm53 rd_up pb1 c1 vss nmos_lvt l=20n nfin=2
Nm54 c1 pb0 d1 vss nmos_lvt l=40n nfin=2
Nm55 d1 code1 s1 vss nmos_lvt l=20n nfin=2
Nm56 s1 code1 vss vss nmos_lvt l=20n nfin=2
Nm57 rd_up pb1 c2 vss nmos_lvt l=20n nfin=4
Nm58 c2 pb0 d2 vss nmos_lvt l=40n nfin=4
Nm59 d2 code2 s2 vss nmos_lvt l=20n nfin=4
Nm60 s2 code2 vss vss nmos_lvt l=20n nfin=4
Nm61 rd_up pb1 c3 vss nmos_lvt l=20n nfin=8
Nm62 c3 pb0 d3 vss nmos_lvt l=40n nfin=8
Nm63 d3 code3 s3 vss nmos_lvt l=20n nfin=8
Nm64 s3 code3 vss vss nmos_lvt l=20n nfin=8
Nm65 rd_up pb1 c4 vss nmos_lvt l=20n nfin=16
Nm66 c4 pb0 d4 vss nmos_lvt l=40n nfin=16
Nm67 d4 code4 s4 vss nmos_lvt l=20n nfin=16
Nm68 s4 code4 vss vss nmos_lvt l=20n nfin=16
Nm69 rd_up pb1 c5 vss nmos_lvt l=20n nfin=32
Nm70 c5 pb0 d5 vss nmos_lvt l=40n nfin=32
Nm71 d5 code5 s5 vss nmos_lvt l=20n nfin=32
Nm72 s5 code5 vss vss nmos_lvt l=20n nfin=32

* UP REFERENCE, TWO HALVES
* The second half drops out when x2 is high, which doubles every mirror ratio below.
Nm73 ra_s vss vdd vdd pmos_lvt l=20n nfin=32 ; dummy of the x2 switch
Nm74 ra_m gp ra_s vdd pmos_lvt l=40n nfin=32
Nm75 rd_up pcas ra_m vdd pmos_lvt l=40n nfin=32
Nm76 rb_s x2 vdd vdd pmos_lvt l=20n nfin=32
Nm77 rb_m gp rb_s vdd pmos_lvt l=40n nfin=32
Nm78 rd_up pcas rb_m vdd pmos_lvt l=40n nfin=32

* UP SOURCE, 1.5 TIMES THE DAC CURRENT
Nm79 up_s vss vdd vdd pmos_lvt l=20n nfin=96 ; dummy, same drop as the reference halves
Nm80 up_m gp up_s vdd pmos_lvt l=40n nfin=96 ; 1 uA per fin at code 63 with x2
Nm81 up_c pcas up_m vdd pmos_lvt l=40n nfin=96

* TRANSFER TO THE DN REFERENCE
Nm82 tr_s vss vdd vdd pmos_lvt l=20n nfin=32
Nm83 tr_m gp tr_s vdd pmos_lvt l=40n nfin=32
Nm84 rd_dn pcas tr_m vdd pmos_lvt l=40n nfin=32

* DN REFERENCE
Nm85 rd_dn ncas rn_m vss nmos_lvt l=40n nfin=32
Nm86 rn_m gn rn_s vss nmos_lvt l=40n nfin=32 ; a third of the output current
Nm87 rn_s vdd vss vss nmos_lvt l=20n nfin=32

* DN SINK
Nm88 dn_c ncas dn_m vss nmos_lvt l=40n nfin=96
Nm89 dn_m gn dn_s vss nmos_lvt l=40n nfin=96
Nm90 dn_s vdd vss vss nmos_lvt l=20n nfin=96

* CASCODE BIAS
* Each cascode gate comes from a diode at four times the cascode current density, so the
* mirror drain sits a few kT/q above its source at every code. Both diodes take their current
* from gp. With pcas fed from gn, the holds could start with gn low, which turned off the
* transfer cascode and kept gn low, a second stable state. The diodes carry 1/6 of the output
* current so that the cascode gates settle before the pumps are first used.
Nm91 ncas gp vdd vdd pmos_lvt l=40n nfin=16 ; 1/6 of the output current
Nm92 ncas ncas vss vss nmos_lvt l=40n nfin=4
Nm93 pcas ncas vss vss nmos_lvt l=40n nfin=4 ; mirrors the ncas diode, so pcas comes from gp alone
Nm94 pcas pcas vdd vdd pmos_lvt l=40n nfin=4

* STEERING SWITCHES
* Both sources run all the time. Each cascode drain goes to out during its pulse and to dump
* otherwise, and dump follows out, so the drain never moves and holds no charge to share.
Nm95 up_c up_ot out vss nmos_lvt l=20n nfin=24
Nm96 up_c up_ob out vdd pmos_lvt l=20n nfin=96 ; about 0.2 kohm at 0.65 VDD, ss_hot
Nm97 up_c up_dt dump vss nmos_lvt l=20n nfin=24
Nm98 up_c up_db dump vdd pmos_lvt l=20n nfin=96
Nm99 dn_c dn_ot out vss nmos_lvt l=20n nfin=48 ; about 0.25 kohm at 0.35 VDD, ss_hot
Nm100 dn_c dn_ob out vdd pmos_lvt l=20n nfin=24
Nm101 dn_c dn_dt dump vss nmos_lvt l=20n nfin=48
Nm102 dn_c dn_db dump vdd pmos_lvt l=20n nfin=24

* DUMP BUFFER
* Two-stage follower of out. The second stage runs at the density of the first-stage load, so
* the first-stage drains sit at the same voltage and the systematic offset stays well under
* a millivolt. The slvt pair keeps the tail above ground at 0.35 VDD, and the tail and the
* second-stage load are resistors, so that the buffer always has current. The pmos run at a low
* density, so that the pair keeps its drain voltage at 0.65 VDD, where the tail sits highest.
Nm103 bx dump btail vss nmos_slvt l=40n nfin=8
Nm104 by out btail vss nmos_slvt l=40n nfin=8
Nm105 bx bx vdd vdd pmos_lvt l=40n nfin=12 ; 4 fins left the pair 0.12 V at 0.65 VDD
Nm106 by bx vdd vdd pmos_lvt l=40n nfin=12
Rb btail vss {12k*res_scale}
Nm107 dump by vdd vdd pmos_lvt l=40n nfin=24 ; density of Nm105
Rl dump vss {24k*res_scale}
Rz by bz {5k*res_scale}
Cc bz dump {0.5p*cap_scale}
Cd dump vss {200f*cap_scale}

* REFERENCE DRAIN HOLD
* The UP and DN references are not diodes. An amplifier on each sets the mirror gate so that
* the reference cascode drain sits at out, where the output cascodes sit during their pulses.
* Each mirror then copies its reference at the same terminal voltages at every code, which the
* diode at gp and gn did not give in weak inversion at code 8. The hold reads out and not dump,
* because dump carries the idle side's whole current in a static test and leaves out there.
* gp sits high, so its amplifier has an nmos pair, and gn low, so its amplifier a pmos pair.
* Each hold is compensated by a series RC from its mirror gate to the reference drain. The
* resistor must stay small, because with the capacitor shorted it closes a fast loop of its
* own through the mirror and its cascode, which rang at 4 to 6 GHz with 20 kohm at codes 33
* and 63. The pairs are degenerated to keep the crossover near 15 to 60 MHz at every corner,
* under the zero of the weak mirror at code 8. At code 0 gp sits at VDD and gn at ground, and on
* the restart rd_up and rd_dn kick both gates through the RC. Without the capacitors at gp and
* gn that kick stalled the time step of the pump fit at ff_cold. Twice the tail current would
* recover faster, but it halves the gain of the degenerated pairs and doubled the hold offset
* at code 8 at ss_hot (31 mV), so the tails are as before.
Nm108 ua_x rd_up ua_p vss nmos_slvt l=40n nfin=4
Nm109 gp out ua_n vss nmos_slvt l=40n nfin=4
Rup ua_p ua_t {20k*res_scale} ; gm of the pair cut by about 2.5 at ff_cold
Run ua_n ua_t {20k*res_scale}
Nm110 ua_x ua_x vdd vdd pmos_lvt l=40n nfin=2
Nm111 gp ua_x vdd vdd pmos_lvt l=40n nfin=2
Rua ua_t vss {60k*res_scale} ; 2 to 5 uA over the control range
Rzu gp zu {6k*res_scale} ; that loop stays 8 dB under unity at code 63, ff_cold
Ccu zu rd_up {120f*cap_scale} ; Miller across the UP mirror
Cgp gp vdd {50f*cap_scale} ; slows the kick from rd_up on a restart from code 0
Nm112 da_x rd_dn da_p vdd pmos_slvt l=40n nfin=4
Nm113 gn out da_n vdd pmos_slvt l=40n nfin=4
Rdp da_t da_p {20k*res_scale}
Rdn da_t da_n {20k*res_scale}
Nm114 da_x da_x vss vss nmos_lvt l=40n nfin=2
Nm115 gn da_x vss vss nmos_lvt l=40n nfin=2
Rda vdd da_t {40k*res_scale} ; 2 to 8 uA over the control range
Rzd gn zd {8k*res_scale} ; the DN mirror carries half the current, so more is allowed
Ccd zd rd_dn {120f*cap_scale} ; Miller across the DN mirror
Cgn gn vss {50f*cap_scale}

* WIRE LOAD
Cw1 gp vss {wire_cap}
Cw2 gn vss {wire_cap}
Cw3 pcas vss {wire_cap}
Cw4 ncas vss {wire_cap}
Cw5 d0 vss {wire_cap}
Cw6 d1 vss {wire_cap}
Cw7 d2 vss {wire_cap}
Cw8 d3 vss {wire_cap}
Cw9 d4 vss {wire_cap}
Cw10 d5 vss {wire_cap}
Cw11 c0 vss {wire_cap}
Cw12 c1 vss {wire_cap}
Cw13 c2 vss {wire_cap}
Cw14 c3 vss {wire_cap}
Cw15 c4 vss {wire_cap}
Cw16 c5 vss {wire_cap}
Cw17 ra_s vss {wire_cap}
Cw18 ra_m vss {wire_cap}
Cw19 rb_s vss {wire_cap}
Cw20 rb_m vss {wire_cap}
Cw21 up_s vss {wire_cap}
Cw22 up_m vss {wire_cap}
Cw23 up_c vss {wire_cap}
Cw24 tr_s vss {wire_cap}
Cw25 tr_m vss {wire_cap}
Cw26 rn_m vss {wire_cap}
Cw27 rn_s vss {wire_cap}
Cw28 dn_m vss {wire_cap}
Cw29 dn_s vss {wire_cap}
Cw30 dn_c vss {wire_cap}
Cw31 dump vss {wire_cap}
Cw32 bx vss {wire_cap}
Cw33 btail vss {wire_cap}
Cw34 by vss {wire_cap}
Cw35 bz vss {wire_cap}
Cw36 up_s1 vss {wire_cap}
Cw37 up_s2 vss {wire_cap}
Cw38 up_s3 vss {wire_cap}
Cw39 up_s4 vss {wire_cap}
Cw40 up_on_n vss {wire_cap}
Cw41 up_on_s vss {wire_cap}
Cw42 up_ot vss {wire_cap}
Cw43 up_ob vss {wire_cap}
Cw44 up_off_n vss {wire_cap}
Cw45 up_off_s vss {wire_cap}
Cw46 up_db vss {wire_cap}
Cw47 up_dt vss {wire_cap}
Cw48 dn_s1 vss {wire_cap}
Cw49 dn_s2 vss {wire_cap}
Cw50 dn_s3 vss {wire_cap}
Cw51 dn_s4 vss {wire_cap}
Cw52 dn_on_n vss {wire_cap}
Cw53 dn_on_s vss {wire_cap}
Cw54 dn_ot vss {wire_cap}
Cw55 dn_ob vss {wire_cap}
Cw56 dn_off_n vss {wire_cap}
Cw57 dn_off_s vss {wire_cap}
Cw58 dn_db vss {wire_cap}
Cw59 dn_dt vss {wire_cap}
Cw60 rd_up vss {wire_cap}
Cw61 rd_dn vss {wire_cap}
Cw62 ua_x vss {wire_cap}
Cw63 ua_t vss {wire_cap}
Cw64 zu vss {wire_cap}
Cw65 da_x vss {wire_cap}
Cw66 da_t vss {wire_cap}
Cw67 zd vss {wire_cap}
Cw68 s0 vss {wire_cap}
Cw69 s1 vss {wire_cap}
Cw70 s2 vss {wire_cap}
Cw71 s3 vss {wire_cap}
Cw72 s4 vss {wire_cap}
Cw73 s5 vss {wire_cap}
Cw74 ua_p vss {wire_cap}
Cw75 ua_n vss {wire_cap}
Cw76 da_p vss {wire_cap}
Cw77 da_n vss {wire_cap}
.ends charge_pump
