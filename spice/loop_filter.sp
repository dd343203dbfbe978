.subckt loop_filter vctrl preset_en preset_sel0 preset_sel1 vdd vss

* FILTER
R1 vctrl cz {2.5k*res_scale} ; 14 MHz with 24.75 uA at 7.5 GHz/V
C1 cz vss {20.5p*cap_scale} ; R Cz of 51 ns
C2 vctrl vss {1.08p*cap_scale} ; pole/zero ratio of 20

* SELECT DECODE
Nm1 sel0b preset_sel0 vdd vdd pmos_lvt l=20n nfin=1
Nm2 sel0b preset_sel0 vss vss nmos_lvt l=20n nfin=1
Nm3 sel1b preset_sel1 vdd vdd pmos_lvt l=20n nfin=1
Nm4 sel1b preset_sel1 vss vss nmos_lvt l=20n nfin=1
Nm5 enb preset_en vdd vdd pmos_lvt l=20n nfin=1
Nm6 enb preset_en vss vss nmos_lvt l=20n nfin=1

* g35b = nand(en, sel0, not sel1)
Nm7 g35b preset_en vdd vdd pmos_lvt l=20n nfin=1
Nm8 g35b preset_sel0 vdd vdd pmos_lvt l=20n nfin=1
Nm9 g35b sel1b vdd vdd pmos_lvt l=20n nfin=1
Nm10 g35b preset_en n35a vss nmos_lvt l=20n nfin=2
Nm11 n35a preset_sel0 n35b vss nmos_lvt l=20n nfin=2
Nm12 n35b sel1b vss vss nmos_lvt l=20n nfin=2
Nm13 g35 g35b vdd vdd pmos_lvt l=20n nfin=8
Nm14 g35 g35b vss vss nmos_lvt l=20n nfin=8

* g65b = nand(en, sel1, not sel0)
Nm15 g65b preset_en vdd vdd pmos_lvt l=20n nfin=1
Nm16 g65b preset_sel1 vdd vdd pmos_lvt l=20n nfin=1
Nm17 g65b sel0b vdd vdd pmos_lvt l=20n nfin=1
Nm18 g65b preset_en n65a vss nmos_lvt l=20n nfin=2
Nm19 n65a preset_sel1 n65b vss nmos_lvt l=20n nfin=2
Nm20 n65b sel0b vss vss nmos_lvt l=20n nfin=2

* g50b = nand(en, g35b, g65b)
Nm21 g50b preset_en vdd vdd pmos_lvt l=20n nfin=1
Nm22 g50b g35b vdd vdd pmos_lvt l=20n nfin=1
Nm23 g50b g65b vdd vdd pmos_lvt l=20n nfin=1
Nm24 g50b preset_en n50a vss nmos_lvt l=20n nfin=2
Nm25 n50a g35b n50b vss nmos_lvt l=20n nfin=2
Nm26 n50b g65b vss vss nmos_lvt l=20n nfin=2
Nm27 g50 g50b vdd vdd pmos_lvt l=20n nfin=8
Nm28 g50 g50b vss vss nmos_lvt l=20n nfin=8

* SWITCH DRIVE
Nm29 g65 g65b vdd vdd pmos_lvt l=20n nfin=2
Nm30 g65 g65b vss vss nmos_lvt l=20n nfin=2
Nm31 sw65b g65 vdd vdd pmos_lvt l=20n nfin=8
Nm32 sw65b g65 vss vss nmos_lvt l=20n nfin=8
Nm33 sw50b g50 vdd vdd pmos_lvt l=20n nfin=8
Nm34 sw50b g50 vss vss nmos_lvt l=20n nfin=8

* LEVEL DIVIDERS
* Each switch onto Cz has its own divider, which runs only while that level is selected. An
* nmos switch's divider is gated at vss and a pmos switch's at vdd, so that an idle divider
* pulls its tap to the rail that reverse-biases the switch gate. The gated resistor is short by
* the nominal on-resistance of its gate device.
R2 vdd t35 {364*res_scale}
R3 t35 f35 {192*res_scale}
Nm35 f35 g35 vss vss nmos_lvt l=20n nfin=1280 ; about 4 ohm
Nm36 h65 sw65b vdd vdd pmos_lvt l=20n nfin=1920 ; about 4 ohm
R4 h65 t65 {192*res_scale}
R5 t65 vss {364*res_scale}
R6 vdd t50n {560*res_scale}
R7 t50n f50 {556*res_scale}
Nm37 f50 g50 vss vss nmos_lvt l=20n nfin=1280
Nm38 h50 sw50b vdd vdd pmos_lvt l=20n nfin=1920
R8 h50 t50p {556*res_scale}
R9 t50p vss {560*res_scale}

* LEVEL SWITCHES ONTO CZ
* Off, each gate is reverse-biased by at least 0.35 VDD, so Cz sees junction leakage alone.
Nm39 cz g35 t35 vss nmos_lvt l=20n nfin=96 ; about 120 ohm at ss_hot
Nm40 cz sw65b t65 vdd pmos_lvt l=20n nfin=192
Nm41 cz g50 t50n vss nmos_lvt l=20n nfin=160 ; gate pair, 0.5 VDD needs both halves
Nm42 cz sw50b t50p vdd pmos_lvt l=20n nfin=192

* R BYPASS
Nm43 vctrl preset_en cz vss nmos_lvt l=20n nfin=32 ; 0.42 kohm at ss_hot
Nm44 vctrl enb cz vdd pmos_lvt l=20n nfin=32

* WIRE LOAD
Cw1 cz vss {wire_cap}
Cw2 sel0b vss {wire_cap}
Cw3 sel1b vss {wire_cap}
Cw4 enb vss {wire_cap}
Cw5 g35b vss {wire_cap}
Cw6 g35 vss {wire_cap}
Cw7 g65b vss {wire_cap}
Cw8 g50b vss {wire_cap}
Cw9 g50 vss {wire_cap}
Cw10 n35a vss {wire_cap}
Cw11 n35b vss {wire_cap}
Cw12 n65a vss {wire_cap}
Cw13 n65b vss {wire_cap}
Cw14 n50a vss {wire_cap}
Cw15 n50b vss {wire_cap}
Cw16 g65 vss {wire_cap}
Cw17 sw65b vss {wire_cap}
Cw18 sw50b vss {wire_cap}
Cw19 t35 vss {wire_cap}
Cw20 f35 vss {wire_cap}
Cw21 h65 vss {wire_cap}
Cw22 t65 vss {wire_cap}
Cw23 t50n vss {wire_cap}
Cw24 f50 vss {wire_cap}
Cw25 h50 vss {wire_cap}
Cw26 t50p vss {wire_cap}
.ends loop_filter
