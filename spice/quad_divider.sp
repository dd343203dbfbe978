.subckt quad_divider clk clkb rst q0 q90 q180 q270 vdd vss

* LATCH A, TRANSPARENT ON CLK
Nma1 q180 q270 ta vss nmos_lvt l=20n nfin=6   ; with the tail, about 2:1 over the 2-fin keeper pmos
Nma2 q0 q90 ta vss nmos_lvt l=20n nfin=6      ; as Nma1
Nma3 ta clk vss vss nmos_lvt l=20n nfin=8     ; shared tail, 0.46 fF on clk
Nma4 q0 q180 vdd vdd pmos_lvt l=20n nfin=2    ; keeper, rising edge of about 7 ps into 2 fF
Nma5 q0 q180 vss vss nmos_lvt l=20n nfin=2    ; holds the low side against pfd kickback
Nma6 q180 q0 vdd vdd pmos_lvt l=20n nfin=2    ; as Nma4
Nma7 q180 q0 vss vss nmos_lvt l=20n nfin=2    ; as Nma5

* LATCH B, TRANSPARENT ON CLKB
Nmb1 q270 q0 tb vss nmos_lvt l=20n nfin=6     ; as Nma1
Nmb2 q90 q180 tb vss nmos_lvt l=20n nfin=6    ; as Nma1
Nmb3 tb clkb vss vss nmos_lvt l=20n nfin=8    ; as Nma3, so clk and clkb see equal loads
Nmb4 q90 q270 vdd vdd pmos_lvt l=20n nfin=2   ; as Nma4
Nmb5 q90 q270 vss vss nmos_lvt l=20n nfin=2   ; as Nma5
Nmb6 q270 q90 vdd vdd pmos_lvt l=20n nfin=2   ; as Nma4
Nmb7 q270 q90 vss vss nmos_lvt l=20n nfin=2   ; as Nma5

* RESET TO (Q0,Q90) = (0,0)
* Clean only while clk is low (latch A opaque). The feedback divider holds fb
* low for as long as qrst is high.
Nmr1 q0 rst vss vss nmos_lvt l=20n nfin=2     ; equal to the keeper it overrides
Nmr2 q90 rst vss vss nmos_lvt l=20n nfin=2    ; as Nmr1

Cw1 ta vss {wire_cap}
Cw2 tb vss {wire_cap}
.ends quad_divider
