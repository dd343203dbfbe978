.subckt loop_filter vctrl preset_en preset_sel0 preset_sel1 vdd vss
R1 vctrl cz {2.5k*res_scale}
Cz cz vss {20.5p*cap_scale}
Cp vctrl vss {1.08p*cap_scale}
Bsel vsel vss V=(v(preset_sel0)>0.35 && v(preset_sel1)<0.35) ? 0.35*v(vdd) : ((v(preset_sel1)>0.35 && v(preset_sel0)<0.35) ? 0.65*v(vdd) : 0.5*v(vdd))
S1 vctrl vsel preset_en vss preset_switch
S2 cz vsel preset_en vss preset_switch
.model preset_switch sw(vt=0.35 vh=0.01 ron=400 roff=1e12)
.ends loop_filter
