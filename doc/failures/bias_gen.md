# bias_gen failures

## Error amplifier offset at ss_hot

The first amplifier had a pmos input pair at 0.35 VDD and an nmos mirror load. Its output sat near 0.35 V while the load diode sat near 0.2 V, and the low gain turned that imbalance into a 15 mV offset at ss_hot, so the unit current was 6.5% high. The amplifier now has an nmos slvt pair at 0.5 VDD with a pmos load, so the output and the load diode are both one pmos gate below vdd. The offset is now under 3 mV at every corner (operating point, schematic).

## Slow start-up at ff_cold

With 1 pF on pg the amplifier slewed pg down at about 5 mV/ns, and the master current had still not settled 70 ns after the supply was up at ff_cold. The compensation capacitor is now 0.2 pF, which keeps the second pole at the Rs node well above the loop crossover.

## Start-up transients end in NaN at large time steps

At ff_cold, start-up runs with both pumps loaded failed with "timestep too small" and NaN node voltages at a random time once the time step grew to 0.2 ns. A DC operating point with the supply up did not converge either. The BSIM-CMG model used through OSDI has no voltage limiting, so a large predicted step can reach a bias where it returns NaN. The pump_match testbench therefore ramps the supply and every input from zero over 20 ns and uses first-order integration with a 50 ps step limit, and no failure has been seen since.
