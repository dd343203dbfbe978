# Design failures

Each entry is something that did not work, its cause and its fix, grouped by block. Figures
come from schematic runs, and each names its bench and corner.

## Loop and development deck

### Behavioural loop locked with one detector a cycle off

The first behavioural loop (development deck, tt) settled with V0 1.23 ns ahead of R0. The behavioural PFD took its enable without retiming, so the detector enabled between a V edge and its R edge paired R with the next V and pumped up for 4 ns a cycle, while the other three pumped down. The behavioural PFD now retimes its enable on the falling edge of its own R, as the transistor PFD does, and the loop locks on all four detectors.

### Behavioural drivers stalled the time step

With the transistor pumps behind the behavioural pump_logic, the run stopped with "timestep too small" at the dac_bridge branch. An ideal bridge output was driving a transistor gate directly. Every behavioural output now reaches its pin through 100 Ohm.

### Lock test failed on a correct loop after 120 ns

The behavioural loop still drifted 3 ps over the 40 ns hold when the hold began 120 ns after the 500 ps step. The slowest closed-loop pole at tt sits near 5.4 MHz (29 ns), so the linear loop itself drifts 11 ps over that hold, against 1.2 ps for 30 ppm. The loop bench now settles 200 ns after the step, where the linear loop drifts 0.9 ps. Note that the behavioural oscillator places its edges on analog time points, so the development deck still reads 1 to 3 ps of drift and its lock flag is only a guide there.

### No operating point for the ring sweep

The loop bench's band sweep stopped in the operating point, which failed after gmin and source stepping with the ring, divider and bias generator in the deck. The sweep now skips it (uic) and ramps the supply over 100 ps.

### Pumps idle for 40 ns after the PFD enable

In the first transistor loop (loop bench, tt, schematic) vctrl stayed flat for about 40 ns after the PFDs were enabled at 12 ns, while the phase error grew, so the loop had not settled at the step. The bias generator takes about 30 ns from power-up to its final current. The bench now releases fb_reset at 32 ns and enables the PFDs at 36 ns.

### Static phase error of 33 ps

The same run locked with all four detectors at -32.7 ps (V leading), against the specification's 30 ps. A charge-balance run of detector and pumps alone, with identical R and V paths, delivered 0.19 fC of net UP charge per comparison at zero phase error, so the loop let V lead until the DN pulses cancelled it. The cause is charge sharing at the pumps' switched source nodes (charge_pump below). It is not fixed yet, and the row stands on signoff/pending.

### Time step too small at the PFD enable

With the supply behind 0.1 Ohm, a loop run at tt stopped with "timestep too small" on node vdd at 36 ns, just after the PFD enables. With the supply applied directly the same deck ran through (checked to 60 ns), and the loop bench now does so.

### Time step collapse with 4 ps steps

With the loop's time step capped at 4 ps to halve its run time, the whole run at tt stopped with "timestep too small" at 141 ns, just after the reference step, and a run at ff_cold stopped at 42.5 ns, just after the PFD enable (loop bench, schematic). A 2 ps cap ran through both points, so the loop bench takes 2 ps steps at every corner and a whole run takes about 40 minutes a corner.

### Whole transistor loop over its time in CI

In the whole sign-off run the loop bench (563 transistors, 2 ps steps, 360 ns) had not finished after 60 minutes at any corner with eight simulations sharing the machine, so the loop rows had no figure. The bench now runs the specification's two runs in its place. The settling run has the ring and the feedback divider as behavioural blocks fitted to the transistor ring measured in the same bench run (11 points over 0.3 to 0.7 VDD, two of them from secant steps onto the lock voltage), with the other 401 transistors kept. Then ten reference cycles run on transistors alone, started from the settled vctrl, Cz and phase. Both runs start with the bias generator, the pumps, the PFDs, pump_logic and the filter's preset logic at their operating point and vctrl at the lock voltage, which removes the 36 ns bias start-up and the acquisition from the simulated time.

### Fitted d_osc stalls the time step

