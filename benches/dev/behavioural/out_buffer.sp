.subckt out_buffer in out vdd vss
Aadc [in] [ind] hueds_adc
Adac [ind] [out_drv] hueds_dac
Rdrv_out out_drv out 100
.ends out_buffer
