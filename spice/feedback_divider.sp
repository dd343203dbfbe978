.subckt feedback_divider ck n_sel0 n_sel1 fb_reset r0 fb fbb qrst vdd vss

* RELEASE RETIMED ON R0
* Static master-slave flop. A release near the R0 edge leaves the master
* latch near its trip point, and its cross-coupled pair resolves it within
* tens of ps, so qrst never waits out the R0 high phase.
* fb_reset high sets both latches at once, so the flop comes up in reset
* even when R0 is already high at power-up. With fb_reset low both latches
* come up released, because each forward inverter outruns its stacked keeper.
Nmr1 r0b r0 vdd vdd pmos_lvt l=20n nfin=2          ; 2 + 2 fins, the load r0 always had on the reference q0
Nmr2 r0b r0 vss vss nmos_lvt l=20n nfin=2          ; as Nmr1
Nmr3 r0i r0b vdd vdd pmos_lvt l=20n nfin=1         ; 4 gate fins at 200 MHz
Nmr4 r0i r0b vss vss nmos_lvt l=20n nfin=1         ; as Nmr3
Nmr27 fbn fb_reset vdd vdd pmos_lvt l=20n nfin=1   ; minimum, fb_reset sees the two 1-fin gates it always had
Nmr28 fbn fb_reset vss vss nmos_lvt l=20n nfin=1   ; as Nmr27

* MASTER, OPEN WHILE R0 IS LOW
Nmr5 s1 fbn vdd vdd pmos_lvt l=20n nfin=1          ; minimum
Nmr6 m r0i s1 vdd pmos_lvt l=20n nfin=1            ; clock devices next to m
Nmr7 m r0b s2 vss nmos_lvt l=20n nfin=1            ; as Nmr6
Nmr8 s2 fbn vss vss nmos_lvt l=20n nfin=1          ; as Nmr5
Nmr9 mq m vdd vdd pmos_lvt l=20n nfin=2            ; regenerating pair, 2 fins against the 0.15 fF wires
Nmr10 mq m vss vss nmos_lvt l=20n nfin=2           ; as Nmr9
Nmr11 s3 mq vdd vdd pmos_lvt l=20n nfin=2          ; feedback, closed while R0 is high
Nmr12 m r0b s3 vdd pmos_lvt l=20n nfin=2           ; as Nmr11
Nmr13 m r0i s4 vss nmos_lvt l=20n nfin=2           ; as Nmr11
Nmr14 s4 mq s9 vss nmos_lvt l=20n nfin=2           ; as Nmr11
Nmr29 s9 fbn vss vss nmos_lvt l=20n nfin=2         ; as Nmr11, off while fb_reset sets m
Nmr30 m fbn vdd vdd pmos_lvt l=20n nfin=1          ; sets m while fb_reset is high, no fight

* SLAVE, OPEN WHILE R0 IS HIGH
Nmr15 s5 mq vdd vdd pmos_lvt l=20n nfin=1          ; minimum
Nmr16 s r0b s5 vdd pmos_lvt l=20n nfin=1           ; as Nmr15
Nmr17 s r0i s6 vss nmos_lvt l=20n nfin=1           ; as Nmr15
Nmr18 s6 mq vss vss nmos_lvt l=20n nfin=1          ; as Nmr15
Nmr19 sq s vdd vdd pmos_lvt l=20n nfin=2           ; drives the qrst inverter and the keeper
Nmr20 sq s vss vss nmos_lvt l=20n nfin=2           ; as Nmr19
Nmr21 s7 sq vdd vdd pmos_lvt l=20n nfin=1          ; minimum keeper, closed while R0 is low
Nmr22 s r0i s7 vdd pmos_lvt l=20n nfin=1           ; as Nmr21
Nmr23 s r0b s8 vss nmos_lvt l=20n nfin=1           ; as Nmr21
Nmr24 s8 sq s10 vss nmos_lvt l=20n nfin=1          ; as Nmr21
Nmr31 s10 fbn vss vss nmos_lvt l=20n nfin=1        ; as Nmr21, off while fb_reset sets s
Nmr32 s fbn vdd vdd pmos_lvt l=20n nfin=1          ; sets s while fb_reset is high
Nmr25 qrst sq vdd vdd pmos_lvt l=20n nfin=2        ; drives qrst, the divider resets and the quad_divider reset
Nmr26 qrst sq vss vss nmos_lvt l=20n nfin=2        ; as Nmr25

* MODE DECODE
Nm12 sel1b n_sel1 vdd vdd pmos_lvt l=20n nfin=1   ; static select, minimum
Nm13 sel1b n_sel1 vss vss nmos_lvt l=20n nfin=1   ; as Nm12