With the ring as an XSPICE d_osc, the settling run stopped with "timestep too small ... cause unrecorded" at 57.3 ns with a 5 ps step limit, at 1.06 ns with 10 ps and at 256 ns with 3 ps (loop bench, tt and ff_cold, schematic); `.options minbreak=1e-14` did not move it. At every analog time point d_osc predicts its next edge from the present frequency and queues it as an event, and only equal times are merged, so a control voltage that moves between points leaves queued edges a few yoctoseconds apart. The oscillator and the divide-by-12 are now one quadrature pair at the divided frequency (two 1 pF capacitors and two B-sources whose gain is 2 pi f(vctrl)/12 from the fitted table), with clk_fb taken through a tanh of its in-phase state. It has no events, and the trapezoidal rule's frequency error on it is below 5 ppm at 5 ps steps.

### Pumps idle for 15 ns after a start with uic

With uic and .ic on the pump and bias nodes, the settling run at tt still left the pumps idle for about 15 ns after the PFD enable, and in one run the loop never recovered (1.1 ns of phase error after 300 ns). At the first time point gp and gn were at 0.65 and 0.43 V, not at their .ic values of 0.48 and 0.22 V: with uic the OSDI devices start with zero charge, and the logic's outputs glitched UP and DN at the start, which kicked the high-impedance mirror gates. The runs now solve an operating point with the same .ic held (no uic), from a start-up run of the detector, pumps, filter and bias alone, and the pumps act from the first enabled comparison.

### Singular matrix in the operating point at ss_hot and ff_cold

That operating point printed "Warning: singular matrix" on the BSIM-CMG thermal node of a PFD device on its first Newton attempt at ss_hot and ff_cold, and dynamic gmin stepping then completed. benches/ngspice.py counted the warning as fatal. It now passes a singular-matrix warning that comes before a completed gmin stepping, and still fails on one anywhere else (tests/test_ngspice_log.py).

### Settling run at ff_cold needs 3 ps steps

With a 5 ps limit, the settling run at ff_cold stopped with "timestep too small" at 1.11 ns, on the first reference edge (loop bench, ff_cold, schematic). tt and ss_hot run at 5 ps, and ff_cold at 3 ps. At tt the two limits gave static phase errors of -30.1 and -30.9 ps and drifts of 0.05 and 0.06 ps over the hold.

## ring_vco

### Ring too slow at twice minimum length

With every ring device at l = 40 nm, band 0 ran at only 4.9 to 5.5 GHz over the control range (schematic, tt), well short of the 7 GHz or more that the band plan needs at its top. The inverters and the cross-coupled pairs went to l = 20 nm. Only the control footer stays at 40 nm, since it carries the tuning and its flicker noise goes straight into frequency.

### Binary bank gave unequal band steps

With capacitors in exact 1:2:4:8 ratio and switch fins in the same ratio, the period steps of the four bits came out as 1 : 2.4 : 5.5 : 11.8 (osc sweep, schematic, tt). The drain capacitance of an off switch does not scale with its fins, so the small bits lose more of their capacitor than the large ones. Adjacent bands then differed by 16 to 47 ps in period, and the widest gaps set the overlap. The capacitors were trimmed until every bit gives the same period step per unit of weight, to within about 5%.

### Operating point fails with the real divider and bias generator

With feedback_divider, bias_gen and out_buffer in the deck, the operating point failed after gmin and source stepping. Even where it converged, gmin stepping printed a singular-matrix warning on a BSIM-CMG thermal node, which the log check rightly treats as an error. The osc bench now skips the operating point (uic). The ring nodes start from an initial condition and the filter capacitor from an ic that is altered with each control level, so the control voltage is right from the first step.

### Time step collapses on the slow bands

From an equal-node start at band 15, the transient stopped with a time step of 1e-23 s and "trouble with node vctrl" once the step was allowed to grow to 10 ps. A limit of 5 ps or less ran cleanly, so the bench caps the step at 4 ps.

### Band 0 and band 1 overlap too little at ss_hot

The first bank gave 23.9% spans at ss_hot and a 21% period step from band 0 to band 1, so that pair overlapped by only 19.8% of a span (osc, schematic, ss_hot). The bank step grows with cap_scale at ss_hot while the fixed node capacitance does not. The unit capacitor was cut by 10% and the fixed footer lengthened from 20 to 26 nm to widen the span, after which the pair overlapped by 35% (osc, schematic, ss_hot).

