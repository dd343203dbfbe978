.subckt ring_vco vctrl band0 band1 band2 band3 ck ckb ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss
* 4.8 GHz at 0.5 VDD, 3 GHz/V; the band code is ignored
Aosc vctrl ckd oscillator
Ainv ckd ckbd gate_inv
Adac [ckd ckbd] [ck_drv ckb_drv] hueds_dac
Rdrv_ck ck_drv ck 100
Rdrv_ckb ckb_drv ckb 100
R0 ph0 vss 1meg
R1 ph1 vss 1meg
R2 ph2 vss 1meg
R3 ph3 vss 1meg
R4 ph4 vss 1meg
R5 ph5 vss 1meg
R6 ph6 vss 1meg
R7 ph7 vss 1meg
.model oscillator d_osc(cntl_array=[0 0.7] freq_array=[3.75e9 5.85e9] duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
.model gate_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.ends ring_vco