* FLOP A, NEXT A = NOR(BB.(SEL1B + AB), C.(SEL0 + SEL1))
* The ab term removes the 2-cycle that a plain three-flop Johnson counter can
* wake up in at N = 12. The ck device sits next to xa, so that the stack's
* inner nodes cannot share charge onto xa while ck is high.
Nm14 p1 bb vdd vdd pmos_lvt l=20n nfin=2          ; 3 pmos in series, 2 fins each to settle xa in half of an 11 GHz cycle
Nm15 p4 sel1b vdd vdd pmos_lvt l=20n nfin=2       ; as Nm14
Nm16 p1 ab p4 vdd pmos_lvt l=20n nfin=2           ; as Nm14
Nm17 p2 c p1 vdd pmos_lvt l=20n nfin=2            ; as Nm14
Nm18 p3 n_sel0 p1 vdd pmos_lvt l=20n nfin=2       ; as Nm14
Nm19 p2 n_sel1 p3 vdd pmos_lvt l=20n nfin=2       ; as Nm14
Nm77 xa ck p2 vdd pmos_lvt l=20n nfin=2           ; as Nm14
Nm20 xa bb n1 vss nmos_lvt l=20n nfin=2           ; 2 in series, as strong as one fin
Nm21 n1 sel1b vss vss nmos_lvt l=20n nfin=2       ; as Nm20
Nm78 n1 ab vss vss nmos_lvt l=20n nfin=2          ; as Nm20
Nm22 xa c n2 vss nmos_lvt l=20n nfin=2            ; as Nm20
Nm23 n2 n_sel0 vss vss nmos_lvt l=20n nfin=2      ; as Nm20
Nm24 n2 n_sel1 vss vss nmos_lvt l=20n nfin=2      ; as Nm20
* Held low against the pmos stack, which is on only while ck is low.
Nm25 xa qrst vss vss nmos_lvt l=20n nfin=3        ; 3 fins against 2-fin pmos in series, so a stays low in reset
Nm26 ya ck vdd vdd pmos_lvt l=20n nfin=1          ; precharge, a whole half cycle to do it
Nm27 ya xa n3 vss nmos_lvt l=20n nfin=3     ; fast fall of ya keeps the glitch on a small
Nm28 n3 ck vss vss nmos_lvt l=20n nfin=3          ; as Nm27
Nm29 a ya vdd vdd pmos_lvt l=20n nfin=2           ; drives flop B, bb logic and the toggle tail
Nm30 a ck n4 vss nmos_lvt l=20n nfin=1            ; weak pull-down limits the glitch on a when it stays high
Nm31 n4 ya vss vss nmos_lvt l=20n nfin=1          ; as Nm30

* FLOP B, NEXT B = NOT A
Nm32 p5 a vdd vdd pmos_lvt l=20n nfin=2           ; 2 in series to rise inside half a cycle
Nm33 xb ck p5 vdd pmos_lvt l=20n nfin=2           ; as Nm32
Nm34 xb a vss vss nmos_lvt l=20n nfin=1           ; minimum
Nm35 yb ck vdd vdd pmos_lvt l=20n nfin=1          ; as Nm26
Nm36 yb xb n5 vss nmos_lvt l=20n nfin=2           ; fast evaluate
Nm37 n5 ck vss vss nmos_lvt l=20n nfin=2          ; as Nm36
Nm38 b yb vdd vdd pmos_lvt l=20n nfin=1           ; one flop and one inverter of load
Nm39 b ck n6 vss nmos_lvt l=20n nfin=1            ; as Nm30
Nm40 n6 yb vss vss nmos_lvt l=20n nfin=1          ; as Nm30
Nm41 bb b vdd vdd pmos_lvt l=20n nfin=1           ; minimum
Nm42 bb b vss vss nmos_lvt l=20n nfin=1           ; minimum

* FLOP C, NEXT C = NOT B
Nm43 p6 b vdd vdd pmos_lvt l=20n nfin=2           ; as Nm32
Nm44 xc ck p6 vdd pmos_lvt l=20n nfin=2           ; as Nm32
Nm45 xc b vss vss nmos_lvt l=20n nfin=1           ; as Nm34
Nm46 yc ck vdd vdd pmos_lvt l=20n nfin=1          ; as Nm26
Nm47 yc xc n7 vss nmos_lvt l=20n nfin=2           ; as Nm36
Nm48 n7 ck vss vss nmos_lvt l=20n nfin=2          ; as Nm36
Nm49 c yc vdd vdd pmos_lvt l=20n nfin=1           ; as Nm38
Nm50 c ck n8 vss nmos_lvt l=20n nfin=1            ; as Nm30
Nm51 n8 yc vss vss nmos_lvt l=20n nfin=1          ; as Nm30

