.subckt charge_pump up dn x2 code0 code1 code2 code3 code4 code5 pb0 pb1 pb2 pb3 out vdd vss
.param unit=0.5u
Bup vss out I={unit}*(v(code0)+2*v(code1)+4*v(code2)+8*v(code3)+16*v(code4)+32*v(code5))/v(vdd)*(1+v(x2)/v(vdd))*0.5*(1+tanh(40*(v(up)-0.5*v(vdd))))
Bdn out vss I={unit}*(v(code0)+2*v(code1)+4*v(code2)+8*v(code3)+16*v(code4)+32*v(code5))/v(vdd)*(1+v(x2)/v(vdd))*0.5*(1+tanh(40*(v(dn)-0.5*v(vdd))))
.ends charge_pump
