.subckt ring_vco vctrl band0 band1 band2 band3 ck ckb ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss scale=24

* scale multiplies every ring device, degeneration conductance and bank capacitor, and so the
* ring's power, while the frequencies hold, and the phase noise falls as 10 log(scale). At 24 the
* ring draws 0.96 mW at 4.8 GHz (ring_dev, tt, schematic), and the ring noise estimate gives
* L(1 MHz) of -83.5 dBc/Hz at ss_hot (band 0, 0.52 VDD, ring_dev noise, schematic) against the
* -82 dBc/Hz of the ring's share of the jitter budget. The estimate reads transistors only. By
* hand, the degeneration resistors add at most about 0.3 dB, since gm R is below 0.4 even at
* the weak-inversion limit of gm.

* Every device that sets a stage's current is the stage's own, with its gate on vctrl, vdd or
* vss, so no shared bias carries common noise into all four stages. The slvt control device is
* in strong inversion from 0.35 VDD on, and its resistor takes out most of the upward bend there.
* The curve still flattens at high stage current, whatever the header's size, so the local gain
* runs from 0.75 to 1.14 of each band's mean (osc decks, tt, ss_hot and ff_cold, schematic).

* The fixed footer is an eighth of a fin, because its gate is on vdd. A band chosen at one supply
* end must hold its target at the other end and at both temperature ends, and a fixed current
* that grows with the supply narrows every band as it moves it. The lvt footer on vctrl takes its
* place at the bottom of the range, where it also offsets the control device's slowing when hot.
* The target keeps 4.4, 8.7 and 0.55% of room at tt, ss_hot and ff_cold, against 3.1, 1.6 and
* -4.5% with a quarter fin on vdd alone (drift_dev, schematic).

* The two inverters of a stage share one header and one footer. With both nodes of a stage equal,
* they split that current and lose to the cross-coupled pair, so the ring cannot rest in an
* equal-node state.

* STAGE 0 (ph0, ph4)
Nh0 sp0 vss vdd vdd pmos_slvt l=20n nfin={5*scale}  ; slvt and 5 fins, so that the header stays out of the way at the top
Nc0 sn0 vctrl sr0 vss nmos_slvt l=40n nfin={2*scale}  ; slvt stays in strong inversion at 0.35 VDD, 40 nm for flicker
Rd0 sr0 vss {2e3*res_scale/scale}  ; degeneration straightens the bottom of the range
Nf0 sn0 vdd vss vss nmos_lvt l=40n nfin={scale/8}  ; fixed part, held small since it grows with the supply and narrows the band
Ncl0 sn0 vctrl vss vss nmos_lvt l=40n nfin={scale/4}  ; lvt on vctrl widens the band downwards, with the bottom nearly flat in temperature
Nmp0 ph0 ph3 sp0 vdd pmos_slvt l=40n nfin={2*scale}  ; slvt keeps the inverters fast against the footer, 40 nm for flicker
Nmn0 ph0 ph3 sn0 vss nmos_slvt l=40n nfin={2*scale}
Nxp0 ph0 ph4 vdd vdd pmos_slvt l=40n nfin={scale}  ; half the inverter, enough to split an equal-node state
Nxn0 ph0 ph4 vss vss nmos_slvt l=40n nfin={scale}
Nldn0 vss ph0 vss vss nmos_lvt l=40n nfin={scale}  ; fixed node load of a gate's kind, so that it does not follow cap_scale
Nldp0 vdd ph0 vdd vdd pmos_lvt l=40n nfin={scale}
Nmp4 ph4 ph7 sp0 vdd pmos_slvt l=40n nfin={2*scale}
Nmn4 ph4 ph7 sn0 vss nmos_slvt l=40n nfin={2*scale}
Nxp4 ph4 ph0 vdd vdd pmos_slvt l=40n nfin={scale}
Nxn4 ph4 ph0 vss vss nmos_slvt l=40n nfin={scale}
Nldn4 vss ph4 vss vss nmos_lvt l=40n nfin={scale}
Nldp4 vdd ph4 vdd vdd pmos_lvt l=40n nfin={scale}

