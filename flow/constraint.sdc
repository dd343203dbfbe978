# Times in ps, loads in fF, as the asap7 libraries give them.

# CLOCKS
create_clock -name clk_ref -period 2500 [get_ports clk_ref_i]

# The fastest divided clock the logic counts is 876 ps (band 0 at 0.65 VDD, ff_cold, N = 8), so
# 800 ps leaves margin.
create_clock -name clk_fb -period 800 [get_ports clk_fb_i]

# The overlap pulse from pump_logic clocks the toggle flop of the overlap catcher. It comes at
# most once per 200 MHz comparison cycle.
create_clock -name overlap -period 5000 [get_ports overlap_i]

# CROSSINGS
# The toggle crosses to clk_ref through two flops, and nothing else leaves or enters the overlap
# domain but the reset.
set_clock_groups -asynchronous -group {clk_ref clk_fb} -group {overlap}

# clk_ref and clk_fb are asynchronous too. The only paths from clk_fb to clk_ref are the Gray
# counts into the first synchroniser stage. One clk_fb period of data path keeps the bits of a
# count within one code of each other. The two clocks are not in a clock group, which would
# override the max delay. The way back (the reset input into the clk_fb reset synchroniser) is cut.
set_max_delay 800 -ignore_clock_latency -from [get_clocks clk_fb] -to [get_clocks clk_ref]
set_false_path -from [get_clocks clk_ref] -to [get_clocks clk_fb]

# PORTS
set io_delay 500
set inputs [get_ports {reg_addr_i* reg_wdata_i* reg_we_i rst_ni}]
set_input_delay $io_delay -clock clk_ref $inputs
set_output_delay $io_delay -clock clk_ref [all_outputs]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R $inputs
set_load 2 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