### Low end at ff_cold short of its margin

After that cut, the slowest band at ff_cold started at 2.92 GHz (osc, schematic, ff_cold), which leaves 3.2 GHz only 9.5% inside the range against the 10% we keep at both ends. The bank capacitors went up by 3%, which costs about 2 points of overlap at ss_hot and moves the low end at ff_cold down by about 2%.

## charge_pump

### UP current collapses at the top of the range at ss_hot

With 32-fin output stacks and cascode gates from a diode at six times the cascode density, pump 1 at code 63 with x2 (about 52 uA) lost 7.4% of its UP current at 0.65 VDD in pump_match at ss_hot. At that density the mirror sits in moderate inversion, so the density ratio put 0.16 V across the mirror and left the cascode about 55 mV of the 0.23 V that the UP stack has there. Every stack was doubled to 64 output fins (about 1 uA per fin at the largest current) and the cascode bias ratio was cut to four, which brought the worst mismatch at ss_hot to 3.4% (schematic).

### DAC current per code drifts with the code

Without cascodes the DAC bit drains sit on gp, which moves by about 80 mV from code 8 to code 63 x2, and the per-code current changed by up to 6.8% at tt (pump_match, schematic). Each bit now has its own cascode on pb1, and the bias_gen reference is a full copy of one bit, which holds the code error to 1.7% at tt and 3.0% at ss_hot. The remaining error at ss_hot is the leakage of the bits that are off, which is largest at code 8.

### Low-leakage DAC switches break convergence at ff_cold

The DAC bit switches were tried as nmos_rvt to cut the off-bit leakage at 125 C. At ff_cold the nodes between an off rvt switch and its bit device are almost without conductance, and the operating point ended in NaN node voltages. The switches are nmos_lvt again and the leakage is accepted as code error.

### Switched source nodes give the pumps a net UP charge

With R and V from identical paths and vctrl held at 0.5 VDD, pump 1 at code 15 delivered 0.68 fC of UP and 0.48 fC of DN charge per comparison at zero delay, against 0.29 fC for 7.5 uA over the 38 ps reset pulse (charge-balance run, tt, schematic). About three quarters of each comes after the pulse, because the open source switch leaves the mirror draining up_s and up_m (or charging dn_s and dn_m) through the cascode into out for the whole 1.25 ns, and the UP gate edge kicks up_s about 50 mV above VDD. The 0.19 fC difference is what the loop cancels by letting V lead R by 33 ps (loop, tt, N = 12, code 15, schematic). It is not fixed yet.

### DN switch gate driven without a buffer

The DN switch gate hangs straight on pump_logic, so dn1 peaks at 0.58 V while up1 reaches VDD. Two 4-fin inverters in front of it gave a full-swing gate but moved the net charge by less than 1% (charge-balance run, tt, schematic), since the recharge tails dominate, so they were not kept.

### Current steering lost most of the detector gain

With the mirror running all the time, an output switch at its drain and a dump switch to the opposite rail through a copy of the cascode, the net charge at zero delay fell to -0.02 fC per comparison. The charge slope fell to 0.0016 fC per ps, as if the pump gave 1.6 uA instead of 7.5 uA, and the zero crossing moved to +14 ps (detector_offset, tt, schematic). The node between the output switch and the cascode floats down between pulses, so a 40 ps pulse ends before the output current reaches 2 uA. The change was reverted. A steered pump needs its switches at the cascode drain and a buffer that holds the dump node at vctrl.

### Output switch opening before the dump switch closed

In the first steered version the UP output switch opened one inverter before its dump switch closed. The mirror had no path for a few picoseconds, and the gate edge kicked up_m to 0.75 V and sent a 37 uA spike into out (charge-balance run, tt, schematic). Driving each dump switch one inverter ahead of its output switch removed the spike.

## bias_gen

### Error amplifier offset at ss_hot

The first amplifier had a pmos input pair at 0.35 VDD and an nmos mirror load. Its output sat near 0.35 V while the load diode sat near 0.2 V, and the low gain turned that imbalance into a 15 mV offset at ss_hot, so the unit current was 6.5% high. The amplifier now has an nmos slvt pair at 0.5 VDD with a pmos load, so the output and the load diode are both one pmos gate below vdd. The offset is now under 3 mV at every corner (operating point, schematic).

