# Loop and development deck failures

## Behavioural loop locked with one detector a cycle off

The first behavioural loop (development deck, tt) settled with V0 1.23 ns ahead of R0. The behavioural PFD took its enable without retiming, so the detector enabled between a V edge and its R edge paired R with the next V and pumped up for 4 ns a cycle, while the other three pumped down. The behavioural PFD now retimes its enable on the falling edge of its own R, as the transistor PFD does, and the loop locks on all four detectors.

## Behavioural drivers stalled the time step

With the transistor pumps behind the behavioural pump_logic, the run stopped with "timestep too small" at the dac_bridge branch. An ideal bridge output was driving a transistor gate directly. Every behavioural output now reaches its pin through 100 Ohm.

## Lock test failed on a correct loop after 120 ns

The behavioural loop still drifted 3 ps over the 40 ns hold when the hold began 120 ns after the 500 ps step. The slowest closed-loop pole at tt sits near 5.4 MHz (29 ns), so the linear loop itself drifts 11 ps over that hold, against 1.2 ps for 30 ppm. The loop bench now settles 200 ns after the step, where the linear loop drifts 0.9 ps. Note that the behavioural oscillator places its edges on analog time points, so the development deck still reads 1 to 3 ps of drift and its lock flag is only a guide there.

## No operating point for the ring sweep

The loop bench's band sweep stopped in the operating point, which failed after gmin and source stepping with the ring, divider and bias generator in the deck. The sweep now skips it (uic) and ramps the supply over 100 ps.

## Pumps idle for 40 ns after the PFD enable

In the first transistor loop (loop bench, tt, schematic) vctrl stayed flat for about 40 ns after the PFDs were enabled at 12 ns, while the phase error grew, so the loop had not settled at the step. The bias generator takes about 30 ns from power-up to its final current. The bench now releases fb_reset at 32 ns and enables the PFDs at 36 ns.

## Static phase error of 33 ps

The same run locked with all four detectors at -32.7 ps (V leading), against the specification's 30 ps. A charge-balance run of detector and pumps alone, with identical R and V paths, delivered 0.19 fC of net UP charge per comparison at zero phase error, so the loop let V lead until the DN pulses cancelled it. The cause lies in the pumps' switching and is treated in charge_pump below.

## Time step too small at the PFD enable

With the supply behind 0.1 Ohm, a loop run at tt stopped with "timestep too small" on node vdd at 36 ns, just after the PFD enables. With the supply applied directly the same deck ran through (checked to 60 ns), and the loop bench now does so.
