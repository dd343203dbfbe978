.subckt feedback_divider ck n_sel0 n_sel1 fb_reset r0 fb fbb qrst vdd vss
* fixed N = 12; fb_reset and r0 are ignored
Aadc [ck fb_reset] [ckd rstd] hueds_adc
Adiv ckd fbd divider
Ainv fbd fbbd gate_inv
Alow low pulldown
Adac [fbd fbbd low] [fb_drv fbb_drv qrst_drv] hueds_dac
Rdrv_fb fb_drv fb 100
Rdrv_fbb fbb_drv fbb 100
Rdrv_qrst qrst_drv qrst 100
.model divider d_fdiv(div_factor=12 high_cycles=6 i_count=0 rise_delay=1e-12 fall_delay=1e-12)
.model gate_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model pulldown d_pulldown
.ends feedback_divider