### Slow start-up at ff_cold

With 1 pF on pg the amplifier slewed pg down at about 5 mV/ns, and the master current had still not settled 70 ns after the supply was up at ff_cold. The compensation capacitor is now 0.2 pF, which keeps the second pole at the Rs node well above the loop crossover.

### Start-up transients end in NaN at large time steps

At ff_cold, start-up runs with both pumps loaded failed with "timestep too small" and NaN node voltages at a random time once the time step grew to 0.2 ns. A DC operating point with the supply up did not converge either. The BSIM-CMG model used through OSDI has no voltage limiting, so a large predicted step can reach a bias where it returns NaN. The pump_match testbench therefore ramps the supply and every input from zero over 20 ns and uses first-order integration with a 50 ps step limit, and no failure has been seen since.

## loop_filter

### Preset slower than 50 ns at ss_hot

With 24-fin level switches, the preset from 0.35 to 0.65 VDD took 56.7 ns to bring Cz within 1 mV of its level at ss_hot (transient of bias_gen and loop_filter, schematic). The level switches were doubled to 48 fins, and the same step now takes 40.8 ns at ss_hot. The drift of Cz after release stays under 0.5 nA equivalent at every corner.

### R bypass above 500 Ohm

With 16 fins a side the R bypass gate measured about 0.83 kOhm at 0.65 VDD at ss_hot (operating point with 10 uA forced into vctrl, schematic). It now has 32 fins a side and measures about 0.43 kOhm there, while the level switches onto Cz measure 0.39 kOhm at most.

### Preset transition fails at 50 ps steps

The switch-over from vp35 to vp65 stopped with "timestep too small" at tt when the step limit was 50 ps. With a 10 ps limit (5 ps at ff_cold) the run completes. The loop runs at 2 ps steps and is not affected.

## pfd

### Operating point of the reset loop

The first deck with four PFDs and pump_logic stopped before the transient, with every node at NaN after gmin and source stepping failed. The reset loop has dynamic nodes and a mid-rail DC solution, so Newton has nothing to hold on to. The benches now ramp the supply from zero over 200 ps, so the operating point is the all-zero state. The false_lock bench also runs with uic, because its .ic on the loop filter put ngspice back into gmin stepping at ss_hot, whose recovered "singular matrix" warning benches/ngspice.py counts as fatal.

### Reset delay too long

The first cut built reset from a NAND, an inverter, a NOR with the enable and a second inverter, seven gates round the loop. Its reset delay was 47 ps at tt and 65 ps at ss_hot (schematic, four PFDs into pump_logic with a stand-in pump load). The retiming flip-flop now takes an inverted en, so its output is an active-high enable that goes straight into one NAND with both_n, and the loop has five gates (38 ps at tt in pfd_dev). Gate delay moves by about 1.8 times between ff_cold and ss_hot, which is more than the 30 to 50 ps window allows, so one end of the corner range lands a few ps outside it.

### Self-oscillation on a half-low input

In the false_lock runs at tt, an enabled PFD gave 40 ps up and dn pulses every 330 ps while its quad_divider was held in reset. With clk high the divider holds q0 at 0.21 V instead of 0 V, the nmos on r conducts, and y_up leaks low through it in about 300 ps. The pfd was left as it is because the input is outside its logic levels, and the pulses stop at the divider's release. The false_lock bench judges the aligned run only after start-up.

### Late V release does not give the second stable state

The retiming flip-flop arms every PFD on its own R falling edge, and with V exactly half a period late the V edge then arrives with that edge and is missed. Releasing the V quad_divider one cycle after the R one therefore makes all four PFDs pump up, which is an acquisition that ends in true lock, if the dividers hold (q0, q90) = (0, 0) cleanly in reset. The false_lock bench releases V one cycle before R instead, so PFD0 and PFD90 meet their V edge first while PFD180 and PFD270 are still held by R. At tt the present dividers, whose q180 and q270 toggle during reset, make the run settle with PFD90 pumping down and the other three pumping up, and the flag fires in both release orders.

## pump_logic

### Overlap threshold too long

