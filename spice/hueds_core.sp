.subckt hueds_core vdd vss ref_in clk_out clk_ref clk_fb overlap
+ band0 band1 band2 band3
+ pump_code0 pump_code1 pump_code2 pump_code3 pump_code4 pump_code5 pump_x2
+ pfd_en0 pfd_en1 pfd_en2 pfd_en3 pump2_en
+ n_sel0 n_sel1 fb_reset preset_en preset_sel0 preset_sel1 vctrl

* REFERENCE PATH
Xrefbuf ref_in rclk rclkb clk_ref vdd vss ref_buffer
Xqref rclk rclkb vss r0 r90 r180 r270 vdd vss quad_divider

* FEEDBACK PATH
Xfbdiv ck n_sel0 n_sel1 fb_reset r0 clk_fb fbb qrst vdd vss feedback_divider
Xqfb clk_fb fbb qrst v0 v90 v180 v270 vdd vss quad_divider

* DETECTOR
Xpfd0 r0 v0 pfd_en0 up0 dn0 vdd vss pfd
Xpfd90 r90 v90 pfd_en1 up90 dn90 vdd vss pfd
Xpfd180 r180 v180 pfd_en2 up180 dn180 vdd vss pfd
Xpfd270 r270 v270 pfd_en3 up270 dn270 vdd vss pfd
Xlogic up0 up90 up180 up270 dn0 dn90 dn180 dn270 pump2_en up1 dn1 up2 dn2 overlap vdd vss pump_logic

* PUMPS AND FILTER
Xcp1 up1 dn1 pump_x2 pump_code0 pump_code1 pump_code2 pump_code3 pump_code4 pump_code5
+ pb0 pb1 pb2 pb3 vctrl vdd vss charge_pump
Xcp2 up2 dn2 vss pump_code0 pump_code1 pump_code2 pump_code3 pump_code4 pump_code5
+ pb0 pb1 pb2 pb3 vctrl vdd vss charge_pump
Xfilter vctrl preset_en preset_sel0 preset_sel1 vdd vss loop_filter
Xbias pb0 pb1 pb2 pb3 vdd vss bias_gen

* OSCILLATOR AND OUTPUT
* The ring is starved from vctrl alone, so its bias pin is tied to vss.
Xvco vctrl vss band0 band1 band2 band3 ck ckb ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss ring_vco
Xout ckb clk_out vdd vss out_buffer

* WIRE LOADS BETWEEN CELLS
Cw_rclk rclk vss {wire_cap}
Cw_rclkb rclkb vss {wire_cap}
Cw_r0 r0 vss {wire_cap}
Cw_r90 r90 vss {wire_cap}
Cw_r180 r180 vss {wire_cap}
Cw_r270 r270 vss {wire_cap}
Cw_fbb fbb vss {wire_cap}
Cw_qrst qrst vss {wire_cap}
Cw_v0 v0 vss {wire_cap}
Cw_v90 v90 vss {wire_cap}
Cw_v180 v180 vss {wire_cap}
Cw_v270 v270 vss {wire_cap}
Cw_up0 up0 vss {wire_cap}
Cw_up90 up90 vss {wire_cap}
Cw_up180 up180 vss {wire_cap}
Cw_up270 up270 vss {wire_cap}
Cw_dn0 dn0 vss {wire_cap}
Cw_dn90 dn90 vss {wire_cap}
Cw_dn180 dn180 vss {wire_cap}
Cw_dn270 dn270 vss {wire_cap}
Cw_up1 up1 vss {wire_cap}
Cw_dn1 dn1 vss {wire_cap}
Cw_up2 up2 vss {wire_cap}
Cw_dn2 dn2 vss {wire_cap}
Cw_pb0 pb0 vss {wire_cap}
Cw_pb1 pb1 vss {wire_cap}
Cw_pb2 pb2 vss {wire_cap}
Cw_pb3 pb3 vss {wire_cap}
Cw_vctrl vctrl vss {wire_cap}
Cw_ck ck vss {wire_cap}
Cw_ckb ckb vss {wire_cap}
Cw_clk_fb clk_fb vss {wire_cap}
Cw_clk_ref clk_ref vss {wire_cap}
Cw_clk_out clk_out vss {wire_cap}
Cw_overlap overlap vss {wire_cap}
.ends hueds_core
