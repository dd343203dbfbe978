.subckt ring_vco vctrl band0 band1 band2 band3 ck ckb ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss scale=24

* scale multiplies every ring and converter device and bank capacitor and divides the converter's
* resistors, so the power follows it while the frequencies hold.

* Every stage is starved at both ends by mirrors of one control current, so a stage's delay is
* C dV / I and the frequency follows the current. The current is I0 + (vctrl - vdd/2) / R: a
* degenerated pair sets the part that moves with vctrl, and the difference of its two sides
* cancels the pair's threshold and tail. I0 comes from vdd over Rz into a diode biased near its
* zero temperature coefficient, so it holds over temperature.

* The two inverters of a stage share one header and one footer. With both nodes of a stage equal,
* they split that current and lose to the cross-coupled pair, so the ring cannot rest in an
* equal-node state.

* CONTROL CONVERTER
Rv1 vdd vref {1meg*res_scale}  ; high, so that 5 pF filters the divider's noise below 100 kHz
Rv2 vref vss {1meg*res_scale}
Cv vref vss {5p*cap_scale} ic={0.5*vdd}  ; ic, since the benches skip the operating point
Nin1 pc vctrl s1 vss nmos_slvt l=20n nfin={scale/3}  ; slvt leaves s1 above 0.08 V at 0.35 VDD, ss_hot
Nin2 pd vref s2 vss nmos_slvt l=20n nfin={scale/3}
Rd1 s1 tail {130k*res_scale/scale}  ; sets the gain, about 4 times the pair's 1/gm
Rd2 s2 tail {130k*res_scale/scale}
Rt tail vss {3k*res_scale/scale}  ; a resistor tail needs no headroom, and it cancels in I1 - I2
Npd pd pd vdd vdd pmos_lvt l=40n nfin={scale}
Nmi pc pd vdd vdd pmos_lvt l=40n nfin={scale}  ; returns I2 to pc, leaving I0 + I1 - I2 in Npc
Npc pc pc vdd vdd pmos_lvt l=40n nfin={scale}  ; 40 nm for flicker, mirrored 1:8 into the headers
Rz vdd nz {56k*res_scale/scale}
Nz nz nz vss vss nmos_lvt l=20n nfin={scale/8}  ; near 0.42 V, where its Vgs barely moves with temperature
Nsk pc nz vss vss nmos_lvt l=20n nfin={scale/12}  ; I0, about 0.7 of the current in Nz
Npn nc pc vdd vdd pmos_lvt l=40n nfin={scale}  ; copies Npc into the footer mirror
Nnc nc nc vss vss nmos_lvt l=40n nfin={scale}

* STAGE 0 (ph0, ph4)
Nh0 sp0 pc vdd vdd pmos_lvt l=40n nfin={8*scale}  ; 1:8 from Npc, 40 nm for flicker
Nc0 sn0 nc vss vss nmos_lvt l=40n nfin={8*scale}  ; 1:8 from Nnc
Nmp0 ph0 ph3 sp0 vdd pmos_lvt l=20n nfin={2*scale}  ; 20 nm, so that the starving devices and not the inverters set the delay
Nmn0 ph0 ph3 sn0 vss nmos_lvt l=20n nfin={2*scale}
Nxp0 ph0 ph4 sp0 vdd pmos_lvt l=20n nfin={scale}  ; half the inverter, starved with it, enough to split an equal-node state
Nxn0 ph0 ph4 sn0 vss nmos_lvt l=20n nfin={scale}
Nmp4 ph4 ph7 sp0 vdd pmos_lvt l=20n nfin={2*scale}
Nmn4 ph4 ph7 sn0 vss nmos_lvt l=20n nfin={2*scale}
Nxp4 ph4 ph0 sp0 vdd pmos_lvt l=20n nfin={scale}
Nxn4 ph4 ph0 sn0 vss nmos_lvt l=20n nfin={scale}

* STAGE 1 (ph1, ph5)
Nh1 sp1 pc vdd vdd pmos_lvt l=40n nfin={8*scale}
Nc1 sn1 nc vss vss nmos_lvt l=40n nfin={8*scale}
Nmp1 ph1 ph4 sp1 vdd pmos_lvt l=20n nfin={2*scale}
Nmn1 ph1 ph4 sn1 vss nmos_lvt l=20n nfin={2*scale}
Nxp1 ph1 ph5 sp1 vdd pmos_lvt l=20n nfin={scale}
Nxn1 ph1 ph5 sn1 vss nmos_lvt l=20n nfin={scale}
Nmp5 ph5 ph0 sp1 vdd pmos_lvt l=20n nfin={2*scale}
Nmn5 ph5 ph0 sn1 vss nmos_lvt l=20n nfin={2*scale}
Nxp5 ph5 ph1 sp1 vdd pmos_lvt l=20n nfin={scale}
Nxn5 ph5 ph1 sn1 vss nmos_lvt l=20n nfin={scale}

