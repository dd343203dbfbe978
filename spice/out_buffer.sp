.subckt out_buffer in out vdd vss

* An even number of stages, so that the rise and fall differences cancel in
* pairs and the 40 fF load keeps its duty at every corner.
Nm1 x1 in vdd vdd pmos_lvt l=20n nfin=2       ; 0.23 fF on the ring tap
Nm2 x1 in vss vss nmos_lvt l=20n nfin=2
Nm3 x2 x1 vdd vdd pmos_lvt l=20n nfin=5       ; fanout about 2.5 a stage
Nm4 x2 x1 vss vss nmos_lvt l=20n nfin=5
Nm5 x3 x2 vdd vdd pmos_lvt l=20n nfin=12
Nm6 x3 x2 vss vss nmos_lvt l=20n nfin=12
Nm7 out x3 vdd vdd pmos_lvt l=20n nfin=30     ; 40 fF at about 20 ps per edge, 2 fins over the nmos for ss_hot
Nm8 out x3 vss vss nmos_lvt l=20n nfin=28

Cw1 x1 vss {wire_cap}
Cw2 x2 vss {wire_cap}
Cw3 x3 vss {wire_cap}
.ends out_buffer
