.subckt out_buffer in out vdd vss
Nm1 x1 in vdd vdd pmos_lvt l=20n nfin=2
Nm2 x1 in vss vss nmos_lvt l=20n nfin=2
Nm3 x2 x1 vdd vdd pmos_lvt l=20n nfin=6
Nm4 x2 x1 vss vss nmos_lvt l=20n nfin=6
Nm5 out x2 vdd vdd pmos_lvt l=20n nfin=20   ; 40 fF at about 20 ps per edge
Nm6 out x2 vss vss nmos_lvt l=20n nfin=18

Cw1 x1 vss {wire_cap}
Cw2 x2 vss {wire_cap}
.ends out_buffer