* STAGE 2 (ph2, ph6)
Nh2 sp2 pc vdd vdd pmos_lvt l=40n nfin={8*scale}
Nc2 sn2 nc vss vss nmos_lvt l=40n nfin={8*scale}
Nmp2 ph2 ph5 sp2 vdd pmos_lvt l=20n nfin={2*scale}
Nmn2 ph2 ph5 sn2 vss nmos_lvt l=20n nfin={2*scale}
Nxp2 ph2 ph6 sp2 vdd pmos_lvt l=20n nfin={scale}
Nxn2 ph2 ph6 sn2 vss nmos_lvt l=20n nfin={scale}
Nmp6 ph6 ph1 sp2 vdd pmos_lvt l=20n nfin={2*scale}
Nmn6 ph6 ph1 sn2 vss nmos_lvt l=20n nfin={2*scale}
Nxp6 ph6 ph2 sp2 vdd pmos_lvt l=20n nfin={scale}
Nxn6 ph6 ph2 sn2 vss nmos_lvt l=20n nfin={scale}

* STAGE 3 (ph3, ph7)
Nh3 sp3 pc vdd vdd pmos_lvt l=40n nfin={8*scale}
Nc3 sn3 nc vss vss nmos_lvt l=40n nfin={8*scale}
Nmp3 ph3 ph6 sp3 vdd pmos_lvt l=20n nfin={2*scale}
Nmn3 ph3 ph6 sn3 vss nmos_lvt l=20n nfin={2*scale}
Nxp3 ph3 ph7 sp3 vdd pmos_lvt l=20n nfin={scale}
Nxn3 ph3 ph7 sn3 vss nmos_lvt l=20n nfin={scale}
Nmp7 ph7 ph2 sp3 vdd pmos_lvt l=20n nfin={2*scale}
Nmn7 ph7 ph2 sn3 vss nmos_lvt l=20n nfin={2*scale}
Nxp7 ph7 ph3 sp3 vdd pmos_lvt l=20n nfin={scale}
Nxn7 ph7 ph3 sn3 vss nmos_lvt l=20n nfin={scale}

