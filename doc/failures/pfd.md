# pfd failures

## Operating point of the reset loop

The first deck with four PFDs and pump_logic stopped before the transient, with every node at NaN after gmin and source stepping failed. The reset loop has dynamic nodes and a mid-rail DC solution, so Newton has nothing to hold on to. The benches now ramp the supply from zero over 200 ps, so the operating point is the all-zero state. The false_lock bench also runs with uic, because its .ic on the loop filter put ngspice back into gmin stepping at ss_hot, whose recovered "singular matrix" warning model/ngspice.py counts as fatal.

## Reset delay too long

The first cut built reset from a NAND, an inverter, a NOR with the enable and a second inverter, seven gates round the loop. Its reset delay was 47 ps at tt and 65 ps at ss_hot (schematic, four PFDs into pump_logic with a stand-in pump load). The retiming flip-flop now takes an inverted en, so its output is an active-high enable that goes straight into one NAND with both_n, and the loop has five gates (38 ps at tt in pfd_dev). Gate delay moves by about 1.8 times between ff_cold and ss_hot, which is more than the 30 to 50 ps window allows, so one end of the corner range lands a few ps outside it.

## Self-oscillation on a half-low input

In the false_lock runs at tt, an enabled PFD gave 40 ps up and dn pulses every 330 ps while its quad_divider was held in reset. With clk high the divider holds q0 at 0.21 V instead of 0 V, the nmos on r conducts, and y_up leaks low through it in about 300 ps. The pfd was left as it is because the input is outside its logic levels, and the pulses stop at the divider's release. The false_lock bench judges the aligned run only after start-up.

## Late V release does not give the second stable state

The retiming flip-flop arms every PFD on its own R falling edge, and with V exactly half a period late the V edge then arrives with that edge and is missed. Releasing the V quad_divider one cycle after the R one therefore makes all four PFDs pump up, which is an acquisition that ends in true lock, if the dividers hold (q0, q90) = (0, 0) cleanly in reset. The false_lock bench releases V one cycle before R instead, so PFD0 and PFD90 meet their V edge first while PFD180 and PFD270 are still held by R. At tt the present dividers, whose q180 and q270 toggle during reset, make the run settle with PFD90 pumping down and the other three pumping up, and the flag fires in both release orders.
