.subckt quad_divider clk clkb rst q0 q90 q180 q270 vdd vss
Aadc [clk clkb rst] [ckd ckbd rstd] hueds_adc
Amaster q90bd ckd null rstd q0d q0bd ff
Aslave q0d ckbd null rstd q90d q90bd ff
Adac [q0d q90d q0bd q90bd] [q0_drv q90_drv q180_drv q270_drv] hueds_dac
Rdrv_q0 q0_drv q0 100
Rdrv_q90 q90_drv q90 100
Rdrv_q180 q180_drv q180 100
Rdrv_q270 q270_drv q270 100
.model ff d_dff(clk_delay=5e-12 set_delay=5e-12 reset_delay=5e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
.ends quad_divider