* BAND BANK
* Binary capacitors on switches with fins in the same ratio. The 0.128 fF unit (times scale) keeps
* the step between bands 0 and 1 under two thirds of their span at ss_hot.
Ns0_0 bank0_0 band0 vss vss nmos_lvt l=20n nfin={scale}  ; fins follow the bit weight
Ns0_1 bank0_1 band1 vss vss nmos_lvt l=20n nfin={2*scale}
Ns0_2 bank0_2 band2 vss vss nmos_lvt l=20n nfin={4*scale}
Ns0_3 bank0_3 band3 vss vss nmos_lvt l=20n nfin={8*scale}
Cb0_0 ph0 bank0_0 {0.128f*cap_scale*scale}
Cb0_1 ph0 bank0_1 {0.256f*cap_scale*scale}
Cb0_2 ph0 bank0_2 {0.512f*cap_scale*scale}
Cb0_3 ph0 bank0_3 {1.024f*cap_scale*scale}
Ns1_0 bank1_0 band0 vss vss nmos_lvt l=20n nfin={scale}
Ns1_1 bank1_1 band1 vss vss nmos_lvt l=20n nfin={2*scale}
Ns1_2 bank1_2 band2 vss vss nmos_lvt l=20n nfin={4*scale}
Ns1_3 bank1_3 band3 vss vss nmos_lvt l=20n nfin={8*scale}
Cb1_0 ph1 bank1_0 {0.128f*cap_scale*scale}
Cb1_1 ph1 bank1_1 {0.256f*cap_scale*scale}
Cb1_2 ph1 bank1_2 {0.512f*cap_scale*scale}
Cb1_3 ph1 bank1_3 {1.024f*cap_scale*scale}
Ns2_0 bank2_0 band0 vss vss nmos_lvt l=20n nfin={scale}
Ns2_1 bank2_1 band1 vss vss nmos_lvt l=20n nfin={2*scale}
Ns2_2 bank2_2 band2 vss vss nmos_lvt l=20n nfin={4*scale}
Ns2_3 bank2_3 band3 vss vss nmos_lvt l=20n nfin={8*scale}
Cb2_0 ph2 bank2_0 {0.128f*cap_scale*scale}
Cb2_1 ph2 bank2_1 {0.256f*cap_scale*scale}
Cb2_2 ph2 bank2_2 {0.512f*cap_scale*scale}
Cb2_3 ph2 bank2_3 {1.024f*cap_scale*scale}
Ns3_0 bank3_0 band0 vss vss nmos_lvt l=20n nfin={scale}
Ns3_1 bank3_1 band1 vss vss nmos_lvt l=20n nfin={2*scale}
Ns3_2 bank3_2 band2 vss vss nmos_lvt l=20n nfin={4*scale}
Ns3_3 bank3_3 band3 vss vss nmos_lvt l=20n nfin={8*scale}
Cb3_0 ph3 bank3_0 {0.128f*cap_scale*scale}
Cb3_1 ph3 bank3_1 {0.256f*cap_scale*scale}
Cb3_2 ph3 bank3_2 {0.512f*cap_scale*scale}
Cb3_3 ph3 bank3_3 {1.024f*cap_scale*scale}
Ns4_0 bank4_0 band0 vss vss nmos_lvt l=20n nfin={scale}
Ns4_1 bank4_1 band1 vss vss nmos_lvt l=20n nfin={2*scale}
Ns4_2 bank4_2 band2 vss vss nmos_lvt l=20n nfin={4*scale}
Ns4_3 bank4_3 band3 vss vss nmos_lvt l=20n nfin={8*scale}
Cb4_0 ph4 bank4_0 {0.128f*cap_scale*scale}
Cb4_1 ph4 bank4_1 {0.256f*cap_scale*scale}
Cb4_2 ph4 bank4_2 {0.512f*cap_scale*scale}
Cb4_3 ph4 bank4_3 {1.024f*cap_scale*scale}
Ns5_0 bank5_0 band0 vss vss nmos_lvt l=20n nfin={scale}
Ns5_1 bank5_1 band1 vss vss nmos_lvt l=20n nfin={2*scale}
Ns5_2 bank5_2 band2 vss vss nmos_lvt l=20n nfin={4*scale}
Ns5_3 bank5_3 band3 vss vss nmos_lvt l=20n nfin={8*scale}
Cb5_0 ph5 bank5_0 {0.128f*cap_scale*scale}
Cb5_1 ph5 bank5_1 {0.256f*cap_scale*scale}
Cb5_2 ph5 bank5_2 {0.512f*cap_scale*scale}
Cb5_3 ph5 bank5_3 {1.024f*cap_scale*scale}
Ns6_0 bank6_0 band0 vss vss nmos_lvt l=20n nfin={scale}
Ns6_1 bank6_1 band1 vss vss nmos_lvt l=20n nfin={2*scale}
Ns6_2 bank6_2 band2 vss vss nmos_lvt l=20n nfin={4*scale}
Ns6_3 bank6_3 band3 vss vss nmos_lvt l=20n nfin={8*scale}
Cb6_0 ph6 bank6_0 {0.128f*cap_scale*scale}
Cb6_1 ph6 bank6_1 {0.256f*cap_scale*scale}
Cb6_2 ph6 bank6_2 {0.512f*cap_scale*scale}
Cb6_3 ph6 bank6_3 {1.024f*cap_scale*scale}
Ns7_0 bank7_0 band0 vss vss nmos_lvt l=20n nfin={scale}
Ns7_1 bank7_1 band1 vss vss nmos_lvt l=20n nfin={2*scale}
Ns7_2 bank7_2 band2 vss vss nmos_lvt l=20n nfin={4*scale}
Ns7_3 bank7_3 band3 vss vss nmos_lvt l=20n nfin={8*scale}
Cb7_0 ph7 bank7_0 {0.128f*cap_scale*scale}
Cb7_1 ph7 bank7_1 {0.256f*cap_scale*scale}
Cb7_2 ph7 bank7_2 {0.512f*cap_scale*scale}
Cb7_3 ph7 bank7_3 {1.024f*cap_scale*scale}

