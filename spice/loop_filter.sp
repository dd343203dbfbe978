.subckt loop_filter vctrl preset_en preset_sel0 preset_sel1 vp35 vp50 vp65 vdd vss

* FILTER
R1 vctrl cz {9.3k*res_scale}
C1 cz vss {5.5p*cap_scale}
C2 vctrl vss {0.29p*cap_scale}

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
Nm13 g35 g35b vdd vdd pmos_lvt l=20n nfin=2
Nm14 g35 g35b vss vss nmos_lvt l=20n nfin=2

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
Nm27 g50 g50b vdd vdd pmos_lvt l=20n nfin=2
Nm28 g50 g50b vss vss nmos_lvt l=20n nfin=2

* LEVEL SWITCHES ONTO CZ
* 0.35 VDD passes an nmos alone and 0.65 VDD a pmos alone, each with 0.65 VDD of drive.
Nm29 cz g35 vp35 vss nmos_lvt l=20n nfin=48 ; about 250 ohm at ss_hot
Nm30 cz g65b vp65 vdd pmos_lvt l=20n nfin=48
Nm31 cz g50 vp50 vss nmos_lvt l=20n nfin=48 ; gate pair, 0.5 VDD needs both halves
Nm32 cz g50b vp50 vdd pmos_lvt l=20n nfin=48

* R BYPASS
Nm33 vctrl preset_en cz vss nmos_lvt l=20n nfin=32 ; 0.42 kohm at ss_hot
Nm34 vctrl enb cz vdd pmos_lvt l=20n nfin=32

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
.ends loop_filter