With 40 kOhm and 20 fF on the delay node, the flag needed 814 ps of up1 and dn1 together at tt (pfd_dev, schematic), against the intended 600 ps. The RC charge sets most of the threshold, so Rd1 was cut to 30 kOhm, which gives 665 ps at tt.

### Threshold spread over corners

The threshold follows res_scale x cap_scale and the gate speed together, so it runs from 419 ps at ff_cold to 1061 ps at ss_hot (pfd_dev, schematic). That still separates the two cases by a wide margin, since up1 and dn1 overlap for at most 53 ps in lock and for about 2.2 ns in the second stable state. A delay capacitor that does not follow cap_scale would narrow the spread and was not tried.

## ref_buffer

### Duty error and skew close to their limits at ss_hot

The first cut had a 2-fin pmos and 2-fin nmos input inverter and a 2-fin transmission gate in the complement chain. Its input stage tripped below VDD/2, which on the 40 ps reference edge stretched clk by 2.1 to 2.6 ps at every corner, and the transmission gate ran ahead of the inverter it stands in for, so clkb led clk by 1.97 ps (clock_dev, ss_hot, schematic). With a 5-fin pmos over a 4-fin nmos at the input and a 1-fin gate, the duty error is below 0.8 ps and the skew below 0.4 ps at all three corners.

## quad_divider

### Operating point fails with two latches in the deck

The release deck at tt stopped before the transient because gmin stepping, source stepping and the transient operating point all failed. A latch pair has several valid DC states, and Newton wandered between them. The clock benches now ramp the supply from zero over 200 ps, so the operating point is the trivial all-zero state and the latches settle into a state during the ramp. The reference divider is in its normal sequence before the measurement window opens at 3.75 ns.

### Recovered gmin warnings stop the runner

At ss_hot, ngspice prints "Warning: singular matrix" during dynamic gmin stepping even when the step completes, and benches/ngspice.py treats any "singular matrix" line as fatal. The supply ramp above avoids gmin stepping altogether, so no warning is printed.

### delvtrand guard nearly tripped at full gate drive

The mismatch bench first checked that delvtrand=0.05 moves the drain current of a 1-fin device by over 10% with the gate at VDD. It moved it by only 10.6% (quad_skew, tt, schematic), because the device is deep in strong inversion there, so the guard would have failed at some corner for the wrong reason. The check now biases the gate at VDD/2, where the same offset moves the current by over 50% (quad_skew, ss_hot, schematic). Note that a positive delvtrand raises the current of both device types in this model.

### Feedback spacings of 13 ps in 8 of 30 seeds at ss_hot

The first mismatch run at ss_hot gave 22 ps for the feedback divider while the reference divider gave 3.9 ps (quad_skew, ss_hot, schematic). In the bad seeds the first V0 edge sat at 1.35 ns, right after the window opened at 1.2 ns, and the feedback path was still in its first period after power-up, so the spacing was measured on a start-up edge. The window now opens at 3 ns, and the whole sign-off run gave 3.93 ps at ss_hot.

### Mismatch bench over its time

