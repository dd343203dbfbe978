.subckt bias_gen pb0 pb1 pb2 pb3 vdd vss
R0 pb0 vss 1meg
R1 pb1 vss 1meg
R2 pb2 vss 1meg
R3 pb3 vss 1meg
.ends bias_gen
