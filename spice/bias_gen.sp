.subckt bias_gen pb0 pb1 pb2 pb3 vdd vss

* REFERENCE AT 0.5 VDD
R5 vdd vref {100k*res_scale}
R6 vref vss {100k*res_scale}

* 10 UA MASTER CURRENT, 0.5 VDD ACROSS RS
Rs vs vss {35k*res_scale}
Nm1 vs pg vdd vdd pmos_lvt l=40n nfin=4 ; 2.5 uA per fin
Cc pg vdd {0.2p*cap_scale}

* ERROR AMPLIFIER
* The tail is a resistor, so the amplifier is never without current and the loop starts by itself.
* Its output sits one pmos gate below vdd, as does the load diode, which keeps the systematic offset small.
Rt tail vss {40k*res_scale}
Nm2 oa_p vs tail vss nmos_slvt l=40n nfin=2 ; slvt leaves the tail resistor 0.15 V
Nm3 pg vref tail vss nmos_slvt l=40n nfin=2
Nm4 oa_p oa_p vdd vdd pmos_lvt l=40n nfin=2
Nm5 pg oa_p vdd vdd pmos_lvt l=40n nfin=2

* DAC UNIT REFERENCE
* A copy of one DAC bit, cascode and dummy switch included, with its gate taken from the cascode drain.
Nm6 pb0 pg vdd vdd pmos_lvt l=40n nfin=4
Nm7 pb0 pb1 dac_c vss nmos_lvt l=20n nfin=20
Nm8 dac_c pb0 dac_s vss nmos_lvt l=40n nfin=20 ; 0.5 uA per fin, the DAC unit
Nm9 dac_s vdd dac_t vss nmos_lvt l=20n nfin=20 ; switch pair as in each bit
Nm10 dac_t vdd vss vss nmos_lvt l=20n nfin=20

* DAC CASCODE BIAS
Nm11 pb1 pg vdd vdd pmos_lvt l=40n nfin=1
Nm12 pb1 pb1 vss vss nmos_lvt l=20n nfin=1 ; five times the DAC density

* SPARE BIAS NETS
R7 pb2 vss {10k*res_scale}
R8 pb3 vdd {10k*res_scale}

* WIRE LOAD
Cw1 vref vss {wire_cap}
Cw2 vs vss {wire_cap}
Cw3 pg vss {wire_cap}
Cw4 tail vss {wire_cap}
Cw5 oa_p vss {wire_cap}
Cw6 dac_s vss {wire_cap}
Cw7 dac_c vss {wire_cap}
Cw8 dac_t vss {wire_cap}
.ends bias_gen
