.subckt bias_gen pb0 pb1 pb2 pb3 vrb vp35 vp50 vp65 vdd vss
R0 pb0 vss 1meg
R1 pb1 vss 1meg
R2 pb2 vss 1meg
R3 pb3 vss 1meg
R4 vrb vss 1meg
B35 vp35 vss V=0.35*v(vdd)
B50 vp50 vss V=0.5*v(vdd)
B65 vp65 vss V=0.65*v(vdd)
.ends bias_gen
