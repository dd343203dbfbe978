# ref_buffer failures

## Duty error and skew close to their limits at ss_hot

The first cut had a 2-fin pmos and 2-fin nmos input inverter and a 2-fin transmission gate in the complement chain. Its input stage tripped below VDD/2, which on the 40 ps reference edge stretched clk by 2.1 to 2.6 ps at every corner, and the transmission gate ran ahead of the inverter it stands in for, so clkb led clk by 1.97 ps (clock_dev, ss_hot, schematic). With a 5-fin pmos over a 4-fin nmos at the input and a 1-fin gate, the duty error is below 0.8 ps and the skew below 0.4 ps at all three corners.