In the whole sign-off run the mismatch bench took 23, 23 and 22 minutes at tt, ss_hot and ff_cold (quad_skew, schematic, eight simulations sharing the machine), and a corner must finish within 15. It ran one 10 ns transient a seed at 2 ps steps. The run now stops at 8.1 ns, 100 ps after the latest the fourth edge after 3 ns can come, and the spacing that closes the chain of four edges is taken on the first edge one period later. This moves no spacing by more than 0.03 ps. With eight simulations on the machine the bench took 11.2 minutes at ff_cold against 13.6 minutes for the old one run beside it. Scaled to the whole run that is about 19 minutes a corner, still over 15. The figures of these runs (schematic, `signoff sim` at tt and ss_hot, the bench's own `--corner` at ff_cold) match the whole run to its printed digits, 2.80, 3.93 and 2.03 ps.

We tried three more ways to shorten it, and none is in the bench:

- Several seeds side by side in one deck, each with its own subckt names and nodes. Six seeds in one deck took 1.3 times as long per seed as six decks of one, and three took 1.05 times (tt, two runs side by side), so each deck still holds one seed.
- Steps of 2.5 ps. Against a 1 ps run at ff_cold they moved the spacings by up to 0.25 ps, alternately up and down around the quadrature, where 2 ps steps stayed within 0.06 ps. The figure rose from 2.03 to 2.23 ps at ff_cold.
- Steps of 3 ps. Five of six seeds at ff_cold stopped with "timestep too small" at a reference edge, and 4 ps steps stopped at tt. Looser tolerances, KLU and a larger gmin stopped at the same time point, and gear at another reference edge. With 10 ps steps at tt, 50 fF on ref_in (the node ngspice names) did not help either.

The feedback side settles for about 3 ns after power-up (its first edges near 2.6 ns are off by up to 1.9 ps at tt), which is over a third of the run and the next place to look.

## feedback_divider

### Divide by 10 and 12 counted 8 and 10 at 11 GHz

The first flop A had its ck pmos at the supply end of the select stack. While ck was high, c fell and the inner stack nodes shared their charge onto xa, which rose to about 0.32 V and let a rise one cycle early (clock_dev, tt, schematic). The ck pmos now sits next to xa, so the inner nodes cannot reach it while ck is high, and every N counts right up to the top of the 20 GHz search grid at all three corners.

### Divide by 12 woke up as divide by 4

Without a reset pulse the three-flop Johnson counter can start in its 2-cycle (a = 1010...), and N = 12 then ran at 4. The loop deck holds fb_reset low from time zero, so this would have shown up there. Flop A now also takes bb.ab, which sends the 010 state to 001 and leaves the normal sequence unchanged, so N = 12 starts up by itself.

### fb duty error 9 ps and skew 13 ps

The toggle latch pulls one side down quickly and lets its keeper pmos raise the other side later, so fb = not tb rose early and fell late. A 1-fin cross-coupled pair behind 4-fin output inverters was too weak to average the two sides (clock_dev, tt, schematic). The latch keepers are now 2 fins and the output pair uses 6-fin drivers with a 6-fin cross-coupled pair, which gives 0.8 ps duty error and 1.0 ps skew with 1 fF of clk_fb load on fb only.

### Marginal release leaves qrst high for up to 2.4 ns

A release of fb_reset about 10 ps before the R0 edge, within about a picosecond of the retiming flop's decision point, held qrst at VDD for 1.69 ns in one run and 2.41 ns in another before it fell. The first V0 edge then came 1.91 ns and 2.53 ns after R0, so the loop would start in the second stable state (release, ss_hot, schematic). At tt a release 9.1 ps before R0 held qrst for 1.09 ns and put V0 1.27 ns after R0 (release, tt, schematic). At ff_cold a release within 0.18 ps of the decision point held qrst for 1.43 ns and put V0 1.68 ns after R0 (a longer bisection run of the release bench's decks, ff_cold, schematic), while the bench's own six bisections came no closer than 0.7 ps and gave 0.85 ns. At the slow and cold crossing V0 came 2.47 ns from R0 (release, ss_hot at -40 C, schematic). Every release in the sweep more than 5 ps from the decision point, including the one launched on the falling clk_ref edge, gave V0 0.22 to 0.24 ns after R0.

The cause is the flop itself, a TSPC stage without keepers. In the ss_hot run with qrst 2.41 ns late, the R0 edge cut off the first stage's pull-up while rx had reached only 0.09 V. rx then floated near 0.1 V, so the second stage's dynamic node ry discharged through a device in weak inversion, from 0.69 V to 0.31 V over 2.4 ns, and qrst fell when ry crossed the third stage's threshold. Nothing regenerates these nodes while R0 is high, so qrst can leave reset anywhere in the 2.5 ns high phase, from a window of release times about a picosecond wide. The falling-edge launch keeps the logic's release 1.25 ns from this window, but it does not meet the test of a release swept across the R0 edge. A second retiming stage on R0 would also do, but it adds one R0 period (5 ns) to the release, and the loop bench's release timing and its behavioural divider would have to move with it.

