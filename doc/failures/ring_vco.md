# ring_vco failures

## Ring too slow at twice minimum length

With every ring device at l = 40 nm, band 0 ran at only 4.9 to 5.5 GHz over the control range (schematic, tt), well short of the 7 GHz or more that the band plan needs at its top. The inverters and the cross-coupled pairs went to l = 20 nm. Only the control footer stays at 40 nm, since it carries the tuning and its flicker noise goes straight into frequency.

## Binary bank gave unequal band steps

With capacitors in exact 1:2:4:8 ratio and switch fins in the same ratio, the period steps of the four bits came out as 1 : 2.4 : 5.5 : 11.8 (osc sweep, schematic, tt). The drain capacitance of an off switch does not scale with its fins, so the small bits lose more of their capacitor than the large ones. Adjacent bands then differed by 16 to 47 ps in period, and the widest gaps set the overlap. The capacitors were trimmed until every bit gives the same period step per unit of weight, to within about 5%.

## Operating point fails with the real divider and bias generator

With feedback_divider, bias_gen and out_buffer in the deck, the operating point failed after gmin and source stepping. Even where it converged, gmin stepping printed a singular-matrix warning on a BSIM-CMG thermal node, which the log check rightly treats as an error. The osc bench now skips the operating point (uic). The ring nodes start from an initial condition and the filter capacitor from an ic that is altered with each control level, so the control voltage is right from the first step.

## Time step collapses on the slow bands

From an equal-node start at band 15, the transient stopped with a time step of 1e-23 s and "trouble with node vctrl" once the step was allowed to grow to 10 ps. A limit of 5 ps or less ran cleanly, so the bench caps the step at 4 ps.

## Band 0 and band 1 overlap too little at ss_hot

The first bank gave 23.9% spans at ss_hot and a 21% period step from band 0 to band 1, so that pair overlapped by only 19.8% of a span (osc, schematic, ss_hot). The bank step grows with cap_scale at ss_hot while the fixed node capacitance does not. The unit capacitor was cut by 10% and the fixed footer lengthened from 20 to 26 nm to widen the span, after which the pair overlapped by 35% (osc, schematic, ss_hot).

## Low end at ff_cold short of its margin

After that cut, the slowest band at ff_cold started at 2.92 GHz (osc, schematic, ff_cold), which leaves 3.2 GHz only 9.5% inside the range against the 10% we keep at both ends. The bank capacitors went up by 3%, which costs about 2 points of overlap at ss_hot and moves the low end at ff_cold down by about 2%.