* CLOCK TAPS
* ck and ckb tap the two nodes of stage 0, so that its load stays balanced.
Ntck1p ck_mid ph0 vdd vdd pmos_lvt l=20n nfin=1  ; one fin each side, not scaled, a small load on the ring
Ntck1n ck_mid ph0 vss vss nmos_lvt l=20n nfin=1
Ntck2p ck ck_mid vdd vdd pmos_lvt l=20n nfin=3  ; 3 fins drive the divider input or the output buffer
Ntck2n ck ck_mid vss vss nmos_lvt l=20n nfin=3
Ntckb1p ckb_mid ph4 vdd vdd pmos_lvt l=20n nfin=1
Ntckb1n ckb_mid ph4 vss vss nmos_lvt l=20n nfin=1
Ntckb2p ckb ckb_mid vdd vdd pmos_lvt l=20n nfin=3
Ntckb2n ckb ckb_mid vss vss nmos_lvt l=20n nfin=3

* WIRE LOAD
Cw_ph0 ph0 vss {wire_cap}
Cw_ph1 ph1 vss {wire_cap}
Cw_ph2 ph2 vss {wire_cap}
Cw_ph3 ph3 vss {wire_cap}
Cw_ph4 ph4 vss {wire_cap}
Cw_ph5 ph5 vss {wire_cap}
Cw_ph6 ph6 vss {wire_cap}
Cw_ph7 ph7 vss {wire_cap}
Cw_sp0 sp0 vss {wire_cap}
Cw_sp1 sp1 vss {wire_cap}
Cw_sp2 sp2 vss {wire_cap}
Cw_sp3 sp3 vss {wire_cap}
Cw_sn0 sn0 vss {wire_cap}
Cw_sn1 sn1 vss {wire_cap}
Cw_sn2 sn2 vss {wire_cap}
Cw_sn3 sn3 vss {wire_cap}
Cw_bank0_0 bank0_0 vss {wire_cap}
Cw_bank0_1 bank0_1 vss {wire_cap}
Cw_bank0_2 bank0_2 vss {wire_cap}
Cw_bank0_3 bank0_3 vss {wire_cap}
Cw_bank1_0 bank1_0 vss {wire_cap}
Cw_bank1_1 bank1_1 vss {wire_cap}
Cw_bank1_2 bank1_2 vss {wire_cap}
Cw_bank1_3 bank1_3 vss {wire_cap}
Cw_bank2_0 bank2_0 vss {wire_cap}
Cw_bank2_1 bank2_1 vss {wire_cap}
Cw_bank2_2 bank2_2 vss {wire_cap}
Cw_bank2_3 bank2_3 vss {wire_cap}
Cw_bank3_0 bank3_0 vss {wire_cap}
Cw_bank3_1 bank3_1 vss {wire_cap}
Cw_bank3_2 bank3_2 vss {wire_cap}
Cw_bank3_3 bank3_3 vss {wire_cap}
Cw_bank4_0 bank4_0 vss {wire_cap}
Cw_bank4_1 bank4_1 vss {wire_cap}
Cw_bank4_2 bank4_2 vss {wire_cap}
Cw_bank4_3 bank4_3 vss {wire_cap}
Cw_bank5_0 bank5_0 vss {wire_cap}
Cw_bank5_1 bank5_1 vss {wire_cap}
Cw_bank5_2 bank5_2 vss {wire_cap}
Cw_bank5_3 bank5_3 vss {wire_cap}
Cw_bank6_0 bank6_0 vss {wire_cap}
Cw_bank6_1 bank6_1 vss {wire_cap}
Cw_bank6_2 bank6_2 vss {wire_cap}
Cw_bank6_3 bank6_3 vss {wire_cap}
Cw_bank7_0 bank7_0 vss {wire_cap}
Cw_bank7_1 bank7_1 vss {wire_cap}
Cw_bank7_2 bank7_2 vss {wire_cap}
Cw_bank7_3 bank7_3 vss {wire_cap}
Cw_ck_mid ck_mid vss {wire_cap}
Cw_ckb_mid ckb_mid vss {wire_cap}
Cw_vref vref vss {wire_cap}
Cw_s1 s1 vss {wire_cap}
Cw_s2 s2 vss {wire_cap}
Cw_tail tail vss {wire_cap}
Cw_pc pc vss {wire_cap}
Cw_pd pd vss {wire_cap}
Cw_nz nz vss {wire_cap}
Cw_nc nc vss {wire_cap}
.ends ring_vco