The retiming stage is now a static master-slave flop, still on one R0 edge. R0 is buffered into r0b and r0i inside the cell by a 2-fin inverter, so R0 keeps its load of four gate fins, and fb_reset keeps its two 1-fin gates. The master is a clocked inverter into a cross-coupled pair of 2-fin inverters that closes as R0 rises, so a release at the decision point leaves m near its trip point and the pair regenerates it. The slave is a clocked inverter with a 1-fin keeper for the low phase of R0, and the 2-fin qrst driver is unchanged. fb_reset high also sets both latches directly, so the reset now asserts without waiting for R0, and only the release is retimed. The loop bench's behavioural divider (one d_dff on R0) still describes the release.

| Run (release, schematic) | Worst V0 from R0 | Decision point from R0 | Latest qrst fall from R0 | Run time |
|---|---|---|---|---|
| tt | 0.230 ns | -22.9 ps | 37 ps | 6.9 min |
| ss_hot | 0.240 ns | -31.4 ps | 52 ps | 7.2 min |
| ff_cold | 0.224 ns | -17.3 ps | 29 ps | 6.5 min |
| ss_hot at -40 C | 0.235 ns | -25.7 ps | 44 ps | 7.0 min |

The latest qrst fall in each run comes from the bisection's release nearest the decision point, 0.3 to 0.4 ps before it. The row release_aligned is met at every corner run. With the flop in the deck, quad_skew gave 3.97 ps at ss_hot against 3.93 ps before (2.40 ps on the feedback side), and osc at ff_cold gave 2.85 to 10.73 GHz with a least overlap of 80.8%, the same as before (schematic).

A longer bisection of the ss_hot decks came within 3 fs of the decision point. qrst then fell 70 ps after R0, against 46 ps for a release 50 ps early, and V0 still came 0.239 ns after R0 (release decks, ss_hot, schematic). Each halving of the distance added about 2.7 ps, a time constant near 4 ps, so holding qrst for even 1 ns would take a release within about 1e-100 ps of the decision point.

### Static retiming flop came up in reset with fb_reset low

The first static flop met release_aligned in all four release runs (V0 0.224 to 0.240 ns after R0), but it came up in reset whenever R0 was already high at power-up. Both master nodes start at zero, the master's forward inverter outruns its stacked keeper and leaves m at the reset level, and the open slave copies it. With fb_reset tied low the feedback divider then waited for the first clean R0 edge, 5.06 ns after power-up in seed 4, while the mismatch bench expects it to run from power-up, so V270 had no edge in the window that closes at 8.1 ns (quad_skew, ss_hot, schematic). The stored polarity was turned over, so that both power-up races now end released, and fb_reset sets m and s through a pmos each, with a series nmos in each keeper so that the set never fights it. The flop now comes up in reset with fb_reset high and released with it low, and seed 4 ran from power-up with V0 at 3.85 ns (quad_skew deck of seed 4, ss_hot, schematic).

## out_buffer

### Duty error of 2.9% at ss_hot

A three-stage inverting buffer (2, 6 and 20/18 fins) moved the duty of its 4.8 GHz input by 2.4% at ss_hot, because the odd stage leaves one rise-fall difference uncancelled and the pmos loses more strength than the nmos at 125 C (clock_dev, ss_hot, schematic). The buffer now has four stages, so the rise and fall differences cancel in pairs, and its last pmos is 30 fins against 28 for the nmos.

## Measurement code and tables

### Device vectors not found in the gm/ID deck

The first gm/ID run stopped with "no such vector" for every device. The instance names were built by putting N in front of a name that already started with the device letter, so the deck held Nnn_l20_f1 while the saved vectors asked for @nn_l20_f1. The device name is now the instance name itself, and the vector names are made from it.

### DC sweep stops short of VDD

At ss_hot (0.665 V) and ff_cold (0.735 V) the supply is not a whole number of 25 mV steps, and ngspice ends the sweep at the last whole step below VDD. The tables then missed the top of the gate range, which is where switches are sized. A second one-point sweep at VDD is now appended, and the table script fails if a sweep does not end at VDD.

### Gate capacitance read as intrinsic only

The first tables labelled cgg as intrinsic plus overlap and listed the fringe separately as if it were extra. At VGS = 0 the reported cgg equals cgsext + cgdext to four digits, and in the operating point cgg is cggi + cgsext + cgdext, so cgg is already the total. The table comment now says so, and cg_fringe is kept as a separate column for reference only.