* TOGGLE ON A RISING
Nm52 ab a vdd vdd pmos_lvt l=20n nfin=2           ; drives the second toggle tail and flop A
Nm53 ab a vss vss nmos_lvt l=20n nfin=2           ; as Nm52
Nm54 tb ub ta vss nmos_lvt l=20n nfin=4           ; with the tail, about 2:1 over the 2-fin keeper
Nm55 t u ta vss nmos_lvt l=20n nfin=4             ; as Nm54
Nm56 ta a vss vss nmos_lvt l=20n nfin=6           ; shared tail on a
Nm57 t tb vdd vdd pmos_lvt l=20n nfin=2           ; keeper, sets the late edge the output pair averages
Nm58 t tb vss vss nmos_lvt l=20n nfin=2           ; as Nm57
Nm59 tb t vdd vdd pmos_lvt l=20n nfin=2           ; as Nm57
Nm60 tb t vss vss nmos_lvt l=20n nfin=2           ; as Nm57
Nm61 ub t tu vss nmos_lvt l=20n nfin=4            ; as Nm54
Nm62 u tb tu vss nmos_lvt l=20n nfin=4            ; as Nm54
Nm63 tu ab vss vss nmos_lvt l=20n nfin=6          ; as Nm56, on ab
Nm64 u ub vdd vdd pmos_lvt l=20n nfin=2           ; as Nm57
Nm65 u ub vss vss nmos_lvt l=20n nfin=2           ; as Nm57
Nm66 ub u vdd vdd pmos_lvt l=20n nfin=2           ; as Nm57
Nm67 ub u vss vss nmos_lvt l=20n nfin=2           ; as Nm57
Nm68 t qrst vss vss nmos_lvt l=20n nfin=2         ; no fight, latch 1 is opaque while a is held low

* OUTPUT PAIR
* The latch falls fast and rises late on either side; the cross-coupled pair
* averages the two, which centres fb against fbb.
Nm69 fb tb vdd vdd pmos_lvt l=20n nfin=6          ; quad_divider tail and 1 fF of clk_fb at about 1 ps of skew
Nm70 fb tb vss vss nmos_lvt l=20n nfin=6          ; as Nm69
Nm71 fbb t vdd vdd pmos_lvt l=20n nfin=6          ; as Nm69
Nm72 fbb t vss vss nmos_lvt l=20n nfin=6          ; as Nm69
Nm73 fb fbb vdd vdd pmos_lvt l=20n nfin=6         ; equal to the drivers, for duty and skew under 1 ps
Nm74 fb fbb vss vss nmos_lvt l=20n nfin=6         ; as Nm73
Nm75 fbb fb vdd vdd pmos_lvt l=20n nfin=6         ; as Nm73
Nm76 fbb fb vss vss nmos_lvt l=20n nfin=6         ; as Nm73

Cw1 s1 vss {wire_cap}
Cw2 m vss {wire_cap}
Cw3 mq vss {wire_cap}
Cw4 s2 vss {wire_cap}
Cw5 s3 vss {wire_cap}
Cw6 s vss {wire_cap}
Cw7 sel1b vss {wire_cap}
Cw8 p1 vss {wire_cap}
Cw9 p2 vss {wire_cap}
Cw10 p3 vss {wire_cap}
Cw11 xa vss {wire_cap}
Cw12 n1 vss {wire_cap}
Cw13 n2 vss {wire_cap}
Cw14 ya vss {wire_cap}
Cw15 n3 vss {wire_cap}
Cw16 a vss {wire_cap}
Cw17 n4 vss {wire_cap}
Cw18 p4 vss {wire_cap}
Cw19 xb vss {wire_cap}
Cw20 yb vss {wire_cap}
Cw21 n5 vss {wire_cap}
Cw22 b vss {wire_cap}
Cw23 n6 vss {wire_cap}
Cw24 bb vss {wire_cap}
Cw25 p6 vss {wire_cap}
Cw38 p5 vss {wire_cap}
Cw26 xc vss {wire_cap}
Cw27 yc vss {wire_cap}
Cw28 n7 vss {wire_cap}
Cw29 c vss {wire_cap}
Cw30 n8 vss {wire_cap}
Cw31 ab vss {wire_cap}
Cw32 t vss {wire_cap}
Cw33 tb vss {wire_cap}
Cw34 ta vss {wire_cap}
Cw35 u vss {wire_cap}
Cw36 ub vss {wire_cap}
Cw37 tu vss {wire_cap}
Cw39 r0b vss {wire_cap}
Cw40 r0i vss {wire_cap}
Cw41 s4 vss {wire_cap}
Cw42 s5 vss {wire_cap}
Cw43 s6 vss {wire_cap}
Cw44 s7 vss {wire_cap}
Cw45 s8 vss {wire_cap}
Cw46 sq vss {wire_cap}
Cw47 fbn vss {wire_cap}
Cw48 s9 vss {wire_cap}
Cw49 s10 vss {wire_cap}
.ends feedback_divider