* STAGE 1 (ph1, ph5)
Nh1 sp1 vss vdd vdd pmos_slvt l=20n nfin={5*scale}
Nc1 sn1 vctrl sr1 vss nmos_slvt l=40n nfin={2*scale}
Rd1 sr1 vss {2e3*res_scale/scale}
Nf1 sn1 vdd vss vss nmos_lvt l=40n nfin={scale/8}
Ncl1 sn1 vctrl vss vss nmos_lvt l=40n nfin={scale/4}
Nmp1 ph1 ph4 sp1 vdd pmos_slvt l=40n nfin={2*scale}
Nmn1 ph1 ph4 sn1 vss nmos_slvt l=40n nfin={2*scale}
Nxp1 ph1 ph5 vdd vdd pmos_slvt l=40n nfin={scale}
Nxn1 ph1 ph5 vss vss nmos_slvt l=40n nfin={scale}
Nldn1 vss ph1 vss vss nmos_lvt l=40n nfin={scale}
Nldp1 vdd ph1 vdd vdd pmos_lvt l=40n nfin={scale}
Nmp5 ph5 ph0 sp1 vdd pmos_slvt l=40n nfin={2*scale}
Nmn5 ph5 ph0 sn1 vss nmos_slvt l=40n nfin={2*scale}
Nxp5 ph5 ph1 vdd vdd pmos_slvt l=40n nfin={scale}
Nxn5 ph5 ph1 vss vss nmos_slvt l=40n nfin={scale}
Nldn5 vss ph5 vss vss nmos_lvt l=40n nfin={scale}
Nldp5 vdd ph5 vdd vdd pmos_lvt l=40n nfin={scale}

* STAGE 2 (ph2, ph6)
Nh2 sp2 vss vdd vdd pmos_slvt l=20n nfin={5*scale}
Nc2 sn2 vctrl sr2 vss nmos_slvt l=40n nfin={2*scale}
Rd2 sr2 vss {2e3*res_scale/scale}
Nf2 sn2 vdd vss vss nmos_lvt l=40n nfin={scale/8}
Ncl2 sn2 vctrl vss vss nmos_lvt l=40n nfin={scale/4}
Nmp2 ph2 ph5 sp2 vdd pmos_slvt l=40n nfin={2*scale}
Nmn2 ph2 ph5 sn2 vss nmos_slvt l=40n nfin={2*scale}
Nxp2 ph2 ph6 vdd vdd pmos_slvt l=40n nfin={scale}
Nxn2 ph2 ph6 vss vss nmos_slvt l=40n nfin={scale}
Nldn2 vss ph2 vss vss nmos_lvt l=40n nfin={scale}
Nldp2 vdd ph2 vdd vdd pmos_lvt l=40n nfin={scale}
Nmp6 ph6 ph1 sp2 vdd pmos_slvt l=40n nfin={2*scale}
Nmn6 ph6 ph1 sn2 vss nmos_slvt l=40n nfin={2*scale}
Nxp6 ph6 ph2 vdd vdd pmos_slvt l=40n nfin={scale}
Nxn6 ph6 ph2 vss vss nmos_slvt l=40n nfin={scale}
Nldn6 vss ph6 vss vss nmos_lvt l=40n nfin={scale}
Nldp6 vdd ph6 vdd vdd pmos_lvt l=40n nfin={scale}

