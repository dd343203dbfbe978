.subckt ref_buffer in clk clkb clk_ref vdd vss
Aadc [in] [ind] hueds_adc
Ainv ind indb gate_inv
Adac [ind indb ind] [clk_drv clkb_drv clk_ref_drv] hueds_dac
Rdrv_clk clk_drv clk 100
Rdrv_clkb clkb_drv clkb 100
Rdrv_clk_ref clk_ref_drv clk_ref 100
.model gate_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.ends ref_buffer