* STAGE 3 (ph3, ph7)
Nh3 sp3 vss vdd vdd pmos_slvt l=20n nfin={5*scale}
Nc3 sn3 vctrl sr3 vss nmos_slvt l=40n nfin={2*scale}
Rd3 sr3 vss {2e3*res_scale/scale}
Nf3 sn3 vdd vss vss nmos_lvt l=40n nfin={scale/8}
Ncl3 sn3 vctrl vss vss nmos_lvt l=40n nfin={scale/4}
Nmp3 ph3 ph6 sp3 vdd pmos_slvt l=40n nfin={2*scale}
Nmn3 ph3 ph6 sn3 vss nmos_slvt l=40n nfin={2*scale}
Nxp3 ph3 ph7 vdd vdd pmos_slvt l=40n nfin={scale}
Nxn3 ph3 ph7 vss vss nmos_slvt l=40n nfin={scale}
Nldn3 vss ph3 vss vss nmos_lvt l=40n nfin={scale}
Nldp3 vdd ph3 vdd vdd pmos_lvt l=40n nfin={scale}
Nmp7 ph7 ph2 sp3 vdd pmos_slvt l=40n nfin={2*scale}
Nmn7 ph7 ph2 sn3 vss nmos_slvt l=40n nfin={2*scale}
Nxp7 ph7 ph3 vdd vdd pmos_slvt l=40n nfin={scale}
Nxn7 ph7 ph3 vss vss nmos_slvt l=40n nfin={scale}
Nldn7 vss ph7 vss vss nmos_lvt l=40n nfin={scale}
Nldp7 vdd ph7 vdd vdd pmos_lvt l=40n nfin={scale}

* BAND BANK
* Binary capacitors on switches with fins in the same ratio. The 0.16 fF unit (times scale) sets
* a band step near 15% of band 0's period at tt and 20% at ss_hot, against spans of 58 and 53%.
Ns0_0 bank0_0 band0 vss vss nmos_lvt l=20n nfin={scale}  ; fins follow the bit weight
Ns0_1 bank0_1 band1 vss vss nmos_lvt l=20n nfin={2*scale}
Ns0_2 bank0_2 band2 vss vss nmos_lvt l=20n nfin={4*scale}
Ns0_3 bank0_3 band3 vss vss nmos_lvt l=20n nfin={8*scale}
Cb0_0 ph0 bank0_0 {0.16f*cap_scale*scale}
Cb0_1 ph0 bank0_1 {0.32f*cap_scale*scale}
Cb0_2 ph0 bank0_2 {0.64f*cap_scale*scale}
Cb0_3 ph0 bank0_3 {1.28f*cap_scale*scale}
Ns1_0 bank1_0 band0 vss vss nmos_lvt l=20n nfin={scale}
Ns1_1 bank1_1 band1 vss vss nmos_lvt l=20n nfin={2*scale}
Ns1_2 bank1_2 band2 vss vss nmos_lvt l=20n nfin={4*scale}
Ns1_3 bank1_3 band3 vss vss nmos_lvt l=20n nfin={8*scale}
Cb1_0 ph1 bank1_0 {0.16f*cap_scale*scale}
Cb1_1 ph1 bank1_1 {0.32f*cap_scale*scale}
Cb1_2 ph1 bank1_2 {0.64f*cap_scale*scale}
Cb1_3 ph1 bank1_3 {1.28f*cap_scale*scale}
Ns2_0 bank2_0 band0 vss vss nmos_lvt l=20n nfin={scale}
Ns2_1 bank2_1 band1 vss vss nmos_lvt l=20n nfin={2*scale}
Ns2_2 bank2_2 band2 vss vss nmos_lvt l=20n nfin={4*scale}
Ns2_3 bank2_3 band3 vss vss nmos_lvt l=20n nfin={8*scale}
Cb2_0 ph2 bank2_0 {0.16f*cap_scale*scale}
Cb2_1 ph2 bank2_1 {0.32f*cap_scale*scale}
Cb2_2 ph2 bank2_2 {0.64f*cap_scale*scale}
Cb2_3 ph2 bank2_3 {1.28f*cap_scale*scale}
Ns3_0 bank3_0 band0 vss vss nmos_lvt l=20n nfin={scale}
Ns3_1 bank3_1 band1 vss vss nmos_lvt l=20n nfin={2*scale}
Ns3_2 bank3_2 band2 vss vss nmos_lvt l=20n nfin={4*scale}
Ns3_3 bank3_3 band3 vss vss nmos_lvt l=20n nfin={8*scale}
Cb3_0 ph3 bank3_0 {0.16f*cap_scale*scale}
Cb3_1 ph3 bank3_1 {0.32f*cap_scale*scale}
Cb3_2 ph3 bank3_2 {0.64f*cap_scale*scale}
Cb3_3 ph3 bank3_3 {1.28f*cap_scale*scale}
Ns4_0 bank4_0 band0 vss vss nmos_lvt l=20n nfin={scale}
Ns4_1 bank4_1 band1 vss vss nmos_lvt l=20n nfin={2*scale}
Ns4_2 bank4_2 band2 vss vss nmos_lvt l=20n nfin={4*scale}
Ns4_3 bank4_3 band3 vss vss nmos_lvt l=20n nfin={8*scale}
Cb4_0 ph4 bank4_0 {0.16f*cap_scale*scale}
Cb4_1 ph4 bank4_1 {0.32f*cap_scale*scale}
Cb4_2 ph4 bank4_2 {0.64f*cap_scale*scale}
Cb4_3 ph4 bank4_3 {1.28f*cap_scale*scale}
Ns5_0 bank5_0 band0 vss vss nmos_lvt l=20n nfin={scale}
Ns5_1 bank5_1 band1 vss vss nmos_lvt l=20n nfin={2*scale}
Ns5_2 bank5_2 band2 vss vss nmos_lvt l=20n nfin={4*scale}
Ns5_3 bank5_3 band3 vss vss nmos_lvt l=20n nfin={8*scale}
Cb5_0 ph5 bank5_0 {0.16f*cap_scale*scale}
Cb5_1 ph5 bank5_1 {0.32f*cap_scale*scale}
Cb5_2 ph5 bank5_2 {0.64f*cap_scale*scale}
Cb5_3 ph5 bank5_3 {1.28f*cap_scale*scale}
Ns6_0 bank6_0 band0 vss vss nmos_lvt l=20n nfin={scale}
Ns6_1 bank6_1 band1 vss vss nmos_lvt l=20n nfin={2*scale}
Ns6_2 bank6_2 band2 vss vss nmos_lvt l=20n nfin={4*scale}
Ns6_3 bank6_3 band3 vss vss nmos_lvt l=20n nfin={8*scale}
Cb6_0 ph6 bank6_0 {0.16f*cap_scale*scale}
Cb6_1 ph6 bank6_1 {0.32f*cap_scale*scale}
Cb6_2 ph6 bank6_2 {0.64f*cap_scale*scale}
Cb6_3 ph6 bank6_3 {1.28f*cap_scale*scale}
Ns7_0 bank7_0 band0 vss vss nmos_lvt l=20n nfin={scale}
Ns7_1 bank7_1 band1 vss vss nmos_lvt l=20n nfin={2*scale}
Ns7_2 bank7_2 band2 vss vss nmos_lvt l=20n nfin={4*scale}
Ns7_3 bank7_3 band3 vss vss nmos_lvt l=20n nfin={8*scale}
Cb7_0 ph7 bank7_0 {0.16f*cap_scale*scale}
Cb7_1 ph7 bank7_1 {0.32f*cap_scale*scale}
Cb7_2 ph7 bank7_2 {0.64f*cap_scale*scale}
Cb7_3 ph7 bank7_3 {1.28f*cap_scale*scale}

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
Cw_sr0 sr0 vss {wire_cap}
Cw_sr1 sr1 vss {wire_cap}
Cw_sr2 sr2 vss {wire_cap}
Cw_sr3 sr3 vss {wire_cap}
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
.ends ring_vco
