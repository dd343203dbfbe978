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

The same run locked with all four detectors at -32.7 ps (V leading), against the specification's 30 ps. A charge-balance run of detector and pumps alone, with identical R and V paths, delivered 0.19 fC of net UP charge per comparison at zero phase error, so the loop let V lead until the DN pulses cancelled it. The cause is charge sharing at the pumps' switched source nodes (charge_pump below). The pumps now steer their currents at the cascode drains (charge_pump below), and detector_offset reads 3.3, 9.5 and 3.3 ps at tt, ss_hot and ff_cold (schematic). With the reference holds added and a 0.75 uA unit, the loop bench at tt trimmed code 41 at 7.17 GHz/V and gave 0.85 ps in the settling run and 1.67 ps in the transistor run (schematic).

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

### Model fitted from DC pump currents runs ahead of the loop

With the pumps' DC currents at code 17 (8.86 uA UP, 8.99 uA DN), the model runs ahead of the settling run at tt (loop bench, tt, schematic). From a start 107 ps above the settled value, the run is at 76 ps one 200 MHz period later and the model at 69 ps, the run undershoots by 17.5 ps and the model by 15 ps, and the run's tail is slower. The comparison reads 7.6% of the step, and 11% for the ten transistor cycles. The transistor run's own correction is 0.83 of four pulses of the code current, and with the model's pump currents scaled by 0.83 both comparisons fall to about 2%. The pumps deliver less charge in their 40 to 100 ps pulses than their DC current gives. The model now takes pump 1's gain from the charge per comparison against the V delay at the trimmed codes and the lock voltage (doc/model.md, Detector gain from pulses), and the loop bench measures it at its own code.

### Transistor ring faster in the loop than its fitted table

With the PFDs off, the transistor ring inside hueds_core runs 0.12% (tt) and 0.13% (ss_hot) faster than the ring fit's table at the same vctrl (loop bench, transistor run, schematic). The loop has to pull that offset in during the ten cycles: at ss_hot the run's first period lay only 5 ps from its settled value, and its phase then ran 24 ps the other way. A model started on the table as fitted misses this and reads 30% at tt and 49% at ss_hot. The comparison now scales the model's table to the frequency that the run shows while its PFDs are off, read against the table along the run's own vctrl (290 nA of leakage at ss_hot moves vctrl by 0.3 mV in that window), and takes each comparison as a share of the run's largest excursion rather than of its first period. The cause of the offset itself is not found yet.

### Loop bench stopped at ss_hot on the pumps' bit sum

With the pump currents taken from benches/blocks.py, the loop bench stopped at ss_hot on the fit's own check: code 15 gave 6.36 uA UP against 6.73 uA from the sum of its bits, over the fit's 5% (loop bench, ss_hot, schematic). The loop runs one code, so its comparison now measures both pumps at that code whole, with vctrl held at the lock voltage. A first deck that turned UP off and DN on in one transient stopped with "timestep too small" at the DN edge at ss_hot, so each side has a transient of its own from the pumps' operating point.

### Settling run stalled at 5 ps with the steered pumps

With the steered pumps and their reference holds, the settling run at tt stopped with "timestep too small ... cause unrecorded" at 18.18 ns, on the first comparison where pump 1 had UP and DN high together (loop bench, tt, schematic). A copy of the same deck with a 4 ps limit ran past that point to 24 ns, so the settling run now takes 4 ps steps at tt and ss_hot, which costs about a quarter more time in that run.

### Loop with the steered pumps does not settle at ff_cold

With the steered pumps, the settling run at ff_cold overshot to -59 ps after the 80 ps start (the model fitted to the same blocks went to -13 ps) and then wandered by about 5 ps with a period near 30 ns until the end of the hold, so the phase drifted 3.1 ps over the 40 ns hold and the loop read unlocked (loop bench in the whole sign-off run of a127930, ff_cold, schematic). The transistor run there still counted right and corrected with 1.12 of four pulses of the code current, and tt and ss_hot locked (drift 0.90 and 0.13 ps). The first-cut pumps locked at ff_cold in the same bench. The wander is slower than the loop's own response, which points at the pumps' reference holds or dump buffer moving the current.

The cause was the reference holds, which oscillated at 3 to 6 GHz (charge_pump, "Reference holds rang at 3 to 6 GHz"). With the holds compensated anew, the settling run at ff_cold follows the model fitted to the same blocks. Its deepest point was -15.6 ps against -13.6 ps in the model, both were within 0.5 ps of their settled means by 124 ns, and the settling run read locked with 0.34 ps of drift over the hold and 0.36 ps of static phase error. The transistor run counted right and corrected with a gain ratio of 0.88, with a static phase error of -2.0 ps and a spur of -64.7 dBc, and the model error was 9.3% (loop bench, ff_cold, schematic, 27 minutes).

### Settling-run lock at tt depends on where the hold falls

To shorten the settling run, it was started with V 40 ps late and held once the linear loop's R Cz tail from that error drifted by at most 0.3 ps over a hold (151 ns at tt, 187 ns at ss_hot, 108 ns at ff_cold, against 184, 266 and 120 ns of 3.6 R Cz). At ss_hot it held 0.25 ps, and the figures of the rows stayed where they were (locked, 2.47 against 2.49 ps, -71.1 dBc, 0.796 mW, 12.1% against 12.1%). At tt it drifted 1.83 ps and read unlocked, where main's bench had read 0.90 ps (loop bench, tt and ss_hot, schematic). The tail is not the cause. In both runs the phase at tt wanders about the model's response by 1 to 4 ps with a period of 35 to 50 ns, and vctrl - Cz, which carries the pumps' net charge, shows bursts of DN charge (about -0.37 mV over 5 ns at 100 and 135 ns in the shorter run) between quieter stretches. Over 40 ns windows ending between 160 and 236 ns, main's run drifts from 0.28 to 2.67 ps and half the windows read unlocked, so its 0.90 ps comes from where its hold happens to fall. At ss_hot the run follows the model within 0.1 ps late in the response. The wander is the ff_cold one above, smaller, and the pump note on the 2.7 GHz oscillation (charge_pump) gives its likely cause. Until it is gone the tt lock row stands on the pumps, whatever the settling time.

### Settling run at ff_cold stalled with a 40 ps start

With the same shorter plan, the settling run at ff_cold stopped with "timestep too small ... cause unrecorded" at 36.84 ns with its 3 ps limit, just after V180 rose 46 ps ahead of R180 (loop bench, ff_cold, schematic). Main's run, started 80 ps late, passes that time on another trajectory and runs to its end. The bench therefore keeps the 80 ps start and 3.6 R Cz (at least 120 ns) until the pumps settle at tt and the time step holds at ff_cold.

### Transistor run started from a bias off its operating point

The transistor run took its start from a second operating-point run of the whole core with 20 ps steps, while the settling run took it from the quiet cells alone with 50 ps steps. At tt the two disagreed by up to 85 mV on the pump and bias nodes (rd_up 0.294 V against 0.379 V at out, pb1 0.238 V against 0.297 V), because with 20 ps steps those nodes oscillate and the run read them at one instant of the oscillation (charge_pump below). When the transistor run took the quiet cells from the settling run's operating point and only the ring, divider and output buffer from a run of their own, its correction at tt went from 0.815 to 0.770 of four code pulses, its balance point from +0.90 to -3.64 ps, its 200 MHz spur from -60.7 to -65.5 dBc and its model comparison from 14.4 to 12.1%, with the settling run unchanged (loop bench, tt, schematic). At ss_hot the two operating points agreed and the figures held within 0.02 ps and 0.1 dB. At ff_cold the balance point went from -14.6 to -2.66 ps, the correction from 1.12 to 1.28 and the largest spur from -60.3 to -51.3 dBc (loop bench, ff_cold, schematic). Both runs now start from the same operating point, and the ring-side run takes 20 to 30 s where the whole core took 1.5 to 3 minutes. With the oscillation in the pumps the transistor run's figures at tt still depend on its phase, so the moves above are not a measure of the loop.

### Ramped band table too coarse for the fitted oscillator

To save the nine static points of the loop bench's ring table, the ramp of the model bench's band table (one transient a band, every cycle a point) was read against them for the loop's band. At the nine control voltages the ramp read from 65 ppm high to 1110 ppm low at tt, 120 to 840 ppm low at ss_hot and from 120 ppm high to 1220 ppm low at ff_cold, with a ripple of several hundred ppm from one level to the next (model and loop bench files of the whole sign-off run of a127930, schematic). Both trimmed codes agreed, but beside the two static secant points such a table puts a kink of a few percent in the fitted oscillator's gain at the lock point. The loop bench keeps its static points.

### Spur read from a window still correcting its start

The transistor run started 40 ps off and read the spur from its last four 200 MHz periods through a cubic carrier trend. On its tt waveform in the sign-off run of c62c5e5 the same edges read -58, -63, -68 and -71 dBc at 200 MHz for trends of order 1 to 4, so the printed -67.4 dBc came from the choice of trend. The loop is still correcting its start in that window, and 20 ns holds only four periods of 200 MHz. The spur now comes from the settling run's 40 ns hold, read from the fitted oscillator's own phase with the carrier's line alone, and the measurement refuses a window in which a cubic carrier trend bends more than 0.25 ps from the line. The settling run carries the transistor run's mismatch draw on the clock path and both pumps (the divider is behavioural there). On the transistor run's window of the loop bench at tt after the change, the trend orders read -50.7, -70.0, -62.4 and -62.9 dBc at 200 MHz and the carrier bends 6.4 ps, while the settling hold bends 0.05 ps and reads -62.8, -83.7 and -75.4 dBc at 200, 400 and 800 MHz, where the vctrl ripple through the table's local gain gives -63.3, -82.2 and -76.8 dBc (loop bench, tt, schematic, with pump 1's DC current standing in for the model's pulse gain).

### Loop bench over its time with the third ring and the pulse run

With the third ring, the pump mismatch in the draw and the pulse run, the loop bench took 46 minutes at tt and 53 at ff_cold against its 30-minute time-out (loop bench run alone through python3 -m benches.loop, machine shared by about nine runs, schematic). The settling run held the 4 ps limit for all of its 60,189 points at tt and took 17 minutes, the two transistor runs 15 minutes and the pulse run 4.5 (8 at ff_cold, at 2 ps). A 20 ns slice of the same settling deck ran at 15.9 ms a point with the machine nearly idle against 17.4 ms in the loaded run, so sharing the machine is not the cause. The pulse run now reads only the three delays within 20 ps that its gain is taken over, and the settling run is 3.0 R Cz time constants instead of 3.6, since the 3.6 were sized for a 170 ps error and the run starts 80 ps off. Both together take about 4.5 minutes off. The time-out is 60 minutes, over the 30 minutes a corner that we aim at. Shorter settling from a smaller start error stalled at ff_cold before (the 40 ps note above), and 3 ps steps in the transistor runs are untried, so neither was taken.

### Loop bench still over 20 minutes with the step trials

The settling run held its step limit at nearly every point (52,370 points over 206 ns at tt), so the bench was tried with larger limits. On the ff_cold settling deck of the sign-off run of 3178280, 6 and 10 ps stopped with "timestep too small" on the first reference edge (1.03 ns) and 4 ps at 16.9 ns on node pump_code0, while 3 ps runs through. Gear, KLU, itl4=100, trtol=1000, a larger abstol, rshunt, extra breakpoints every 10 ps over each reference edge, an initial state on the retiming flip-flop and a 20 fF pad on ref_in all failed at the same or an earlier point, and the failing step fails again down to the minimum step, so error control gets no chance to refine. On the ff_cold transistor deck 3 ps stopped at 11.3 ns on node ref_in, before the PFD enable, and 2.5 ps ran through 20 ns. The transistor runs now take 2.5 ps steps. The settling span cannot be cut either. Read from the same run's waveforms with the hold ending earlier, the carrier bends by more than the measurement's 0.25 ps in every hold ending before 192 ns at tt and 152 ns at ff_cold (206 and 172 ns now). At ss_hot the hold reads unlocked until 152 ns, and the static phase error is still rising there (10.7 ps at 172 ns against 12.1 ps at 273 ns). The bias start-up runs still move by up to 30 mV at 110 of their 150 ns at ss_hot, so they stay too.

With the transistor runs at 2.5 ps, KLU for the .ic operating point and the ring table over 0.35 to 0.65 VDD, the bench took 35 minutes at ff_cold with the machine shared by about six runs (loop bench, ff_cold, schematic). The settling run's figures did not move. The transistor ring ran 0.021% slower against the fitted table (the trapezoidal rule's phase error is about (2 pi f h)^2/12, 0.03% at 2 ps and 0.05% at 2.5 ps, and the ring table takes 2.6 ps steps), so the comparison with the unscaled table went from 29.5 to 22.2%, the model error from 3.29 to 2.97% and the balance point from 5.96 to 5.53 ps. The R spacings of the free-running part moved by up to 0.24 ps. At tt the bench took 32 minutes, the settling run's figures again held, and the transistor comparison went from 3.29 to 4.33% (largest difference 1.01 to 1.38 ps), the comparison with the unscaled table from 27.9 to 20.9% and the balance point from 6.03 to 5.84 ps (loop bench, tt, schematic).

### Loop bench over its 12-minute budget

Run with its decks in sequence, the loop bench of e7b9b3e took 15.8 CPU-minutes at tt (949 s, schematic, machine shared by up to six other runs), against the 12 minutes a corner of the architecture's bench table. The settling run took 361 s for its 206 ns (80 ps start, 3.0 R Cz, 40 ns hold) and the transistor runs 341 s (16 ns free-running and 40 ns at 2.5 ps). The ring fit, the pump, detector and pulse runs and the two operating points took the other 231 s. Every loop run spent 12 ns before its PFD enable, and its free-running twin ran 16 ns.

We first tried the review's lever alone, a smaller start error from the settled vctrl and Cz. In the model fitted at tt (tests/cases), a 30 ps step from the lock voltage still leaves an R Cz tail, and every 200 MHz period lies within 0.2 ps of the settled phase only 173 ns after the enable. The tail follows the excursion, wherever vctrl starts. With vctrl and Cz started 0.35 mV below the lock voltage the model leaves that pole out of its response, and the same 30 ps settle within 0.2 ps in 58 ns. The offset has to match the excursion, since 20% off doubles that time at tt and ss_hot, and the run's own static phase error (6 to 11 ps) is not known before it runs. The ten transistor cycles therefore run first, and their balance point places the settling run's start.

The bench now works as follows:
- It runs one ngspice deck at a time.
- The pumps are read at the loop's code alone, with x2 and without, and the leakage at the same code. The model's pump tables hold that code only.
- The PFD reset delay is the mean UP and DN width in the pulse run's zero-delay window, where R and V come from two equal clock paths, so the detector run is gone (39.05 ps from the detector run and 39.29 ps from the pulse run at tt).
- The ring table holds 0.35, 0.45, 0.50, 0.55 and 0.65 VDD, each read over six periods, beside the two secant points.
- The divider leaves reset on the first R0 edge, so the reference step, the PFD enable (7 ns) and the end of the free-running runs (10.5 ns) come 5 ns earlier.
- The ten transistor cycles start from the lock voltage with V 40 ps late. The settling run starts 30 ps beyond their balance point, with vctrl and Cz off the lock voltage by the offset that the model fitted in the same bench run gives for that excursion. It holds once the model's response lies within 0.5 ps of its settled phase, plus one period for the enable's spread over the detectors, and never before one R Cz after the enable.

Two slips on the way are worth keeping. With the release moved before the first R0 edge, the fitted divider's retiming flip-flop started out of reset, so the V quadrature divider of the settling run ran free from the operating point, and at ff_cold the free-running error read -1650 ps and the bench refused the 1686 ps step. The flip-flop now starts in reset, as the cell does with fb_reset high in its operating point. A free-running window from 1.5 ns also held only one R270 edge, so the window now starts at the first R0 edge, and the comparison's ring frequency is read from 3 ns on, past the divider's first edges.

The first ss_hot run held after the model's settle alone (50 ns). The run fell from its 30 ps start to 9.9 ps, 1.6 ps under its hold mean of 11.5 ps, and came back over the next 30 ns, so the carrier bent 0.44 ps over the hold and the bench refused the spur (loop bench, ss_hot, schematic). The offset cancels the R Cz pole only as far as the model matches the transistors (the transistor correction is 0.97 of the model's pulse gain at ss_hot) and the start matches its estimate, which takes the transistor run's balance point for the settling run's own (10.01 against 11.44 ps at ss_hot). The hold now starts one R Cz after the enable at least, which moves it from 50 to 70 ns at ss_hot and leaves tt (50 ns) and ff_cold (65 ns) as they were.

The figures held (loop bench, schematic, e7b9b3e in its whole sign-off run against this branch run alone, tt and ff_cold before the R Cz floor, which leaves their holds where they were):

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Locked, drift over the hold | 1, 0.06 and 0.00 ps | 1, 0.20 and 0.14 ps | 1, 0.02 and 0.08 ps |
| Static phase error | 7.17 and 7.28 ps | 10.95 and 11.44 ps | 6.03 and 5.98 ps |
| Largest spur | -62.4 and -63.2 dBc | -62.6 and -62.9 dBc | -65.6 and -63.7 dBc |
| Power | 1.31 and 1.31 mW | | |
| Model error | 4.3 and 5.3% | 7.0 and 9.6% | 3.2 and 3.1% |

We hold the static phase error to 0.5 ps, the spur to 3 dB and the model error to 3 points of the e7b9b3e values. The spur comes from one 40 ns hold of one mismatch draw, and the hold now falls at another time after another start, so its 200 MHz line moves by a dB or two. The model error at tt is now the transistor run's, whose excursion fell from 31 to 24 ps with the start taken from zero instead of from the settling run's static phase error, while the largest difference stayed near 1.3 ps. At ss_hot the settling run still falls 1.6 ps under its settled phase 45 ns after the enable where the model does not, and that 2.8 ps difference on a 29 ps excursion gives 9.6%, against 7.0% on the 80 ps start. In every settling run the 10 ns means of the phase error over the hold lie within 0.1 ps of the hold's mean, and Cz moves by at most 0.02 mV over the hold (settling waveform and response CSV of each run folder).

| CPU-minutes a corner | tt | ss_hot | ff_cold |
|---|---|---|---|
| e7b9b3e, decks in sequence | 15.8 | | |
| This branch | 11.2 | 11.7 | 14.0 |
| Load of the machine during the run | 3 to 4 | 1 to 4 | 6 |

ff_cold misses the 12 minutes with the machine loaded. There its pulse run takes 2.2 minutes at 2 ps, since it must read the model bench's own gain windows, the ten transistor cycles with their free-running part take 4.9, and the settling run takes 4.7 for 112 ns at 3 ps, the step limit that the ff_cold settling deck needs. The bench has not been run with the machine idle.

### Loop bench over 12 minutes at ff_cold run alone

Run alone with its decks in sequence, the loop bench of fdbe222 took 12.6 CPU-minutes at ff_cold (755 s user, 758 s wall, schematic, machine shared with other runs at a load of about 6), with the same figures as the sign-off run of fdbe222 to the last printed digit. Its decks took: settling 240 s, transistor 213 s, pulse_code23_x20 97 s, transistor_free 67 s, settling_free 23 s, pulse_startup 20 s, ring search, secants and table 34 s, the two operating points 30 s, the pump runs 25 s.

The two free-running runs now leave out both pumps and the bias generator (242 of the transistor deck's 759 devices). With the PFDs off the pumps carry only their leakage into vctrl, which moved vctrl by under 1 uV over the settling run's free-running part at every corner (sign-off run of fdbe222). The pump logic stays, so the PFD outputs keep their loads, and so does the filter, so vctrl keeps its own capacitance and the ring's kickback onto it. At ff_cold transistor_free went from 67 to 40 s and settling_free from 23 to 11 s. The transistor run's free-running error moved by 0.008 ps, its ring frequency by 1 ppm and the eight quadrature spacings by at most 0.002 ps (loop bench, ff_cold, schematic, this branch against fdbe222, both run alone).

Four other cuts were tried and not kept:
- A 4 ps step limit on the ff_cold settling deck of this branch stopped with "timestep too small" at 8.16 ns, so ff_cold keeps 3 ps.
- A 3 ps step limit on the ff_cold transistor deck of this branch stopped with "timestep too small" on node ref_in at 1.28 ns, on the first reference edge, so the transistor runs keep 2.5 ps.
- The ring's operating point read earlier than 150 ns moves the feedback divider's leakage-held nodes by 45, 32, 20 and 8 mV at 30, 40, 60 and 100 ns (ff_cold), so the run keeps its 150 ns.
- The comparison reads the ring frequency from three divided-clock edges after 3 ns, and the third falls at 9.39 ns in the settling run's free-running part at every corner, so the free-running runs keep their 10.5 ns.

The settling run's span, its 40 ns hold, its start and the settled check, and the ten transistor cycles at 2.5 ps are unchanged. Both loop runs hold their step limits at nearly every point, so they set the bench's time: 222 s and 198 s of the 689 s at ff_cold. The pulse runs of the pump and detector characterisation take another 125 s there.

We hold every figure to 0.1% of its fdbe222 value, and the model comparisons to 0.05 points. The largest move was the settling comparison at tt, from 3.57 to 3.53%. The figures held (loop bench, schematic, sign-off run of fdbe222 against this branch run alone):

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Locked, drift over the hold | 1 and 1, 0.065 and 0.066 ps | 1 and 1, 0.076 and 0.076 ps | 1 and 1, 0.016 and 0.016 ps |
| Static phase error | 7.79 and 7.79 ps | 12.50 and 12.50 ps | 7.76 and 7.76 ps |
| Largest spur | -66.69 and -66.69 dBc | -61.55 and -61.55 dBc | -56.41 and -56.41 dBc |
| Power | 1.23 and 1.23 mW | | |
| Model error | 4.13 and 4.12% | 6.48 and 6.48% | 5.08 and 5.08% |
| Transistor correction against the pulse gain | 0.946 and 0.946 | 0.992 and 0.992 | 0.969 and 0.969 |
| Transistor run's free-running error | 253.664 and 253.661 ps | 328.885 and 328.882 ps | 245.598 and 245.590 ps |

In every settling run of this branch the 10 ns means of the phase error over the hold and the response CSV match those of fdbe222 to 0.01 ps (at ff_cold 7.735, 7.758, 7.779 and 7.784 ps over a 7.764 ps hold mean, and Cz moves by -0.003 mV over the hold).

| CPU-minutes a corner, run alone | tt | ss_hot | ff_cold |
|---|---|---|---|
| fdbe222 | | | 12.6 (12.6 wall) |
| This branch | 9.9 (9.9 wall) | 9.4 (9.4 wall) | 11.4 (11.5 wall) |

fdbe222 was run alone at ff_cold only. In its sign-off run, eight benches at once, it took 10.9, 11.2 and 12.7 minutes. The runs of this branch shared the machine with other runs at a load of 5 to 7.

The bench misses the 10 minutes that we aim at for ff_cold run alone. The rest of the cut has to come from the pulse runs, or from a settling or transistor run that takes longer steps without stalling.

### Whole sign-off run over its time

The whole `.ci/run` of 3178280 took 103 minutes in CI: its spec stage ran 27 bench-corner jobs of about 518 CPU-minutes in 74 minutes, eight at a time in the order of the rows, and its faults stage ran the model bench again at three corners. Every bench was cut (the notes on each bench's time in this file), and the loop, model, detector_offset and osc benches run their independent decks side by side. In the whole run of 9026647 on a fresh clone the spec stage took 46.6 minutes, the faults stage 14.2 and the whole run 61 minutes (8 cores). The loop bench is the longest job at 41, 44 and 40 minutes at tt, ss_hot and ff_cold, because its settling run cannot take longer steps or a shorter span and its transistor runs need 2.5 ps, and its ff_cold run starts only when the first osc run ends, since the locked rows name osc first. Both of its runs must stay in one bench, because the locked rows lock, static_phase_error, power and model_match take their figures from both. The side-by-side decks do not lower the CPU time, and with eight jobs running the load reached 15 on 8 cores. The run misses the 45 minutes that we aim at and the specification's 30. With the logic, the whole run of 6fdfd84 took 66 minutes: the spec stage 39.6 (loop bench 32, 37 and 34 minutes, model bench 16, 17 and 19 with the logic's cold starts beside its noise runs, logic bench 2), and the faults stage 26.0, most of it the model bench again at three corners for the bandwidth fault.

In the whole `.ci/run` of 31150b9 on a fresh clone, with every bench running one simulation at a time, the spec stage took 15.3 minutes, the faults stage 13.7 and the whole run 29.4 minutes on 8 cores, 132.9 bench-minutes in all (the table in doc/datasheet.md, "Sign-off run time"). The faults stage is the bandwidth fault's model bench at three corners (6.0 to 7.8 minutes each). The model bench (7.4 to 9.6 minutes a corner), quad_skew (4.4 to 4.8), detector_offset (2.5 to 3.1), osc at ff_cold (3.4) and loop at ff_cold (12.7) stay over their budgets a corner, so ci_time stays on signoff/pending.

After a further round of cuts, each bench was timed alone at every corner (the notes on the model, loop, quad_skew, osc and detector_offset benches): loop 9.9, 9.4 and 11.4 minutes, model 6.1, 5.9 and 8.3, quad_skew 3.5, 3.7 and 5.1, osc 1.9, 1.4 and 2.4, detector_offset 2.9, 2.6 and 2.7 at tt, ss_hot and ff_cold. The whole `.ci/run` of 5cda913 on a fresh clone then took 30.2 minutes on 8 cores (spec stage 15.0, faults 14.8) and 136.7 bench-minutes, about as before, because with eight benches at once every bench runs 10 to 25% longer than alone (loop at ff_cold 12.8 minutes, model 9.7). The spec stage is bound by its 112 bench-minutes over 8 cores and by the loop bench at ff_cold, and the faults stage by two model runs. What is left is held by the step limits at which the ASAP7 devices run through the reference edges (2 ps at ff in the pulse, transistor and quadrature decks) and by the device count of each deck, and ci_time stays on signoff/pending.

With the ring noise decks started from the free run's state (about 30 s less a corner in the model bench) and the flow and its layout fault added, the whole `.ci/run` of 54ccbef on a fresh clone took 29.5 minutes on 8 cores (spec stage 16.0, faults 13.1) and 140.6 bench-minutes, of which the flow took 9.3 and its fault 5.7.

The first whole run of that work, on f98d6b2, stopped in pytest: two plant tests drove the fitted tt file at pump code 30, and the file written by `make fit` on the ring with its footer on vctrl holds the pulse gain at code 23 alone, which the model refuses more than four codes away; the rate-ratio test held a known answer to 1e-9 while the leakage moves vctrl in both runs. The tests now take the code from the file and hold the ratio to 1e-7.

### DAC-bit fault no longer caught with the supply in the trim

The planted fault that drew bit 4 of the pump DAC (16 units) with half its fins was not caught in the whole run of 282a79e: with the trim taken from counts at shares of the actual supply, the codes moved to 33, 31, 31 at ss_hot and 29, 28, 29 at ff_cold, code 33 holds no bit 4, and the least bandwidth with the fault was 11.09, 10.58 and 11.26 MHz at tt, ss_hot and ff_cold against the 10 MHz limit (faults stage, model bench, schematic). A fault on one DAC bit moves with every change of the trimmed codes, which this one had already done once. The fault is now a copy slip on the x2 switch of pump 1's UP reference (its gate on vss, as on the dummy above it), which leaves x2 without effect: the model bench read an x2 ratio of 1.00 and a least bandwidth of 7.96 MHz at tt and 7.34 MHz at ss_hot, all in conventional mode (model bench with the patch, standalone), and 7.96, 7.34 and 8.15 MHz at tt, ss_hot and ff_cold in the faults stage of the whole run of 6fdfd84. A slip that halved the DAC unit reference in bias_gen was tried first and stopped the model bench's pump run, whose current at code 8 was still moving after its settle at ss_hot.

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

### Tuning curve steeper at mid-range than its mean

The model bench's band table (nine control levels from one slow vctrl ramp a band, model bench, tt, schematic) shows each band's local gain running from 0.4 to 0.5 of its 0.35 to 0.65 VDD mean at the ends of that range to 1.3 times it at 0.5 VDD. Band 0 has 9.2 GHz/V as its mean and 12.1 GHz/V between 0.45 and 0.5 VDD. The osc bench's slope figure compares the two half-range means with the whole, and for a curve this symmetric they agree within its 10%, so it does not see the bend. The trim measures the mean while the loop locks near the middle, so the trimmed code is 17 where the slope at the lock point asks for 13, and the bandwidth comes out near 18 MHz at tt instead of 14. At ff_cold the same bend gives codes 16 and 17 where the local slope asks for 11 to 13, and bandwidths of 20.1 to 22.0 MHz, above the specification's 20 MHz at every N and mode (model bench, ff_cold, model fitted to the schematic). It is not fixed, and the model bench prints both codes at every N and mode. With the steered pumps and the 2.5 kOhm filter the same trim gives 16.50 to 16.63 MHz at ff_cold, 14.58 to 14.85 MHz at tt and 12.70 to 13.13 MHz at ss_hot, inside the specification's range, with codes of 31 to 33 at ff_cold where the local slope asks for 23 to 25 (model bench, every corner, model fitted to the schematic). The osc bench now takes the local gain between seven levels and reads 38.4, 27.3 and 43.0% at tt, ss_hot and ff_cold, and its tracking margin after calibration is -1.1, -9.9 and -5.1% (osc, schematic). A converter ring took the bend and the drift out but was not kept for its noise. A ring with a degenerated slvt footer in every stage took out the drift and about half the bend (see below), so the bend stays open.

### Phase noise above the ring's share of the jitter budget

The first-cut ring gives L(1 MHz) of -74.3 dBc/Hz at tt (band 3, 0.5 VDD, 4.61 GHz, 55.5 uW) and -71.6 dBc/Hz at ss_hot (band 0, 4.84 GHz, 37.3 uW), against the -82 dBc/Hz that the jitter budget leaves the ring (ring_noise, tt and ss_hot, schematic, an estimate from the ISF and .noise). The thermal part alone is at a figure of merit of -161.9 and -160.8 dBc/Hz, within 3 to 4 dB of the -165 dBc/Hz floor for rings, and the flicker corner is 0.3 to 0.8 MHz, so the topology is sound and the power is what is missing. Scaling every ring device and bank capacitor by k lowers both parts by 10 log k, so k must be at least 6 at tt and 11 at ss_hot before any margin.

### Random jitter over the specification's 4 ps at ss_hot

The model bench's noise estimate gives rj_ps = 4.33 ps at ss_hot, of which the ring takes 4.01 ps (band 0, 4.81 GHz, 37.1 uW, L(1 MHz) of -71.6 dBc/Hz), against 2.86 ps at tt (model bench, ss_hot and tt, model with schematic .noise, an estimate). The loop's 17 MHz bandwidth takes out the ring's noise below it, but the ring line above it is 10 dB over its budget at ss_hot. The ring scaled by 24 for its power, as in the note above, brings its part to 0.95 ps and rj_ps to 1.98 ps at ss_hot (model bench, ss_hot, model with schematic .noise, an estimate).

### Scaled ring ran band 0 at 12.5 GHz

With every ring device and bank capacitor scaled by 16 and the wire loads and taps left as they were, band 0 at 0.5 VDD rose from 6.72 to 12.46 GHz at tt (ring_dev, tt, schematic). The fixed 0.15 fF wire load had been about 46% of a node's capacitance in band 0, so the first cut's speed came from its wiring. The trimmed bank also lost its equal steps, since the trim had made up for the same wire load on the bank nodes (bit 0 gave 31 ps of period against 25 ps per unit for bit 3). The inverters and cross-coupled pairs went to 40 nm, which the speed now allows and which lowers their flicker noise, each node got a fixed load of one n and one p gate per unit of scale (a gate load, so that it does not follow cap_scale), and the bank went back to binary capacitors. Band 0 at 0.65 VDD then sat at 7.93 GHz and the period step per unit was within 6% over the four bits (ring_dev, tt, schematic).

### Local gain off by 13% at ss_hot, and band 0 short of overlap

With the control footer at 4 fins per unit of scale, the fixed footer at 1 fin and 40 nm, and a 0.17 fF unit, the tuning curves bent over at the top: the local gain was 12.8% off its mean at ss_hot and 10.9% at ff_cold, and bands 0 and 1 overlapped by 23.8% at ss_hot (osc, ss_hot and ff_cold, schematic). The control device was strong enough to hand the current limit to the header and the inverters at high vctrl. A stronger fixed footer (1.5 fins) made the bend worse (12.2% at ff_cold, ring_dev). The control footer went down to 3 fins per unit, which straightened the curves to within 3.5%, the fixed footer to 7/8 of a fin per unit, which widened the span at ss_hot from 25 to 29%, and the unit capacitor to 0.16 fF, which brought the band-0 step at ss_hot down to 20%.

### Core start-up run stalled at ff_cold with the scaled ring

The loop bench's start-up run of the whole core, which ramps the supply over 20 ns with the ring's nodes held at its start snapshot, stopped with "timestep too small" on the feedback divider's node s1 at 8.4 ns with the scaled ring (loop, ff_cold, schematic). The first-cut ring had run through at 50 ps steps. With 20 ps steps the same deck ran through and held the divider in reset as it should, so that run now takes 20 ps steps; the start-up run without the ring keeps 50 ps.

### Local gain off by 33% at the slow and cold crossing

At the slow and cold crossing (ss devices at -40 C) the osc bench read band 0 at 5.27, 5.86 and 7.02 GHz at 0.35, 0.5 and 0.65 VDD, so the gain over the lower half of the range is about half that over the upper half, and the local gain is 32.5% from the band's mean against the project row's 10% (make crossings, slow_cold, schematic). The range, overlap and start rows held there (1.22 to 7.02 GHz, 36.6%, both states start). At -40 C the slow devices put the starved stages in weak inversion over the lower part of the control range, where the stage current, and the frequency with it, rises exponentially with vctrl. The trim takes the mean gain between 0.35 and 0.65 VDD, so at this crossing it would read a gain well away from the one at the lock point. It stays open on signoff/pending, and the osc bench's local-gain figure now reads 76.7% there (osc, ss_hot at -40 C, schematic). The converter ring that was tried read 16.6% at the same crossing, in band 1 between 0.35 and 0.40 VDD (osc, ss_hot at -40 C, schematic). The input pair's slvt devices there run at a few microamperes, so their 1/gm adds to the degeneration at the bottom of the range.

### Converter ring too slow with the cross-coupled pair on the rails

The first converter ring starved only the inverters, through 1:4 mirrors of the converter, and left the cross-coupled pairs on the supplies. Band 0 ran at 2.5 to 3.4 GHz over 0.50 to 0.65 VDD, and at 0.35 VDD its edges came too irregularly to measure (development deck with the osc sweep's points, tt, schematic). The starved inverters barely overcame the unstarved pairs, so the pairs were put on each stage's header and footer too.

### Converter ring bent by 22% with 40 nm inverters

With the pairs starved, 40 nm inverters and 1:8 mirrors, band 0 spanned only 6.36 to 7.45 GHz at tt for a 55% change of the converter's current, and the local gain fell from 5.9 GHz/V at 0.40 VDD to 4.1 GHz/V at 0.65 VDD, 22% off its mean (development deck, seven levels, tt, schematic). The inverters' own resistance, not the starving devices, set the stage delay, so the frequency grew only as the 0.37 power of the current. The inverters and cross-coupled pairs went to 20 nm and the fixed gate loads were removed, after which the frequency follows the current and the bank's unit went from 0.16 to 0.128 fF to hold the band step.

### Converter current rose 8.5% hot at the bottom of the range

With I0 from a diode far below its zero-temperature-coefficient point, the ring's bottom rose 7.5% from 25 to 125 C (band 6 at 0.35 VDD, 3.41 to 3.67 GHz) while its top held (development deck, tt at 25 and 125 C, schematic). The converter's DC current at 0.35 VDD rose by the same 8.5% over that step, since the diode's Vgs fell hot. The diode went to about 0.42 V, near its zero point, where the converter's current at 0.5 VDD holds within 1% over -40 to 125 C (DC sweep, tt, schematic).

### Converter noise far above the ring's share of the budget

The converter ring met the slope and tracking rows at tt, ss_hot and ff_cold (osc, schematic: local gain within 6.8, 9.4 and 7.4% of each band's mean, tracking margin 11.1, 11.9 and 12.9%), but its phase noise is far over budget. The ring noise estimate gives L(1 MHz) of -67.8 dBc/Hz at tt (band 3, 0.5 VDD, 5.01 GHz, 662 uW with the converter), against -88.3 for the ring before it. The converter's mirrors and sink, which the estimate puts in its taps group because their gates sit on internal nodes, give -72.9 dBc/Hz thermal and -69.5 flicker, the stage devices only -90.2 (ring_noise, tt, schematic, an estimate). The control current is common to all four stages, so its noise moves the frequency in full, while each stage's own noise is averaged over four, and it is mirrored 1:8 from branches of about 30 uA. A .noise run of the converter with one header mirror (ss_hot, 0.5 VDD, schematic, development deck) puts 54% of the header's noise at 1 MHz in the sink that sets I0 (Nsk, 2 fins at 20 nm, mostly flicker), 29% in the mirror devices Npc, Nmi and Npd, and 7% in the resistors, which the estimate leaves out since it reads transistors only. At ss_hot the estimate did not run: its doubled kicks came out 12% off twice the single kick against its 10% check, and it sizes its kicks from the ring supply's mean current, which then carried the converter's static current too. By the same .noise run, a converter scaled up to 1:1 mirrors would gain about 9 dB for another 1.1 mW, still short. The ring went back to the fixed header and vctrl footer, and the bend and the drift stay open. A linear ring within the noise budget needs the tuning current from each stage's own devices, or a converter carrying most of the ring's current.

### Bandwidth at the window edges under 10 MHz at ss_hot

With the lock point moved half a band step either side of the target and the trimmed code held, the bandwidth fell to 8.03 MHz at N = 8 (3.43 GHz in band 3 at 0.60 VDD, 3.07 GHz/V against 4.88 at the natural point) and 8.18 MHz at N = 10 (3.69 GHz in band 1 at 0.36 VDD, 4.24 GHz/V), and to 5.27 MHz at N = 12 in conventional mode, where the low edge lies below band 0 and is clipped to 0.35 VDD (model bench, make fit CORNER=ss_hot on 9b86825, schematic blocks). The natural points read 12.13 to 12.55 MHz. The cause is the bend of the tuning curve (DR16): the trim takes the mean gain between 0.35 and 0.65 VDD, and the local gain off the middle is 0.6 of it or less. No trim constant cures it without taking tt and ff_cold up by the same factor. It is not fixed, and the row bandwidth_window_min waits for a linear ring.

### Starved ring on one shared bias, noise over its share

The second attempt starved every stage at both ends, header and footer mirrored 3:1 from one bias inside ring_vco, whose current was a fixed part from a resistor plus an lvt device rising and an slvt device falling with vctrl, so that the control current bent upward as much as the starved stages flatten at high current. The inverters were slvt, the fixed gate loads came out and the bank unit went to 0.11 fF. Its local gain stayed within 10.3, 8.9 and 16.9% of each band's mean at tt, ss_hot and ff_cold (10.7% slow and cold), and every target stayed inside its band at both temperature ends with 7.4 to 8.8% to spare (seven-level development sweeps of the osc deck, schematic). Its phase noise estimate was -76.3 dBc/Hz at 1 MHz at ss_hot against -82, and split by device 79% of it came from the shared bias, which moves all four stages in phase. At ff_cold the fixed part follows res_scale and not the devices, which bent the top, and the start check stopped there with "timestep too small". It was not kept. A bias as quiet as the stages needs about as much current as the ring.

### Per-stage degenerated footer still bends at the top

The third attempt keeps every stage's current in its own devices: an slvt header with its gate at vss (5 fins per unit of scale), an slvt control footer on vctrl (2 fins, 40 nm) over its own 2 kOhm/scale resistor, a fixed lvt footer of a quarter fin, and slvt inverters and pairs. It took the drift out and about half the bend. slope_dev_max_pct reads 20.8, 25.4 and 21.5% at tt, ss_hot and ff_cold, against 38.4, 27.3 and 43.0% for the fixed-header ring, and tracking_margin_min_pct reads +10.1, +13.3 and +4.5%, against -1.1, -9.9 and -5.1% (osc, schematic). Range, overlap and start hold (f_low 1.49, 0.95 and 2.41 GHz, f_high 7.45, 5.83 and 9.13 GHz, overlap at least 64%). The ring noise estimate gives L(1 MHz) of -83.5 dBc/Hz at ss_hot (band 0, 0.5 VDD, 4.91 GHz, 653 uW, ring_noise, schematic, an estimate that reads transistors only), and the ring draws 1.02 mW at 4.8 GHz at tt (ring_dev, schematic). The ring was kept.

The local gain still runs from 0.90 at 0.35 to 0.40 VDD through 1.13 at mid-range to 0.79 at the top at tt, and 0.75 at the top at ss_hot. Development sweeps of bands 0 and 4 at tt showed where it comes from (ring3 development deck, schematic). A header of 10 fins instead of 5, or main inverter PMOS devices at 20 nm, left the top at 0.74 to 0.81 of the mean, so the pull-up does not limit it. The top bends further with the stage current: a 3-fin control device gave 0.65 at the top, a half-fin fixed footer 0.75, and halving the resistor 0.77. More resistance straightens both ends but costs speed, since a 4 kOhm/scale resistor under the 3-fin device gave 0.74 at the top with band 0 at 7.45 GHz at 0.65 VDD, against 0.65 and 8.12 GHz with 2 kOhm/scale. An rvt device on vctrl beside the control device, meant to add current at the top, moved the peak of the gain up to 0.55 VDD and left the top at 0.93 of a larger mean. With lvt inverters the top fell to 0.45 to 0.49. The frequency thus saturates with the pull-down current itself, and a footer-only control trades that bend against speed.

The spans grew from 34 to 58% at tt, so the mean gain of the band for 4.8 GHz is 10.2, 10.1 and 9.9 GHz/V at tt, ss_hot and ff_cold (bands 2, 0 and 6), against 6.4 to 9.2 GHz/V before. This pushes the trimmed pump code lower still (DR11). The model's fitted band tables and every figure taken from the old ring must be measured again.

### Bandwidth 12.4 MHz at tt with the third ring and the old trim constant

The third ring's mean gain over 0.35 to 0.65 VDD is 8.4 GHz/V for N = 10 at tt, against 6.0 for the first, so the trim with the old constant (code 33 at 6 GHz/V) gave codes of 22 to 24 and bandwidths of 12.1 to 12.7 MHz at tt, 10.9 to 11.7 MHz at ss_hot and 9.66 MHz at a window edge there (model bench at each corner, model fitted to the schematic blocks with the pulse gain). The constant is now code 27 at 8.4 GHz/V, 1.145 times the old product, which puts tt near 14 MHz. The DAC-bit fault, which slipped the top bit (32 units), no longer moved the bandwidth, since no trimmed code reaches 32, so it now slips bit 4.

### Bandwidth under 11 MHz at a window edge at ss_hot with the loop's pulse gain

With the pulse gain read in the loop bench's own windows, the pumps deliver 0.91, 0.82 and 0.89 of their DC current at tt, ss_hot and ff_cold instead of 0.91 to 0.97, and with the constant at code 27 the model's bandwidth would fall to 13.0 to 13.5 MHz at tt and 11.0 to 11.6 MHz at ss_hot, with 9.7 MHz at a window edge there (the fitted models of the sign-off run of 3178280 with their pulse ratios scaled to the loop bench's readings, model only). The constant is now code 30 at 8.4 GHz/V. The model bench then gives 14.6 to 15.0 MHz at tt, 12.2 to 13.5 MHz at ss_hot and 15.5 to 16.1 MHz at ff_cold at the natural points, and 10.8 to 16.1 MHz at the window edges (make fit on ed4aa01, model fitted to the schematic blocks). Code 31 or 32 would balance the margins to 10 and 20 MHz at the window edges, but would take tt further from 14 MHz. The trimmed codes are 28 to 31, all with bit 4 set, so the DAC-bit fault still takes 8 units from every one of them.

### Band lost when the supply falls after calibration

The band search calibrates once, and the supply can move anywhere in 0.665 to 0.735 V afterwards. The drift development bench (benches/dev/drift_dev.py) chooses each target's band at one supply end and the corner's temperature, by the most room to both ends as the band search does, and then reads the target's room in that band over 0.35 to 0.65 of the other supply end at -40 and at 125 C. It measures only the bands near the targets, from a straight-line guess in period between bands 0 and 15, and adds neighbours until the best band has both of its neighbours measured. On the landed ring it reads +3.13, +1.61 and -4.48% at tt, ss_hot and ff_cold (drift_dev, e7b9b3e, schematic, 2.4 minutes a corner). At ff_cold, band 6, taken for 4.8 GHz at 0.735 V and -40 C, spans 3.714 to 5.895 GHz there and only 3.099 to 4.585 GHz at 0.665 V and 125 C. Sweeps of band 6 alone (the same decks, ff_cold, schematic) show -12.1, -12.0 and -9.6% at 0.35, 0.5 and 0.65 VDD for the supply step at a fixed share of the supply and -40 C, and -16.5, -19.1 and -22.2% for the supply and temperature steps together. The fixed footer, whose gate is on vdd, holds the bottom of every band up, so a band's top is only 1.59 times its bottom, and the best band leaves 4.8 GHz 22.6% from either end, less than the 27% of the target that the top loses.

The bench's first version sized the runs of bands 0 and 15 from the osc bench's period guess, and on the ring of the control footers alone below it stopped at ff_cold with band 0's last crossing out of its run. Those two runs are now sized for a ring 1.5 times slower than the guess, and every later run from the bands already measured.

### Thevenin pair on the degeneration resistor

A resistor from vdd into each control device's source node, beside the 2 kOhm/scale resistor to vss, makes the source return a resistor to a share a of VDD, and so takes a*VDD off vctrl in the V-to-I. On paper it cannot hold the band at a fixed share s of the supply. The control current is then about ((s - a) VDD - Vgs)/R, and its change with the supply, (s - a) VDD / ((s - a) VDD - Vgs), grows with a at the same current. It also draws a*VDD across the small degeneration resistor, about 0.42 mA a stage at a = 0.05 and scale 24, which would more than double the ring's 1.02 mW. In simulation with a = 0.05 (38 kOhm/scale from vdd), band 6 at ff_cold lost -11.0, -12.6 and -10.5% at 0.35, 0.5 and 0.65 VDD for the supply step at -40 C, and the drift bench read -5.32% at ff_cold against -4.48% for the landed ring (drift_dev, ff_cold, schematic, 3.8 minutes). It was not kept.

### Control footers alone, the fixed footer's gate on vctrl

With the fixed lvt footer's gate moved from vdd to vctrl, nothing holds the bottom of a band up, and band 6 at ff_cold spans 2.78 to 5.59 GHz at 0.735 V and -40 C (top 2.0 times the bottom, against 1.59). The supply step at a fixed share moves it by more than before (-16.2, -14.9 and -10.9% at 0.35, 0.5 and 0.65 VDD), but the bottom now barely moves with temperature (+1% from -40 to 125 C at 0.665 V), and the wider band leaves far more room. The drift bench reads +10.35, +10.42 and +3.68% at tt, ss_hot and ff_cold (drift_dev, schematic, 2.7, 1.9 and 3.4 minutes). At ff_cold the osc figures hold (run one deck at a time by the drift bench's --osc, with osc's period guess widened 1.35 times): f_low 1.81 GHz, f_high 8.67 GHz, overlap 91.1%, local gain within 20.97% of each band's mean against 21.4%, tracking margin 13.9% against 4.5%, start 1 (schematic, 6.2 minutes). The gain of band 4 about 0.5 VDD is 16.3 GHz/V against 9.9, which the trim would follow with codes near 20. The ring draws 0.965 mW at 4.8 GHz at tt (ring_dev power, schematic). It was not kept, for two reasons:

- Band 0 at 0.35 VDD runs at 4.33 GHz at ff_cold (231 ps), against the 205 ps at most that the osc bench's run length for that point measures, so the osc bench stops at ff_cold. At tt it runs about 283 ps against 268 ps (between the two supply ends), so it stops there too.
- The ring noise estimate at ss_hot (band 0, vctrl 0.376 V for 4.8 GHz) stopped on its own check, a doubled kick 12% off twice the single kick against 10% (ring_dev noise, ss_hot, schematic, 4.1 minutes), so the phase noise has no figure.

### Fixed footer halved beside an lvt footer on vctrl

The ring kept here has a fixed lvt footer of an eighth of a fin per unit of scale on vdd, half of what it had, and a new lvt footer of a quarter fin on vctrl in every stage. The bottom of each band falls by about 12% (band 0 at 0.35 VDD at ff_cold runs at 5.08 GHz, inside the osc bench's run length by 4%), the top stays where it was, and the bottom now moves by only -1.7% from -40 to 125 C at 0.665 V at ff_cold (band 6). The drift bench reads +4.41, +8.74 and +0.55% at tt, ss_hot and ff_cold (drift_dev, schematic, 2.3, 2.4 and 2.9 minutes). At ff_cold the worst case is 3.2 GHz in band 13, chosen at 0.735 V and -40 C, which tops out at 3.218 GHz at 0.665 V and 125 C. The other rows hold, from the osc decks run one at a time through the drift bench's --osc with osc's own period guess (schematic, 4.3, 3.0 and 5.0 minutes):

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| f_low_ghz | 1.298 | 0.834 | 2.118 |
| f_high_ghz | 7.400 | 5.799 | 9.101 |
| overlap_min_pct | 82.7 | 73.9 | 88.7 |
| slope_dev_max_pct (landed ring) | 18.5 (20.9) | 24.5 (25.4) | 18.0 (21.4) |
| tracking_margin_min_pct (landed ring) | 21.0 (10.1) | 20.8 (13.2) | 11.3 (4.5) |
| start_min | 1 | 1 | 1 |
| gain of the 4.8 GHz band, 0.45 to 0.55 VDD | 15.57 GHz/V (band 1) | 13.78 GHz/V (band 0) | 14.31 GHz/V (band 5) |

The ring draws 0.964 mW at 4.8 GHz at tt (band 1, 0.472 VDD, ring_dev power, schematic), and the ring noise estimate gives L(1 MHz) of -83.46 dBc/Hz at ss_hot (band 0, vctrl 0.346 V, 4.83 GHz, 648 uW, ring_dev noise, schematic, an estimate) against -83.5 for the landed ring. The gain of the band that holds 4.8 GHz rises from about 10 to 14 GHz/V, so the trimmed pump code should fall from about 30 to about 22 to 25 at N = 12 (by hand from each band's mean gain and the trim constant, not run through the logic), and the model's fitted band tables and the loop's figures must be measured again. The room at ff_cold is thin. A quarter fin of lvt on vctrl beside the full quarter fin on vdd raised the top instead, and would leave 4.8 GHz, centred in band 6 at 0.735 V and -40 C, 3.7% above the band at 0.665 V and 125 C. lvt cross-coupled pairs would leave it 5.2% above, and the landed ring 4.6% (development sweeps of band 6, ff_cold, schematic).

## charge_pump

### UP current collapses at the top of the range at ss_hot

With 32-fin output stacks and cascode gates from a diode at six times the cascode density, pump 1 at code 63 with x2 (about 52 uA) lost 7.4% of its UP current at 0.65 VDD in pump_match at ss_hot. At that density the mirror sits in moderate inversion, so the density ratio put 0.16 V across the mirror and left the cascode about 55 mV of the 0.23 V that the UP stack has there. Every stack was doubled to 64 output fins (about 1 uA per fin at the largest current) and the cascode bias ratio was cut to four, which brought the worst mismatch at ss_hot to 3.4% (schematic).

### DAC current per code drifts with the code

Without cascodes the DAC bit drains sit on gp, which moves by about 80 mV from code 8 to code 63 x2, and the per-code current changed by up to 6.8% at tt (pump_match, schematic). Each bit now has its own cascode on pb1, and the bias_gen reference is a full copy of one bit, which holds the code error to 1.7% at tt and 3.0% at ss_hot. The remaining error at ss_hot is the leakage of the bits that are off, which is largest at code 8.

### Low-leakage DAC switches break convergence at ff_cold

The DAC bit switches were tried as nmos_rvt to cut the off-bit leakage at 125 C. At ff_cold the nodes between an off rvt switch and its bit device are almost without conductance, and the operating point ended in NaN node voltages. The switches are nmos_lvt again and the leakage is accepted as code error.

### Switched source nodes give the pumps a net UP charge

With R and V from identical paths and vctrl held at 0.5 VDD, pump 1 at code 15 delivered 0.68 fC of UP and 0.48 fC of DN charge per comparison at zero delay, against 0.29 fC for 7.5 uA over the 38 ps reset pulse (charge-balance run, tt, schematic). About three quarters of each comes after the pulse, because the open source switch leaves the mirror draining up_s and up_m (or charging dn_s and dn_m) through the cascode into out for the whole 1.25 ns, and the UP gate edge kicks up_s about 50 mV above VDD. The 0.19 fC difference is what the loop cancels by letting V lead R by 33 ps (loop, tt, N = 12, code 15, schematic). The pump now steers both currents at the cascode drains, and no switched node is left to share charge (the steered entries below).

### DN switch gate driven without a buffer

The DN switch gate hangs straight on pump_logic, so dn1 peaks at 0.58 V while up1 reaches VDD. Two 4-fin inverters in front of it gave a full-swing gate but moved the net charge by less than 1% (charge-balance run, tt, schematic), since the recharge tails dominate, so they were not kept.

### Current steering lost most of the detector gain

With the mirror running all the time, an output switch at its drain and a dump switch to the opposite rail through a copy of the cascode, the net charge at zero delay fell to -0.02 fC per comparison. The charge slope fell to 0.0016 fC per ps, as if the pump gave 1.6 uA instead of 7.5 uA, and the zero crossing moved to +14 ps (detector_offset, tt, schematic). The node between the output switch and the cascode floats down between pulses, so a 40 ps pulse ends before the output current reaches 2 uA. The change was reverted. A steered pump needs its switches at the cascode drain and a buffer that holds the dump node at vctrl.

### Output switch opening before the dump switch closed

In the first steered version the UP output switch opened one inverter before its dump switch closed. The mirror had no path for a few picoseconds, and the gate edge kicked up_m to 0.75 V and sent a 37 uA spike into out (charge-balance run, tt, schematic). Driving each dump switch one inverter ahead of its output switch removed the spike.

### Off source switches leaked into vctrl at 125 C

detector_offset found no zero crossing within 20 ps at ss_hot with the first-cut pumps (schematic). An off source switch sits at zero gate bias with the mirror behind it, and at ss_hot it leaks 3.7 nA a fin (pmos) and 1.5 nA a fin (nmos) with 0.2 V across it (operating point of single devices, schematic), so the 64-fin switches put about 0.15 uA of net UP current into vctrl from each pump. The preset level switches on Cz are not a source of note, because their gates are reverse-biased by at least 0.35 VDD when off, which leaves under 0.006 nA a fin at ss_hot over the whole control range, so they stay single devices. In the steered pump the output gates that are off have a few millivolts across them and reverse gate bias, and detector_offset reads -9.5, +1.9 and +8.8 ps at 0.35, 0.5 and 0.65 VDD at ss_hot (schematic).

### Steered pump gave 0.5 fC of UP charge at every edge pair

The first pump with both sources running all the time steered each cascode drain to out or to a dump node through transmission gates, with a one-stage buffer holding dump at out. It delivered +0.51, +0.61 and +0.51 fC of net UP charge per pulse pair at 0.35, 0.5 and 0.65 VDD (charge-balance run of one pump, code 15, 40 ps pulses, tt, schematic), and detector_offset read -46.1 ps at 0.35 VDD and -53.5 ps at 0.5 VDD (tt, schematic). Pulses of 40 and 80 ps showed the right current of 11.75 uA in both directions, with a fixed +0.3 fC added to each side. Both gates of each side were driven from one inverter and one pass gate, and they crossed near mid-rail, where all four gates of a side are off at a control voltage near 0.5 VDD. The pass gate also led by 5 ps, so the feedthrough of the late gate edge landed on the cascode drain after dump had let go and went to out at turn-on, with the same sign for UP and DN. Each side now opens its output gate on up or its copy two stages later and closes its dump gate only on both, so that every edge connects the new path before it breaks the old one. That left +0.17, +0.04 and -0.21 fC.

### Dump buffer offset on the cascode drains

The remaining charge followed the dump buffer's offset (+1.6, -0.3 and -5.4 mV at 0.35, 0.5 and 0.65 VDD), because each cascode drain with its four gates holds about 30 fF and moves by that offset at every edge. With dump held at out by an ideal source in the same run, the charge fell to +0.06 and +0.09 fC. The one-stage buffer's pair and load see different drain voltages over the range, and a longer load made it worse (-9.5 mV at 0.65 VDD). The buffer now has a second stage that runs at the density of the first-stage load, so the first-stage drains sit at the same voltage. The charge is now +0.029, +0.046 and +0.051 fC (2.6, 4.1 and 4.5 ps at code 15), and detector_offset reads -4.3, -5.3 and -6.0 ps at 0.35, 0.5 and 0.65 VDD (tt, schematic).

### Steering gates squeezed the UP stack at ss_hot

With 24-fin gates on both sides, pump 1 at code 63 with x2 (about 78 uA at ss_hot) gave 73.5 uA of UP current at 0.65 VDD against 78.9 uA of DN, a mismatch of 7.1% and a code error of 6.7% (pump_match, ss_hot, schematic). The pmos half of the UP output gate has only 0.35 VDD of drive there and dropped about 60 mV of the 0.23 V that the UP stack has. The UP gates went to 96 pmos fins and the DN gates to 48 nmos fins, the half that carries the current where that side is short of headroom, which brought the same case to 4.1% (one-case run of the pump_match deck, ss_hot, schematic). The whole bench then gave 2.77%, 4.12% and 2.68% at tt, ss_hot and ff_cold, and detector_offset gave -0.3, -3.3 and +1.0 ps at tt and +3.3, -3.1 and -0.7 ps at ff_cold at 0.35, 0.5 and 0.65 VDD (schematic).

### Current per code 6.7% high at code 8 at ss_hot

With the steered pump, code 8 gave 6.7% more DN current per code step and 5.1% more UP current than code 33 at ss_hot (pump_match, schematic), against 1.5% and 2.9% for the first-cut pump in the same deck. The mirrors themselves are no worse. Currents read from the devices at 0.5 VDD show that in the first-cut pump the transfer leg already carried 4.7% more than half the reference at code 8 (2.2% at code 33), and its DN output 2.5% more than twice the DN reference (1.2% at code 33). At code 8 the mirrors run at about 0.05 uA a fin in weak inversion, with under 2 kT/q of drain voltage from the cascode bias, and the cascodes whose drains sit at gn or at out instead of at gp shift their mirror's drain by a few millivolts. In the first-cut pump the off UP source switch leaked 0.23 uA through its mirror into out, which hid most of that error in the DN case. The steered pump has no such leakage, so the error shows. One more DAC unit into each cascode bias diode lifted the DN mirror drains from 58 to 100 mV at code 8 but made the transfer leg worse, and the DN code error rose to 7.2%, so it was not kept. Every cascode and both bias diodes at l = 80 nm cut the drain-induced shift only a little, to 6.3% DN and 5.2% UP at code 8 (one-case runs of the pump_match deck at codes 8 and 33, ss_hot, schematic), and were not kept either. The references whose drains are held at the output level below fixed it.

### Reference drains held at dump

In the third attempt the UP and DN references stopped being diodes. An amplifier on each set gp or gn so that the reference cascode drain sat at dump, and the DAC drains moved to the UP reference's drain with it. The first DN amplifier had an nmos pair and an nmos follower onto gn, since gn sits below the pair's tail at the top of the range. Its loop rang and stopped with "timestep too small" at 604 ns, at 0.5 VDD, with gn swinging between 0.04 and 0.25 V (one-case run of the pump_match deck, code 8, ss_hot, schematic). A pmos pair driving gn directly was stable, but code 8 then gave +3.5% UP and -15.1% to -8.1% DN against code 33, and DN ran 8% above UP at code 33 (one-case runs at codes 8 and 33, x2 low, ss_hot, schematic). In the pump_match deck one side is held on, so dump carries the whole current of the idle side through its 24 kOhm load and sits at 0.62 V while out is swept, and the DN reference drain followed it there.

### Reference drains held at out, with stacked DAC switches

The hold amplifiers now read out itself, which is where the output cascode drains sit during their pulses. Each DAC bit switch also became a pair in series, as did the dummy in the bias_gen reference, because an off bit at 125 C leaked through its single switch and the 55 off fins at code 8 add about 2% to the reference. With both changes, code 8 gave +1.6% UP and +0.9% DN against code 33, and the mismatch was at most 2.1% (one-case runs at codes 8 and 33, x2 low, ss_hot, schematic). The hold amplifiers add eight transistors to each pump and the switch pairs six more, 115 in all. The whole bench then gave a mismatch of 0.90% and 2.16% and a code error of 0.50% and 2.17% at tt and ss_hot, and detector_offset gave -0.6, -3.5 and +0.5 ps at tt and +3.2, -3.8 and -1.9 ps at ff_cold at 0.35, 0.5 and 0.65 VDD (schematic).

### Reference holds started in a second stable state

With the holds in place, detector_offset at ss_hot gave a charge slope of 0.0102 fC/ps at 0.35 VDD, as expected for 10 uA at code 15, but only 0.0012 fC/ps at 0.5 VDD (schematic). In that run gp had fallen to 0.02 V and gn to 0.01 V by 30 ns after the 200 ps supply ramp, with rd_up near 0 V. pcas took its current from gn, so with gn low the pmos cascodes were off, no transfer current reached rd_dn, and the DN hold pulled gn lower still, while the UP hold saw rd_up far below out and pulled gp down. pcas now mirrors the ncas diode, which takes its current from gp, so neither cascode bias depends on gn.

### Offset at ss_hot read during the start-up of the holds

With the holds, detector_offset at ss_hot gave +4.5, +14.2 and +20.8 ps at 0.35, 0.5 and 0.65 VDD (schematic), against -9.5, +1.9 and +8.8 ps for the steered pump without them. With the PFDs off, the net current into vctrl at 0.35 VDD was under 2 nA, so leakage is not the cause. In a copy of the 0.5 VDD run the charge per comparison at a fixed delay was still rising by about 0.02 fC a comparison through the windows (46 to 64 ns), while rd_dn was still 11 to 5 mV below out and dump 10 to 3 mV below it. The DN hold and the dump buffer have not settled when the windows open, and the three windows, taken one after the other, read that drift as offset. Four times the cascode bias current did not change the drift. It is not fixed yet. A faster DN hold, or windows that open later at the cost of bench time, is the next thing to try.

### Holds still settling in the offset windows at tt as well

The same start-up drift was in the tt runs. In the 0.5 VDD deck of the last whole sign-off run, rerun with the pump nodes saved, rd_dn was still 2.0 to 1.8 mV below out and dump 0.9 to 0.6 mV below it through the -20 ps window (46.6 to 51.6 ns), against 1.67 and 0.32 mV once settled. That window read -0.174 fC a comparison, where a run started from the settled pumps reads -0.155 to -0.159 fC from its fifth comparison at -20 ps on (detector_offset decks, tt, schematic). After a supply ramp over 20 ns the DN hold at ss_hot and 0.65 VDD was still 45 mV from its final level at 50 ns, 5 mV at 70 ns and 0.25 mV at 100 ns (the bench's start-up run, schematic). The bench now starts every run from the settled state of a start-up run (Measurement code, "Offset bench over its time"). With that start, detector_offset reads -1.05, -4.45 and -0.83 ps at tt and -0.72, -1.16 and +3.15 ps at ss_hot at 0.35, 0.5 and 0.65 VDD (schematic), against -0.6, -3.5, +0.5 and +4.4, +14.0, +20.6 ps before. At ff_cold, where the holds settle within about 60 ns of the supply ramp, the bench reads +3.02, -3.77 and -1.95 ps, against +3.2, -3.8 and -1.9 ps before. The charge slope at ss_hot fell from 0.008 to 0.013 fC/ps to 0.0068 to 0.0077 fC/ps, because the drift no longer adds to it.

### Net charge carried into the next comparisons

With vctrl held, the pumps' charge per comparison depends on the net charge of the comparisons before it. In runs that step the delay from -20 to 0 and then +20 ps every eight comparisons, the first four zero-delay comparisons after the -20 ps ones read 0.010 to 0.017 fC below their value in a run held at zero delay, and the difference decayed with a time constant of about three comparisons (tt, 0.5 VDD). At ss_hot and 0.65 VDD the charge at -20 ps grew from -0.149 to -0.169 fC over 15 comparisons, with a time constant near 8 ns, and the first comparison after each step read 0.012 to 0.015 fC away from the next (detector_offset decks with a longer plan, schematic). About a tenth of the recent net charge comes back with its own sign, most likely through the dump buffer and the holds, which see the changed share of each source's current. In lock the net charge is near zero, so the static offset is not moved by it. The bench keeps one comparison between windows, but its zero-delay window still follows the -20 ps one, which we estimate from the run held at zero delay moves the reading by 0.3 to 0.6 ps at tt and 0.5 VDD. It is not corrected yet.

### Switched cascode gates overload the cascode bias

We also tried an output cascode and a dump cascode on the same mirror drain, with their gates moved between the cascode bias and the off rail, which needs no dump buffer. Every edge pulls one 96-fin cascode gate down to pcas and puts about 1.6 fC on it, about 2.5 uA on average at 800 MHz against a 0.5 uA bias diode at code 15. Decoupling pcas and ncas with 1 pF made the bias take microseconds to start, and the charge was +0.36 to -1.05 fC over the range (charge-balance run, tt, schematic). It was not kept.

### Start-up at ff_cold with the reference holds

With the holds in the pumps, pump_match at ff_cold stopped with "timestep too small" on node up0 at 27.8 ns, 8 ns after the supply ramp, in the case of code 63 with x2 low and UP on (pump_match, ff_cold, schematic). The eight cases at codes 8 and 33 had run, and gave at most 0.20% mismatch and 0.09% code error. The bench's 50 ps steps with first-order integration were chosen for the first-cut pumps. The deck now integrates with Gear at second order and keeps its 50 ps limit. A copy of the failing case then ran through the start-up to 80 ns (pump_match deck, ff_cold, schematic). The whole bench then gave a mismatch of 0.199% and a code error of 0.083% with 33.31 uA at code 33 at ff_cold, and 0.891%, 0.495% and 25.37 uA at tt as before (pump_match, schematic).

### Pump fit stopped at ff_cold on a code edge

The model bench's pump runs stopped with "timestep too small" at ff_cold, on node dn0 at 190.6 ns in the runs that summed single bits, and on node x2 at 270.6 ns at the x2 edge in the runs on a grid of whole codes (pump runs, ff_cold, schematic). They integrated with backward Euler and started the staircase at 100 ns, only 80 ns after the supply ramp, where pump_match allows 180 ns for the bias and the reference holds. The runs now integrate with Gear at second order and start the staircase at 200 ns, as pump_match does. At ff_cold with vctrl held at 0.5 VDD they ran through and gave 33.32 uA UP and 33.29 uA DN at code 33 for both pumps, against 32.48 uA from 0.75 uA a code step scaled to the corner, an x2 ratio of 2.021 and -0.7 nA of leakage (pump runs, ff_cold, schematic). At tt the same runs read code 8 DN at 6.03 uA, still rising by 0.05 uA a nanosecond at the end of its 10 ns step, and the x2 step at 52.8 uA, still falling by 0.43 uA a nanosecond, which gave an x2 ratio of 2.07 and 2.0% of UP against DN in the fit where pump_match reads 0.90% (pump runs at the lock voltage, tt, schematic). With 30 ns steps, code 8 read 4.95 uA both ways at ss_hot where 10 ns steps gave 4.80 uA UP and 4.56 uA DN, and 6.17 uA both ways at tt, and the x2 ratio 1.986 and 2.000 where 10 ns steps gave 2.112 and 2.070 (pump runs at the lock voltage, schematic). At ff_cold, though, the 30 ns runs stopped with "timestep too small" on node up0 at 710.7 ns, at the x2 edge. A copy of that UP run ran through with a 20 ps limit, and so did one with 3 ns code edges (pump runs, ff_cold, schematic), but the whole fit was not run that way at every corner. The runs keep their 10 ns steps for now, so the fitted currents at the low codes and the x2 ratio are not settled.

In the whole sign-off run of a127930 the UP run stopped again, on node dn0 at 300.7 ns, and at the ff_cold lock voltage of 0.360 V a copy stopped on node up0 at 300.7 ns, both on the edge from code 0 to code 33 with x2 (pump runs, ff_cold, schematic). Each run now holds code 33 with x2 from the start, where it has the whole 200 ns to settle, and then steps the codes downwards from 63 to 0. No edge then leaves code 0, and the step from 33 with x2 to 63 barely moves the mirror gates, since the two currents are about the same. The code edges take 3 ns. With 15 ns steps the runs went through at every corner, but the DN side was still settling after each step, and code 24 DN read 1.7% and code 33 DN 0.8% below the 30 ns reading at ss_hot (pump runs, ss_hot, schematic). The steps are now 30 ns, and every read must agree with the 2 ns before it within 0.5% and 20 nA, which the 10 ns and 15 ns runs would have failed. A 200 ps step limit, to save time in the flat parts, stopped the ff_cold UP run on node up0 at 27.7 ns in the start-up, so the limit stays at 50 ps.

With these runs the model bench went through at every corner. Code 8 read 6.16 uA at tt, 4.95 uA UP and 4.96 uA DN at ss_hot and 8.07 uA both ways at ff_cold, and the x2 ratio 1.999, 1.978 and 2.000 (model bench, tt, ss_hot and ff_cold, schematic). The largest UP against DN difference in the fit fell from 2.0% to 0.10% at tt.

### Loop comparison's own pump deck failed at every corner

The loop bench measured the pumps at its code in a deck of its own, started from the loop's operating point with a 1 ns UP edge through 1 kOhm. It stopped with "timestep too small" on node up1 at 20.5 ns at every corner (loop bench, schematic). With a 30 ps edge it ran at tt but read 8.0 uA of UP at code 37 against about 27.7 uA, most likely because the bias and the reference holds had not settled 20 ns after that start. The loop bench now takes the pump fit of the model bench with vctrl held at its lock voltage, so both benches measure the pumps alike, and the deck is gone. With vctrl held at the loop's lock voltage the runs gave 28.51 uA UP and 28.41 uA DN at code 37 at tt (27.75 uA expected), 22.56 and 22.37 uA at code 37 at ss_hot (21.97 uA expected) and 32.28 and 32.25 uA at code 32 at ff_cold (31.5 uA expected). All read 2.5 to 2.7% above the nominal unit, as pump_match's 25.4 uA at code 33 at tt does (pump runs, schematic).

### Pump and bias nodes oscillate at 2.7 GHz with the pumps idle

The loop bench's operating-point deck (PFDs, pump_logic, both pumps, filter and bias_gen, PFDs off, vctrl driven at 0.378 V, code 37, tt, schematic) ends in the same state at 150 and 400 ns with 50 ps steps (rd_up 0.379 V at out, pb1 0.297 V). The same deck with 20 ps steps never settles: from about 40 ns on, rd_up swings 316 mV peak to peak, pb1 141 mV, gn and gp about 105 mV, pb0 62 mV and rd_dn 111 mV, all at 2.71 GHz (369 ps period), with their means near the 50 ps state. With 10 ps steps the period is 374 ps and rd_up swings 345 mV, so the oscillation is the circuit's and not the time step's. The 50 ps steps give 7 points a cycle, and the gear rule damps it there, so every run at 50 ps reports a quiet operating point. With 20 ps steps bias_gen alone is quiet, and so are both pumps with pb0 to pb3 driven at their 50 ps levels, so the oscillation runs through the pb lines between bias_gen and the pumps. The loop runs take 2 to 4 ps steps, where it is resolved, and it is the first suspect for the wander of the settling runs at tt and ff_cold (Loop and development deck, above). The pump fit of the model and loop benches also takes 50 ps steps, so the model's pump currents come from the quiet state.

This is the ringing of the reference holds in the next note, seen with the PFDs off.

### Reference holds rang at 3 to 6 GHz

In a copy of the loop bench's settling deck with the pump nodes saved, the reference holds of both pumps oscillated from the start, before the PFDs were enabled. rd_up swung 380 to 440 mV peak to peak, gp 110 to 130 mV, gn 135 to 140 mV, rd_dn 180 to 210 mV, dump 14 to 16 mV and up_c 20 to 35 mV, at 3.75 to 4.0 GHz, and the PFDs pulled it to 3.25 GHz once they ran (settling run, ff_cold, schematic). Its beat against the fourth harmonic of the 800 MHz comparisons moved the pump charge slowly. While the phase error was -17 to -38 ps and the DN pulses were 50 to 76 ps wide against 30 ps UP pulses, the net charge into the filter was still UP.

Loop gains taken at the gate that reads each local loop back (benches/dev/pump_dev.py, voltage and current injection combined after Middlebrook, codes 8, 33 and 63, x2 high and low, out at 0.35, 0.5 and 0.65 VDD, schematic) showed the cause:
- the UP hold crossed unity a second time at 2 to 6 GHz at codes 33 and 63 at every corner, with margins of -52 to +8 degrees at ff_cold, -41 to +45 degrees at tt and -20 to +67 degrees at ss_hot;
- the DN hold crossed at 4 to 13 GHz with as little as 12 degrees at ff_cold and 29 degrees at tt;
- the dump buffer had at least 75 degrees everywhere, with its crossover at 11 to 106 MHz, and was left as it was.

With the Miller capacitor a short at those frequencies, the 20 kohm resistor ties the mirror gate to the reference drain. That closes a loop of its own through the mirror and its cascode, with a gain near gm times Rz (5 to 10 at code 63) and three poles (gp, the cascode source and rd_up), and the loop gain at the amplifier's input shows it as a pair of right-half-plane poles. tt and ss_hot rang as well, so the drift in "Offset at ss_hot read during the start-up of the holds" may have the same cause.

The resistors are now 6 kohm (UP) and 8 kohm (DN) with 120 fF each, and each amplifier's pair has 20 kohm of source degeneration, which cuts its gm by about 2.5 at ff_cold and keeps the crossover under the zero of the weak mirror at code 8. With 8 kohm on gp the inner loop peaked 1.4 dB under unity at 5.6 GHz (code 63, 0.65 VDD, ff_cold), and with 6 kohm it peaks 8.2 dB under. With 4 kohm on both, every loop had at least 70 degrees at ff_cold and ss_hot, but the loop bench's pump fit at ff_cold stopped with "timestep too small" at 300.7 ns, where the fit restarts from code 0 with gp at VDD and gn at ground. In copies of the fit's decks the old cell ran through the UP deck, 4 kohm on gp failed there at the same instant, and 6 kohm on gp with 8 kohm on gn passed the UP deck but failed the DN deck, again at 300.7 ns. A 50 Mohm resistor from rd_up to ground did not help, because the holds still ran to the rails at code 0. On that restart rd_up and rd_dn kick the gates through the RC, and 100 fF from gp to vdd and from gn to vss slowed the kick, after which the DN deck ran through. The holds then recovered so slowly that pump 1 still gave 77 uA at the end of the x2 step at code 33 (66.6 uA expected), out1 sat 7.7 mV below its level and the loop bench stopped on its "not held" check (loop bench, ff_cold, schematic). Twice the tail current recovered faster (68.8 uA) but halves the gain of the degenerated pairs, and the hold offset at code 8 at ss_hot doubled to 28 mV (DN, 0.35 VDD) and 31 mV (UP, 0.65 VDD), so it was not kept. With 50 fF and the tails as before, both fit decks ran through and pump 1 read 70.6 uA in the last 2 ns of that step, 7.1 mV under the level against the check's 7.35 mV (pump fit decks, ff_cold, schematic). That margin is small, and the fit's 10 ns steps already read the x2 step unsettled with the old cell ("Pump fit stopped at ff_cold on a code edge").

With the final cell, the UP hold has at least 79 degrees, the DN hold at least 66 degrees (code 8, x2 low, 0.35 VDD, ss_hot) and the dump buffer at least 75 degrees, with crossovers of 12 to 58 MHz, and above 1 GHz the UP loop gain stays 17 dB under unity (pump_dev at codes 8 and 63, x2 high and low, 0.35 and 0.65 VDD, ff_cold and ss_hot, schematic). The hold offset at code 8 at ss_hot grew with the degeneration, from -14.5 to -17.0 mV (DN hold, 0.35 VDD) and from 11.0 to 15.6 mV (UP hold, 0.65 VDD). The copy of the settling deck with the final cell shows no movement of the pump nodes before the enable, and at the comparisons 0.5 mV peak to peak on gp, 0.3 mV on gn, 4 mV on rd_up and rd_dn and 6 to 10 mV on dump, with rd_up, rd_dn and dump within 1 mV of vctrl. After the 80 ps start the DN pulses grew to at most 45 ps against 30 ps UP pulses, an overshoot to about -15 ps, against -59 ps before and -13 ps in the model, and the difference then shrank steadily to 34.5 ps at 90 ns (settling run to 90 ns, ff_cold, schematic).

With the final cell, pump_match gave a mismatch of 0.826%, 2.007% and 0.166% and a code error of 0.434%, 2.211% and 0.111% at tt, ss_hot and ff_cold (pump_match, schematic), against 0.89%, 2.15%, 0.20% and 0.50%, 2.17%, 0.08% before. detector_offset at ss_hot read +7.6, +11.5 and +16.0 ps at 0.35, 0.5 and 0.65 VDD (schematic), against +4.4, +14.0 and +20.6 ps before, so the holds' ringing was not the whole of that offset, and its three windows at 0.5 VDD still read a charge that moves from window to window. At ff_cold it read +3.1, -3.8 and -2.0 ps, as before (detector_offset, schematic). These runs used the bench that opens its windows during the start-up.

The loop-gain deck's operating point failed at ff_cold and at the slow and cold crossing until every node got 10 Gohm to ground (.option rshunt), which is far above the output resistance of the reference drains.

### Offset over 10 ps at the slow crossings

With the compensated holds, detector_offset read -4.96, -10.56 and -4.48 ps at 0.35, 0.5 and 0.65 VDD at the slow and cold crossing (ss devices at -40 C), and +4.51, +3.68 and +20.42 ps at ss_hot with the passives 0.8 times their value, against 10 ps (make crossings, schematic). The three corners read 4.56, 3.02 and 3.85 ps at worst in the sign-off run of 32f6273. At 0.65 VDD with the passives low the charge at zero delay was -0.234 fC a comparison against -0.034 fC at ss_hot. The two causes are in the next two notes.

### Dump buffer pair out of saturation at 0.65 VDD with low passives

We ran the offset deck at ss_hot with the passives 0.8 times their value, vctrl held at 0.65 VDD, and zero-volt sources in the four switch legs of pump 1 (a diagnostic copy of the cell). It read 20.67 ps, as make crossings had, with -0.238 fC a comparison at zero delay (detector_offset deck, 2 ps, e7b9b3e, schematic). The currents were not the cause. Both sources ran 13.0 to 13.4 uA into dump between pulses, and pump_match reads 1.58% at this crossing. The idle pump 2 showed it instead: dump sat 3.4 mV under out, and the idle cascode drains sat at dump plus the drop of their dump switches (up_c -1.0 mV and dn_c -9.8 mV from out). Every pulse moves both drains, about 35 fF each, from the dump level to the out level, so each comparison took about 70 fF times 3.4 mV from out. The UP side kept its current through the pulses as well, with up_m steady at 0.578 V and up_c within 14 mV of out.

The offset came from the buffer's first stage. With the resistors 0.8 times their value the tail and the loads carry about 25% more current, the 4-fin pmos loads need more gate voltage, and at 0.65 VDD the slvt pair had only 0.116 V from drain to tail (bx at 0.318 V, btail at 0.202 V), so its gain fell to about 5. The second-stage pmos, with its drain at dump, has 0.235 V across it against 0.347 V on the load diode, and needed 16 mV more gate voltage, which that gain left as 3.4 mV at dump. At ss_hot with nominal passives the same run had 0.123 V across the pair, 1.8 mV between the first-stage drains and dump 0.23 mV under out (start-up states of the offset bench, schematic).

The loads went from 4 to 12 fins and the second-stage pmos from 8 to 24, which keeps their densities equal and lifts the first-stage drains by about 90 mV. At the crossing the pair now has 0.198 V and dump sits 0.23 mV under out. The start-up states put dump within -0.82 to +0.19 mV of out at every hold at tt, ss_hot, ff_cold and both slow crossings, against -3.47 to -0.13 mV before. The dump loop keeps at least 81.9 degrees with crossovers of 12 to 150 MHz (pump_dev at codes 8 and 63, 0.35 and 0.65 VDD, at ss_hot and ff_cold and with the passives 0.8 times at ss_hot and 1.2 times at ff_cold, schematic), against at least 75 degrees before. detector_offset now reads +2.82, +1.87 and +3.37 ps at 0.35, 0.5 and 0.65 VDD at this crossing, and 4.77, 1.96 and 3.00 ps at worst at tt, ss_hot and ff_cold (detector_offset at 3 ps, the bench of the Measurement code note "Offset bench over its time, one run at a time", schematic).

The DC currents do not move. pump_match reads pump 1's UP current at 0.5 VDD, x2 low, as 6.155, 25.368 and 48.416 uA at codes 8, 33 and 63 at tt, 4.969, 20.238 and 38.548 uA at ss_hot and 8.077, 33.311 and 63.582 uA at ff_cold, within 0.001 uA of the old cell at ss_hot and ff_cold and at code 33 at tt, where the old cell was read only at code 33. The pulse gain moves a little, since the charge at zero delay moves with dump. At tt and 0.5 VDD the deck with both quadrature paths at 2 ps read a charge slope of 0.01052 fC/ps with the old cell and 0.01058 fC/ps with the new one (+0.6%), and a charge at zero delay of +0.032 and +0.041 fC, so its offset there went from -4.42 to -5.13 ps (detector_offset deck of e7b9b3e, schematic). The model and loop benches were not run again with the new cell, so their fitted pulse gain is not checked.

### UP charge ahead of DN at the slow and cold crossing

With the ss devices at -40 C and 0.5 VDD, pump 1 delivers 0.467 fC of UP against 0.403 fC of DN per comparison at zero delay (+0.064 fC), while its DC currents agree within 0.05% (pump_match at that crossing) and dump sits 0.28 mV under out (detector_offset deck with the switch legs sensed, 4 ps, schematic). At ss_hot the same run gives 0.517 against 0.511 fC. During the pulses up_c rises up to 24.6 mV above out at -40 C against 15.2 mV at 125 C, while dn_c falls 22.0 and 16.1 mV under it. The steering edges are faster cold, and the most likely cause is their feedthrough through the unequal output gates (96-fin pmos and 24-fin nmos on UP, 48-fin nmos and 24-fin pmos on DN), which no longer cancels. It was not mended. Two trials at that crossing and 0.5 VDD moved it the wrong way: every output and dump gate at 96 pmos and 48 nmos fins read -30.3 ps (+0.242 fC at zero delay), and the DN gates' nmos at 96 fins read -10.0 ps (+0.091 fC), against -9.8 ps (+0.078 fC) with the cell as it is (detector_offset deck at 3 ps, schematic). The larger drains take more of the charge, so the cause lies in how each drain settles within a pulse and not in the gates' feedthrough alone. The charge slope there is the smallest of all runs (0.0088 fC/ps), so this charge becomes -5 to -10 ps. The bench reads 9.81 ps there against 10 ps, but the deck with both quadrature paths at 2 ps reads -10.94 ps at 0.5 VDD with the new cell (10.42 ps with the old one), so the crossing is not met and stays listed with this cause.

### Pump gain falls with the pulse width through the dump node

The pumps deliver close to their DC current for errors of a few picoseconds and less as the error grows. benches/dev/pulse_dev.py steps the V delay through -50 to +50 ps with vctrl held, one window of four comparisons per delay after one settling comparison, from the detector_offset bench's settled start. It reads the net charge per comparison, and the DC current comes from the model bench's pump decks at the same held level (11.54 uA at code 15 and 28.44 uA at code 37 at tt and 0.5 VDD, 9.15 uA at code 15 at ss_hot and 0.35 VDD).

| V against R (ps) | tt, code 15 | tt, code 37 | tt, code 15, dump held ideal | ss_hot 0.35 VDD, code 15 | ss_hot 0.35 VDD, code 15, dump held ideal |
|---|---|---|---|---|---|
| -50 | -0.469 | -1.273 | -0.459 | -0.337 | -0.350 |
| -20 | -0.175 | -0.551 | -0.119 | -0.159 | -0.079 |
| -5 | -0.016 | -0.151 | +0.053 | -0.069 | +0.056 |
| 0 | +0.040 | -0.005 | +0.110 | -0.025 | +0.104 |
| +5 | +0.100 | +0.139 | +0.165 | +0.026 | +0.151 |
| +20 | +0.270 | +0.541 | +0.329 | +0.152 | +0.282 |
| +50 | +0.578 | +1.305 | +0.667 | +0.367 | +0.551 |
| slope over +-50 ps against the DC current | 0.916 | 0.915 | 0.975 | 0.783 | 0.985 |
| slope -50 to -20 ps, +20 to +50 ps | 0.85, 0.89 | 0.85, 0.90 | 0.98, 0.98 | 0.65, 0.78 | 0.98, 0.98 |

The charges are in fC per comparison (pulse_dev, schematic). Between -5 and +5 ps the slope is 0.97 to 1.04 of the DC current at tt and 0.96 to 1.10 at ss_hot, so the gain is not soft near zero error. It falls at 20 to 50 ps to 0.85 to 0.90 at tt, and on the DN side at ss_hot and 0.35 VDD to 0.65. Code 37 at ss_hot and 0.35 VDD (22.41 uA) reads the same shape, 0.775 over the range and 0.64 on the DN side.

The waveforms of the +-50 ps comparisons show the cause. While only one side is switched to out, the other source's whole current goes into dump, whose buffer crosses over at tens of MHz, so at code 15 at tt dump ends a -50 ps comparison 1.5 mV higher and a +50 ps one 1.9 mV lower than it began, and carries that into the next. The idle cascode drain sits at dump, and it meets out through the make-before-break overlap of its switches and when it is next switched over, so a share of the error charge comes back with the other sign. With dump held by an ideal source at the held level and the buffer's output moved off it (a diagnostic copy of the cell, not a design), the same run reads 0.98 at both ends and 0.975 over the range at tt, and 0.98 at both ends and 0.985 over the range at ss_hot and 0.35 VDD, where the DN side read 0.65.

Raising Cd from 200 fF to 1 pF moved the slope at tt from 0.916 to 0.943, but doubled the charge at zero error (+0.040 to +0.079 fC, about 3 ps more offset at code 15) and made the slope 1.19 between -5 and 0 ps. At ss_hot and 0.35 VDD the start-up run failed the detector_offset bench's settling check, with dump still moving by 0.34 mV over its last 40 ns, which may point at the buffer's stability with the larger load. It was not kept. A fix must hold dump at out at the speed of one comparison: a buffer with a crossover near a GHz, or a large dump capacitance with a buffer compensated for it, checked with pump_dev's loop gains. Until then the model and the trim take the pump gain from pulses (DR15), and the loss depends on the error's size, which a linear detector gain does not carry.

## bias_gen

### Pulse gain depends on the order of the delays it is read from

In the sign-off run of 3178280 the model bench read the pulse gain at code 27 from its seven delays in sequence (-50, -20, -5, 0, +5, +20, +50 ps) as 0.969, 0.958 and 0.908 of the DC current at tt, ss_hot and ff_cold, while the loop bench, which reads only -20, 0 and +20 ps at the same code and nearly the same lock voltage (0.351 and 0.324 V against 0.33 V at ss_hot), read 0.911 and 0.823 at tt and ss_hot. The transistor run's own correction lay at 0.894 and 0.774 of four DC pulses, within 5 and 9% of the loop bench's reading (schematic). The charge of a window carries part of the net charge of the windows before it through the dump node (the note above), so a -20 ps window read after a -50 ps one reads more charge than one read first. The loop's own history is closer to the short plan. The model bench's gain, and so its bandwidth, is therefore high by about 6% at tt and up to 20% at ss_hot. It is not fixed: the model bench should read its gain with the loop bench's plan, or the dump node must settle within one comparison. It stands on signoff/pending.

### Error amplifier offset at ss_hot

The first amplifier had a pmos input pair at 0.35 VDD and an nmos mirror load. Its output sat near 0.35 V while the load diode sat near 0.2 V, and the low gain turned that imbalance into a 15 mV offset at ss_hot, so the unit current was 6.5% high. The amplifier now has an nmos slvt pair at 0.5 VDD with a pmos load, so the output and the load diode are both one pmos gate below vdd. The offset is now under 3 mV at every corner (operating point, schematic).

### Slow start-up at ff_cold

With 1 pF on pg the amplifier slewed pg down at about 5 mV/ns, and the master current had still not settled 70 ns after the supply was up at ff_cold. The compensation capacitor is now 0.2 pF, which keeps the second pole at the Rs node well above the loop crossover.

### Start-up transients end in NaN at large time steps

At ff_cold, start-up runs with both pumps loaded failed with "timestep too small" and NaN node voltages at a random time once the time step grew to 0.2 ns. A DC operating point with the supply up did not converge either. The BSIM-CMG model used through OSDI has no voltage limiting, so a large predicted step can reach a bias where it returns NaN. The pump_match testbench therefore ramps the supply and every input from zero over 20 ns and uses first-order integration with a 50 ps step limit, and no failure has been seen since.

## loop_filter

### Preset slower than 50 ns at ss_hot

With 24-fin level switches, the preset from 0.35 to 0.65 VDD took 56.7 ns to bring Cz within 1 mV of its level at ss_hot (transient of bias_gen and loop_filter, schematic). The level switches were doubled to 48 fins, and the same step now takes 40.8 ns at ss_hot. The drift of Cz after release stays under 0.5 nA equivalent at every corner. With Cz raised to 21.5 pF for the larger pump current, each level now has its own divider and larger switches, and the step takes 38.2 ns at ss_hot, 24.9 ns at tt and 15.2 ns at ff_cold (preset_dev, schematic). Cz is now 20.5 pF. preset_dev at tt with it brought vctrl within 1 mV in 24.05 ns and Cz in 23.75 ns, a time constant of 4.50 ns, which the loop model's plant takes at every corner; ss_hot and ff_cold were not rerun. At the 38.2 ns of ss_hot (a time constant near 7 ns) the fit counts, which start about 6.5 cycles after a preset change, would move by about 0.1 count.

### R bypass above 500 Ohm

With 16 fins a side the R bypass gate measured about 0.83 kOhm at 0.65 VDD at ss_hot (operating point with 10 uA forced into vctrl, schematic). It now has 32 fins a side and measures about 0.43 kOhm there, while the level switches onto Cz measure 0.39 kOhm at most.

### Preset transition fails at 50 ps steps

The switch-over from vp35 to vp65 stopped with "timestep too small" at tt when the step limit was 50 ps. With a 10 ps limit (5 ps at ff_cold) the run completes. The loop runs at 2 ps steps and is not affected.

### Gated ladder shorted the level pins

A first gated preset put a 600 Ohm ladder with a pmos header and an nmos footer on the same level nets as a high-value ladder left in bias_gen, so that the weak ladder would hold the levels between presets. With the header and footer off, the strong ladder's middle resistors still tied vp35, vp50 and vp65 together, and the span between the outer levels collapsed to almost nothing after release (preset_dev, ss_hot, schematic). An idle tap near a rail would also bring one of its level switches to zero gate bias and let it leak onto Cz. Each level switch now has its own divider, which runs only while its level is selected and is gated at the rail that reverse-biases the switch, so an idle tap sits at vdd for the nmos switches and at vss for the pmos switches.

### Divider gate resistance moved the preset levels

The divider gates (640-fin nmos, 960-fin pmos) were taken as 6 Ohm and their resistors shortened by that much. They measured about 8 Ohm at tt and 11.6 Ohm at ss_hot, which narrowed the 0.35 to 0.65 VDD span by 1.4% at tt and 2.8% at ss_hot (preset_dev, schematic), an error that the gain fit would take as oscillator gain. The gates were doubled and the resistors shortened by 4 Ohm, and the span is now within -0.66%, +0.07% and +0.33% at ss_hot, tt and ff_cold. A selected level draws 0.98, 1.25 and 1.64 mA at ss_hot, tt and ff_cold, and the idle gates leak about 15 uA from the supply at ss_hot and under 1 uA at tt, against 0.29 mA all the time for the first-cut ladder.

## pfd

### Operating point of the reset loop

The first deck with four PFDs and pump_logic stopped before the transient, with every node at NaN after gmin and source stepping failed. The reset loop has dynamic nodes and a mid-rail DC solution, so Newton has nothing to hold on to. The benches now ramp the supply from zero over 200 ps, so the operating point is the all-zero state. The false_lock bench also runs with uic, because its .ic on the loop filter put ngspice back into gmin stepping at ss_hot, whose recovered "singular matrix" warning benches/ngspice.py counts as fatal.

### Reset delay too long

The first cut built reset from a NAND, an inverter, a NOR with the enable and a second inverter, seven gates round the loop. Its reset delay was 47 ps at tt and 65 ps at ss_hot (schematic, four PFDs into pump_logic with a stand-in pump load). The retiming flip-flop now takes an inverted en, so its output is an active-high enable that goes straight into one NAND with both_n, and the loop has five gates (38 ps at tt in pfd_dev). Gate delay moves by about 1.8 times between ff_cold and ss_hot, which is more than the 30 to 50 ps window allows, so one end of the corner range lands a few ps outside it.

### Self-oscillation on a half-low input

In the false_lock runs at tt, an enabled PFD gave 40 ps up and dn pulses every 330 ps while its quad_divider was held in reset. With clk high the divider holds q0 at 0.21 V instead of 0 V, the nmos on r conducts, and y_up leaks low through it in about 300 ps. The pfd was left as it is because the input is outside its logic levels, and the pulses stop at the divider's release. The false_lock bench judges the aligned run only after start-up.

### Late V release does not give the second stable state

The retiming flip-flop arms every PFD on its own R falling edge, and with V exactly half a period late the V edge then arrives with that edge and is missed. Releasing the V quad_divider one cycle after the R one therefore makes all four PFDs pump up, which is an acquisition that ends in true lock, if the dividers hold (q0, q90) = (0, 0) cleanly in reset. The false_lock bench releases V one cycle before R instead, so PFD0 and PFD90 meet their V edge first while PFD180 and PFD270 are still held by R. At tt the present dividers, whose q180 and q270 toggle during reset, make the run settle with PFD90 pumping down and the other three pumping up, and the flag fires in both release orders.

### Longer reset pulse does not restore the pump gain

With four minimum inverters between both_n and the reset NAND, the reset pulse at the PFD's output went from 36.5 to 55.4 ps at tt, and the pump's output gate stayed open 70 ps against 52 ps. The pulse_dev curve at code 15, tt and 0.5 VDD read -0.481, -0.187, -0.029, +0.026, +0.089, +0.266 and +0.578 fC per comparison at -50, -20, -5, 0, +5, +20 and +50 ps, a slope of 0.927 of the DC current over the range against 0.916, with the same fall to 0.85 and 0.90 at the ends (pulse_dev, tt, schematic). The loss comes from the dump node (charge_pump, "Pump gain falls with the pulse width through the dump node"), and the overlap of UP and DN does not touch it, so the reset stays at five gates.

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

### Mismatch bench still over its time with the window at 3 ns

In the sign-off run of 3178280 the mismatch bench took 21.6, 21.9 and 23.0 minutes at tt, ss_hot and ff_cold (quad_skew, schematic), nearly all of it in the 30 seed runs of 8.1 ns at 2 ps steps. Since the retiming flop comes up released, the feedback side no longer waits for a clean R0 edge after power-up. In that run every edge from 1.3 ns on lay within 0.11 ps of the same edge 5 ns later, in every seed at all three corners, and only the edges of the supply ramp near 0.15 ns were off. The window now opens at 1 ns and the run stops at 5.3 ns, 0.2 ns after the latest fourth edge (5.10 ns at ss_hot). The figure then read 5.813, 6.806 and 5.001 ps at tt, ss_hot and ff_cold against 5.824, 6.827 and 5.008 ps in the sign-off run, and the bench took 11.2, 10.7 and 11.3 minutes with the machine shared (signoff sim, schematic). The model bench's nominal clock_path deck, rerun with the new window, moved no spacing by more than 0.13 ps (ss_hot, schematic).

Steps of 2.5 ps moved the spacings of seed 1 at ff_cold by up to 0.3 ps against a 1 ps run, where 2 ps stayed within 0.11 ps, and 3 ps stopped with "timestep too small" at ff_cold, on ref_in and again with 2 fF on ref_in and on the clock driver's input (quad_skew deck of seed 1, schematic). The step stays at 2 ps. Sources started 0.3 ns later would bring the first clean edge forward, but they moved the feedback divider's phase from 25 ps to 335 ps after the reference, and through the PFD loads the reference spacings moved by up to 0.26 ps against the same deck with sources at 0 (seed 1, tt), so the sources still start at 0. A seed takes about 23 s with the machine shared, so 30 seeds of this deck at 2 ps cannot come under about 11 minutes a corner.

### Mismatch bench over its one-core budget

The mismatch bench must finish a corner within 3 minutes of one core, measured alone. In the sign-off run of e7b9b3e it took 18 to 19 minutes a corner with the machine shared. Run alone, the deck of seed 1 (5.3 ns at 2 ps) took 2873 time points and 8349 to 8502 Newton iterations at tt, ss_hot and ff_cold, and over 90% of its time went into device evaluation. A seed carries 303 BSIM-CMG devices, 148 of them in the four PFD loads, so the run length, the step and the iterations a point set the time. The window (1 to 5.3 ns) already holds only the four edges a side that the spacings use. The time of one iteration moved between 1.2 and 2.7 ms for the same deck with the load that other users put on the machine, so the trials below count iterations.

Two changes are in the bench:

- Newton tolerances of 10 uV and 1 nA in the seed decks, in place of 1 uV and 1 pA. At 3 ps they cut the iterations of seed 1 at tt from 6198 to 5646, and no spacing moved by more than 0.005 ps. A node tolerance of 100 uV saved 1% more but stalled a release deck (see the feedback_divider notes).
- Steps of 3 ps at the tt and ss processes, 1996 points a seed. Every spacing of seed 1 stayed within 0.08 ps of the 2 ps run (tt and ss_hot). A deck that stalls at 3 ps runs once more at 2 ps, and none did in the runs below. At ff_cold 3 ps stalls on the reference buffer's regenerative clk/clkb edge, with gear as well, and 2.5 ps moved the spacings by up to 0.19 ps against 2 ps, so the fast process keeps 2 ps.

| Corner | Step | Figure, sign-off of e7b9b3e | Figure now | CPU | Wall | Load average |
|---|---|---|---|---|---|---|
| tt | 3 ps | 5.81 ps | 5.77 ps | 4.61 min | 4.62 min | about 6 |
| ss_hot | 3 ps | 6.81 ps | 6.77 ps | 4.43 min | 4.44 min | about 6 |
| ff_cold | 2 ps | 5.00 ps | 5.00 ps | 5.78 min | 5.78 min | about 6 |

These are the bench's own `--corner` runs (schematic, one ngspice at a time, other users' runs on the machine). The bench of e7b9b3e, run the same way at tt, took 6.45 minutes and read 5.81 ps (3.38 ps on the reference side, 3.47 ps now). The figure moved by at most 0.04 ps and the reference side by 0.09 ps, and we hold both to 0.1 ps of the 2 ps run. The bench still misses its 3 minutes at every corner. At 1.2 ms an iteration, the best seen, 30 seeds of about 5600 iterations (tt and ss) and 7600 (ff_cold) come to 3.4 and 4.6 minutes, so the budget needs fewer devices a seed or a longer step through the reference buffer's edges, and neither is in the bench's hands.

What did not help:

- Several seeds in one deck. The step limit binds at every point, so a batch takes the same points as one seed, and Newton goes on until the slowest seed has converged, so a batch can only cost more. A run costs well under a second beyond its transient.
- Sources started so that the first clean edges come at 0.62 ns, with the clock driver from 0.25 ns and the reference starting high and falling at 0.5625 ns, which keeps V270 22 ps after R270 (seed 1, tt). The run could stop at 4.6 ns with 13% fewer iterations, but at ss_hot the feedback divider of seed 4 started a quarter period later and had no fourth edge by 4.8 ns, and the first edges lay up to 0.13 ps off their steady state, which moved the closing spacings by up to 0.14 ps. The sources still start at 0.
- reltol of 1e-2, with 7% fewer iterations and spacings moved by up to 0.03 ps, too little to be worth the looser solution.
- Steps of 4 ps, which stalled at tt on ref_in and at ss_hot ran but moved the reference spacings by 0.2 ps.

### Mismatch bench at 3.5 to 5 minutes a corner run alone

Run alone with its own `--corner` (one ngspice at a time, schematic, fdbe222), the bench took 3.47 minutes of CPU at tt, 3.65 at ss_hot and 5.05 at ff_cold, with wall time within a second of CPU, and read 5.768, 6.770 and 5.001 ps, the figures of the sign-off run of fdbe222. Other users' runs kept the load average near 6 during the tt and ss_hot runs and between 1.5 and 6 during the ff_cold run. The 3-minute budget is missed at every corner, and the 2.2 minutes aimed at for ff_cold are out of reach of the deck.

The time is device evaluation. The deck of seed 1 at ff_cold (5.3 ns at 2 ps) took 2873 time points, 7636 Newton iterations and 10.5 s, and 91% of it went into the matrix load of the 303 BSIM-CMG devices, about 1.3 ms an iteration. Parsing and loading the models took 0.02 s, and factor and solve 0.5 s, with KLU as with the default solver. We tried the levers below on that deck (quad_skew deck of seed 1, schematic, branch h19-skew), and none is in the bench:

- Several seeds in one deck. Seeds 1 to 3 in one deck took 33.2 s against 32.2 s for their three decks (ff_cold), with the same 2873 points and 7721 iterations, and every spacing agreed within 0.002 ps. The step limit sets every point, every device runs at each iteration, and a run costs nothing to start, so a batch cannot win.
- Longer steps at ff_cold. Steps of 3 ps stopped with "timestep too small" on ref_in at 2.5365 ns, during a reference edge, with the default tolerances, trtol=50, itl4=100 and KLU alike, and with gear at 1.2865 ns. Steps of 2.7 ps stopped at 5.0522 ns. Steps of 2.5 ps ran but moved the spacings by up to 0.30 ps against a 1 ps run, where 2 ps stays within 0.11 ps.
- The step left to the truncation error under a 10 ps limit. It stopped on ref_in at 0.66 ns at tt and on the reference buffer's input stage at 0.105 ns at ff_cold, in the supply ramp, and at 0.135 ns at tt with gear or xmu=0.4.
- reltol of 1e-2 saved 6.5% of the iterations and gear none.

The window cannot shrink either. The first settled rising edges follow the reference edges at 1.25, 2.5, 3.75 and 5 ns (1.298, 2.548, 3.798 and 5.049 ns on the reference side of seed 1 at ff_cold), since the edges of the supply ramp near 0.15 ns are off, and the four spacings need one rising edge of every phase. A seed therefore needs about 2000 points at tt and ss_hot and 2650 at ff_cold at the steps that resolve its edges, and at about 1.3 ms an iteration 30 seeds of 303 devices cost about 5 minutes at ff_cold on this machine. The budget needs fewer devices a seed or models that take a longer step through the reference edges.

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

### Feedback quadrature skew over its mismatch budget once the divider is drawn

With the reference buffer, the feedback divider and the PFD loads drawn with both quad_dividers, the feedback side's spacings have a sigma of 1.73 to 1.79 ps at tt and 2.02 to 2.09 ps at ss_hot, against 0.7 to 0.9 ps on the reference side (quad_skew, tt and ss_hot, schematic, 30 seeds). The figure is 5.82 ps at tt, 6.83 ps at ss_hot and 5.01 ps at ff_cold (quad_skew, ff_cold, schematic), set by the feedback side each time. With the quad_dividers alone drawn the feedback side gave 2.40 ps at ss_hot, so most of it is the feedback divider's own mismatch, which moves the duty of clk_fb from seed to seed. The row's 10 ps holds, but the mismatch term alone is now over the 4 ps at 3 sigma that the skew budget gives it. The cell is not changed yet, and which of its devices set the spread has not been traced.

### Release bench over its time

In the sign-off run of 3178280 the release bench took 13.0, 12.6 and 12.1 minutes at tt, ss_hot and ff_cold (release, schematic), in 16 runs at 2 ps steps. With the reference and clock sources starting at 0, R0 rose in the supply ramp at 0.15 ns and next at 5.06 ns, so every run spent 5 ns in reset before the retiming edge, and a late release ran on to 10.3 ns. The sources now start 0.3 ns in, after the ramp. R0 then comes up high and rises first at 2.85 to 2.87 ns at all three corners (held-reset runs, schematic), the launch release 1.27 ns before it falls after the edges have settled, and each run is 2.2 ns shorter. Both sources move together, so the clock keeps its phase to R0 (at tt R0 rises 57.9 ps after the start of a clock source edge, against 57.5 ps before). Releases at -5, +5 and +50 ps were dropped, because the bisection already puts three releases on the late side nearer to the decision point and a late release costs a whole R0 period more. Steps of 3 ps held every figure at tt, but at ff_cold a bisection run stopped with "timestep too small" on ref_in at 2.84 ns, so the fast process keeps 2 ps.

The bench then took 4.4, 3.4 and 4.6 minutes at tt, ss_hot and ff_cold with the machine shared (signoff sim, schematic, the tt run still with the +50 ps release). Against the sign-off run the retiming edge came 2.2 ns earlier, the decision point moved by 0.12, 0.27 and 0.27 ps and the worst V0 offset by at most 0.16 ps, and release_aligned is 1 at every corner.

### Release bench over its two-minute budget

The release bench must finish a corner within 2 minutes of one core, measured alone. The bench of e7b9b3e took 2.14, 1.64 and 2.79 minutes at tt, ss_hot and ff_cold (release, schematic, one ngspice at a time, other users' runs on the machine) in 13 runs: the held-reset run, six sweep releases and six bisections. At tt, 68% of its 28174 time points went to the six late releases, which wait a whole R0 period for the next edge, and every run spends about 2.8 ns before its release.

The bench now runs 10 decks:

- The sweep keeps the launch on the falling clk_ref edge and the releases 625 ps and 50 ps early, and puts a late one 10 ps early in place of the one at 0. The releases at -200 ps and +625 ps are gone. The bisection between -50 and -10 ps needs five halvings to come within 1.25 ps of the decision point, where six between -50 and 0 ps reached 0.78 ps. A release 625 ps late still runs when no sweep release comes out late.
- The held-reset run stops at 3.3 ns, past the retiming edge at 2.85 to 2.87 ns.
- The decks carry the clock benches' Newton tolerances (see the quad_divider notes), and a deck that stalls at 3 ps runs once more at 2 ps. With a node tolerance of 100 uV the held-reset deck at tt stalled at 1.03 ns on the clock driver's first inverter, and it runs through at 10 uV.

| Corner | Decision from R0, e7b9b3e | Now | Worst V0 from R0, e7b9b3e | Now | release_aligned | CPU | Wall |
|---|---|---|---|---|---|---|---|
| tt | -23.05 ps | -23.13 ps | 0.2303 ns | 0.2303 ns | 1 | 1.39 min | 1.38 min |
| ss_hot | -31.64 ps | -31.88 ps | 0.2394 ns | 0.2394 ns | 1 | 1.35 min | 1.34 min |
| ff_cold | -17.58 ps | -16.88 ps | 0.2240 ns | 0.2239 ns | 1 | 1.84 min | 1.84 min |

These are the bench's own `--corner` runs (schematic, one ngspice at a time, load average 5 to 7 from other users). The time points fell from 28174, 24292 and 36916 to 18286, 18346 and 25765 at tt, ss_hot and ff_cold. The decision point moved by less than the bisection's 1.25 ps, the worst V0 offset by under 0.1 ps, and the row holds at every corner. The fast process keeps its 2 ps step, so ff_cold is nearest the budget.

## out_buffer

### Duty error of 2.9% at ss_hot

A three-stage inverting buffer (2, 6 and 20/18 fins) moved the duty of its 4.8 GHz input by 2.4% at ss_hot, because the odd stage leaves one rise-fall difference uncancelled and the pmos loses more strength than the nmos at 125 C (clock_dev, ss_hot, schematic). The buffer now has four stages, so the rise and fall differences cancel in pairs, and its last pmos is 30 fins against 28 for the nmos.

## Control logic and its bench

### PRESET lasted 2000 cycles after BIAS

In the first smoke run (tb/smoke_tb.sv, Icarus) BIAS handed over to PRESET without clearing its timer, so PRESET counted on from 40 through the whole timer and the calibration started about 2000 cycles late. BIAS now clears the timer when it hands over.

### Divider held before every PFD had taken its disable

When the loop was opened from ACQUIRE or LOCKED, fb_reset_o rose two cycles after the enables fell, while a PFD takes its disable only on the falling edge of its own R phase, up to 5 ns late (smoke test). The divider's reset then stops V with a PFD still enabled, which leaves that PFD pumping. fb_reset_o now waits three cycles (PFD_OFF_WAIT).

### Register writes lost in the reset synchroniser

The logic bench's first cold starts at N = 8 and 12 ran at N = 10: the bench wrote CTRL on the second clk_ref edge after rst_ni rose, while the registers were still held by the two-flop reset synchroniser (logic bench, tt). The register map now says that writes are taken from the third rising clk_ref edge after the release, and the bench waits three cycles.

### Loop model failed to compile under cocotb

Every case failed at its first plant call with a numba typing error in np.sort. cocotb rewrites the asserts of every module it imports, numba's quicksort among them, and numba cannot type the rewritten code. The runner now limits the rewriting to the cases' own module (COCOTB_REWRITE_ASSERTION_FILES).

### Override codes outside the measured pulse gain

The band-edge and register cases first set pump codes 25, 35 and 40, and the plant stopped: the model holds the pumps' pulse gain only within 4 codes of a measured code (30 in the fitted files). Those cases now override the code with the corner's natural trimmed code, or 3 above it.

### No release offset held the model in a false state

A first release of V0 2.73 ns late raised no overlap and the loop pulled in to true lock. With the logic's release order (fb_reset_o on a falling edge, the enables 1.5 cycles later, each PFD retimed on its own R phase), a sweep of release offsets from 0 to 10 ns in 0.25 ns steps held the model in a false state for at most one offset at each corner and N, and for none at ff_cold (plant alone, fitted files). The false states exist: with the divider released and the PFDs enabled together on a falling edge three half periods before R0, a start 2.73 ns late holds every V 1.24 ns from its R with overlap every 5 ns, at every corner and N. The logic bench builds its false-state case from that core fault, and the logic restarts to true lock from it.

### Lock check on windows that end on reference edges

The mode switch case read the plant as unlocked 600 cycles after the switch, with a drift of 0.001 ps. lock_check counts clk_fb edges over [start, stop), and with the window's ends on reference edges a clk_fb edge at the same time falls in or out with the least phase move. The bench's checks now end half a reference period before an edge, as figures.lock_time_s does.

### Gap case without a case at ff_cold

With the target a quarter of the step above the slower band's centre, the two bands' room at ff_cold differed by less than the count slack, and the logic kept the faster band, which the headroom rule allows there (logic bench, ff_cold). The case now puts the target where the slower band is ahead by most, 3.0 to 25.7 counts over the corners and N, and fails where that margin is within the slack.

## Static phase error over mismatch seeds

make seeds repeats the detector_offset bench's charge balance over seeds 1 to 30 at tt, ss_hot and ff_cold, at code 15 (the bench's code, since the offset in picoseconds is the charge offset over the pulse gain and both scale with the code) and 0.5 VDD held. Both clock paths are on transistors as in the pulse-gain deck: a ref_buffer and a quad_divider on each side, the V side's ref_buffer standing in for the feedback divider's output stage. Every device of both ref_buffers, both quad_dividers, the four PFDs, pump_logic and both pumps carries threshold mismatch of 15 mV over the square root of its fins, each instance from its own generator, so that seed 1 carries the loop bench's draw on the cells both draw. The static phase error is the zero crossing of the net charge per comparison against t(Vk) - t(Rk) at the PFD inputs, averaged over the four PFDs of each window, which is the loop bench's definition. Its 3 sigma is |mean| + 3 sigma over the 30 seeds. A seed whose balance lies beyond the three windows is read once more with the windows centred on its first estimate.

### Pump currents from an operating point

Each seed first read both pumps' UP and DN currents from two operating points of pump_logic, both pumps and bias_gen at code 15. With nominal devices at tt they read 3.86 uA UP against 11.54 uA DN on pump 1 and 0.97 uA UP on pump 2 (seeds bench, tt, schematic), where pump_match reads the two sides within 0.1%. The operating point most likely lands in the cascode bias's second stable state (charge_pump, "CASCODE BIAS" in the cell). The transient pump runs of the model bench would add about a quarter of a minute a seed, so the model now takes each seed's whole offset as pump 1's UP and DN charge mismatch, m = -d / (t + |d|/2) for an offset d and the fitted reset pulse t, which places the model's lock at the seed's balance. Pump 2 stays at its fitted currents, since it acts only where two PFDs overlap, and the pulse run reads its charge apart.

### Start-up stalls at 50 ps with some draws

With seed 5 at ss_hot and seed 7 at ff_cold the start-up of the detector and pumps stopped with "timestep too small" on node code0 during the supply ramp (9.87 and 10.97 ns) at the corner's step and at the 50 ps fallback, which the detector_offset bench does not meet with nominal devices (seeds bench, schematic). At 20 ps the ff_cold start-up of seed 7 ran through in 31 s. The seeds bench falls back to 20 and then 10 ps.

### Pump 1 sinks charge at every delay with seed 24 at ss_hot

With seed 24 at ss_hot, pump 1 took -5.3 fC a comparison at all three delays (-5.24, -5.53 and -5.59 fC at -20, 0 and +20 ps), about 4.2 uA on average, while the PFD inputs compared at the expected delays and dump sat 3.5 mV above vctrl in the start-up (seeds bench, ss_hot, schematic). The charge even falls with the delay, so the bench stopped with "UP and DN are swapped" and the ss_hot run ended there. The pump's draw holds a DN path that stays on through the pulses, which was not traced further. It is a failure of the seed and of the make target, and the statistic at ss_hot below covers seeds 1 to 23 and 25 to 30 with seed 24 counted as failed.

### Static phase error far over 30 ps at 3 sigma

The figures below come from make seeds with the seeds bench between 671153a and 6f49987, whose later commits add the start-up fallbacks and the resumption of a run but leave the reading as it was (schematic). The ff_cold run is whole. At ss_hot the run stopped at seed 24 (above), and seeds 25 on ran in a folder of their own, so it has 29 seeds. At tt the run was resumed from seed 14 after a first run reached seed 13. The spur is the loop model's at N = 12 on the corner's fitted file, with each seed's spacings of both quadrature dividers and its offset as pump 1's charge mismatch.

| Seeds bench, schematic | tt | ss_hot | ff_cold |
|---|---|---|---|
| Seeds read | 30 | 29 | 30 |
| Static phase error, nominal devices | -4.46 ps | -1.60 ps | -3.26 ps |
| Static phase error, mean and sigma | 5.3 and 33.9 ps | 13.7 and 44.9 ps | 4.6 and 29.5 ps |
| Static phase error, abs(mean) + 3 sigma (30 ps) | 107.0 ps | 148.4 ps | 93.0 ps |
| Worst seed | -84.6 ps (seed 2) | -102.3 ps (seed 2) | -77.1 ps (seed 2) |
| Seeds beyond 30 ps | 12 | 15 | 8 |
| Loop bench, one draw (31150b9) | 7.79 ps | 12.50 ps | 7.76 ps |
| Spur by the model, N = 12, mean and mean + 3 sigma | -74.3 and -61.1 dBc | -74.6 and -58.1 dBc | -73.5 and -61.3 dBc |
| Spur by the model, worst seed | -64.6 dBc (seed 2) | -64.3 dBc (seed 2) | -64.2 dBc (seed 2) |
| Model bench at 10 ps skew and 5% pumps (31150b9) | -42.9 dBc | -46.6 dBc | -39.9 dBc |
| Charge slope over the seeds | 0.0079 to 0.0134 fC/ps | 0.0064 to 0.0103 fC/ps | 0.0095 to 0.0177 fC/ps |

The spread is set by pump 1 alone. With seed 2 at tt, each block group drawn alone reads -83.15 ps with the pumps, -5.01 ps with the four PFDs and -4.89 ps with pump_logic, against -4.46 ps with nominal devices (seeds bench, --block-seed 2, tt, schematic). In that seed's start-up, pump 1's dump sits 13.5 mV above vctrl, against -0.2 mV with nominal devices and -5.7 mV in seed 1. With pump 1's dump buffer (Nm103 to Nm107) back to nominal and the rest of the seed's pump draw kept, the charge a comparison in the middle window fell from +0.64 to +0.10 fC and the crossing moved from about -71 to about -14 ps (a copy of the pumps-alone deck, first windows only, Cz not counted, tt). This is the charge of the charge_pump note on the dump buffer's first stage: every pulse moves each idle cascode drain, about 35 fF, from the dump level to out, on both sides with the same sign. Here 13.5 mV moved the balance by about 57 ps, some 4 ps a millivolt at code 15 at tt. The buffer's systematic offset is under a millivolt, but its pair has 8 fins and its loads 12, so its random offset is several millivolts at one sigma, and that alone gives tens of picoseconds.

A copy of the same deck with every device of both pumps' dump buffers at nine times its fins and current (Rb, Rl and Rz a ninth, Cc and Cd nine times, and each device's draw a third, as nine times the area gives) put dump 4.4 mV above vctrl in the middle window and the crossing at about -37 ps (first windows only, from the present cell's start state, tt). Nine times the area removes about two thirds of the buffer's share, as the square root of the area says, and leaves the seed beyond 30 ps.

Sizing the pumps' and PFDs' matching devices up does not meet 30 ps. The PFDs and pump_logic add under a picosecond at the worst seed, and the dump buffer's offset falls only as the square root of its area, so cutting the spread four to six times for a 3 sigma of 30 ps needs twenty times the buffer's area and current or more, and the rest of the pump's draw still moved seed 2 by about 10 ps. The pump needs an idle drain level that does not come from an open-loop follower (for example the drain returned to out through its own switch, or an offset-cancelled buffer), and that is a change of the cell's structure. The cell was not changed, and pump_match, detector_offset and the loop bench were not run again.

## Measurement code and tables

### Clock path noise deck frozen whole had no operating point

The first noise estimate of the clock path took the whole reference deck (both quad_dividers, four PFDs, pump_logic, pump 1 and bias_gen) with every source held at its level at one instant of the transient and every node set there, and its operating point failed through gmin stepping, source stepping and the transient operating point, with every node at NaN (loop_noise, tt, schematic). The latches and the PFDs' dynamic nodes have several DC solutions or none, as in the quad_divider and pfd notes. Each switching node now gets its own deck with only the channel-connected stage that drives it and the gates that it drives, every other net held at its transient level, and the node held at VDD/2 through an inductor. These small decks converge at tt and ss_hot.

### Pump noise deck had no operating point at ff_cold

The pump noise deck first drove the pumps through pump_logic, as pump_match does, and at ff_cold its operating point failed through gmin stepping, source stepping and the transient operating point even with every node set from a 150 ns start-up transient (loop_noise, ff_cold, schematic). Without pump_logic, with the pump switch inputs at DC through 1 kOhm, source stepping completes. pump_logic's outputs are static in a .noise run, so nothing is lost, and the deck keeps the start-up transient for its node set.

### Steered pumps have no DC operating point at ff_cold in the noise deck

With the steered pumps, the pump noise deck's operating point fails at ff_cold with every switch off, with both on, and with the deck's start-up levels as nodesets (gmin and source stepping, then "Transient op failed, timestep too small"; model bench, ff_cold, schematic). More gmin and source steps and a different order of the four noise runs did not help. At the lock point of that corner (code 32, vctrl 0.357 V) the deck failed the same way, while code 33 at 0.3675 V ran (pump noise decks, ff_cold, schematic).

The nodes that stop it are those between the two switches of every off DAC bit. At -40 C they barely conduct, and at the end of the 150 ns start-up they still drift by about 1.7 mV in 10 ns, so their levels are no operating point and Newton swings them through its iterations. With 1000 iterations in place of 100, the both-off case converged from those levels, but the cases with one pump on still failed from the both-off levels. A first operating point with 0.1 fS from every node to ground (rshunt) converged in every case. Each switch state now has its own start-up transient and its own shunted operating point, and its .noise run starts from that point's levels with no shunt. The pump current of the .noise run must agree with the shunted one within 1e-4 of the larger of that current and 0.1 uA, and it did to about 4e-8 with a pump on (model bench, ff_cold, schematic).

### Pump noise deck without an operating point once the holds were compensated

With the holds' new compensation, the model bench stopped at ff_cold in the whole sign-off run of 32f6273, after its bandwidth rows: the shunted operating point of the pump noise deck with both switches on ended with every node at NaN (model bench, ff_cold, schematic). With 1 pS in place of 0.1 fS on every node it converged from the same start-up levels, but the .noise run without the shunt then failed from those levels in the same way ("Transient op failed, timestep too small", copy of the decks, ff_cold). The noise runs now keep the 1 pS shunt as well. It moves at most 0.7 pA a node, under 1e-7 of the pump current at code 8, and its noise current is about eight orders under the pumps', and the bench checks that the noise run stands at the current of the shunted operating point within 1e-4.

### Pump noise deck without an operating point with the third ring at ff_cold

With the third ring the lock point at ff_cold moved to code 24 and 0.364 V, and the pump noise deck's operating point with both switches off failed there after gmin and source stepping, with 1 pS on every node and from its own start-up levels (model bench, ff_cold, schematic), so the model bench stopped. The same deck converged with 10 pS and 100 pS (about 0.14 and 0.43 nA of off-state current). The deck now tries 1, 10 and 100 pS in turn and keeps the first that converges for its noise run; the noise run's current must still agree with the operating point's.

### Per-device noise totals of the OSDI devices

ngspice's integrated noise plot lists a total for each device, but for the BSIM-CMG devices these did not add up to the output's total (3.4e6 V for one device of an inverter pair against 1.5e-2 V in all, in a two-inverter test at tt), so they cannot pick out one stage's own noise. The noise bench integrates the output spectrum itself, and a stage's own noise is isolated by holding its inputs at DC instead.

### .noise without an AC input

A .noise run whose input source had no AC value stopped with "ac input not found" (an inverter test deck at tt, schematic), though the output noise does not depend on the input source at all. The noise decks now name a detached source with ac 1 as their input.

### Offset windows opened during the bias start-up at ss_hot

With the charge windows from 31.6 ns, the first run at ss_hot gave almost the same charge at all three delays (detector_offset, 0.35 VDD, schematic). The pump DAC bias pb0 was still 9 mV below its final value at 30 ns and the dump node 8 mV above out, so the current grew through the windows while the delay did. pb0 settles by 40 ns at ss_hot, so the first window now opens at 46.6 ns, and each window holds four comparisons (every detector once) to keep the bench near ten minutes a corner.

### Pulse gain read with two plans

The model bench read its pulse gain from seven delays in sequence and the loop bench from three, and since a window's charge carries part of the windows before it, the two printed 0.969 and 0.911 of the DC current at code 27 at tt (bias_gen, "Pulse gain depends on the order of the delays it is read from"). Every pulse run now opens with the loop bench's gain windows (-20, 0 and +20 ps after the same lead), the gain is the slope over those three alone, and the outer points follow in the same run with x2 off. Through blocks.pulse_gain at the model bench's hold of the sign-off run of 3178280 (0.3497 V, code 27, tt, schematic, DC currents from that run) the gain read 0.9115 with x2 off, against the loop bench's 0.9113 at 0.3511 V in that run, and 0.9195 with x2 on, against 0.9472 before. At ss_hot (0.3308 V) it read 0.8253 and 0.8801, against the loop bench's 0.8226 at 0.3235 V and the model bench's 0.9580 and 0.9520 before. The model's detector gain therefore falls by 6% at tt and 14% at ss_hot, and its bandwidth, margin, jitter and comparison figures move with it; the model bench has not been run whole with the new plan.

A settled hold reads more. With each gain delay held for three windows in turn (15 comparisons) at the same code and hold, the first window at each delay read 0.9165, the second 0.9448 and the third 0.9521 of the DC current (blocks.pulse_run with the delays -20, -20, -20, 0, 0, 0, +20, +20, +20 ps, tt, schematic). The charge at -20 ps hardly moved (-0.353 to -0.359 fC), while 0 ps went from -0.011 to +0.010 fC and +20 ps from +0.408 to +0.432 fC, so the history of the window before still sets about 4% of the gain after ten comparisons. The gain windows lie between the transistor run's correction of a phase step (0.894) and this settled reading.

### Detector offset moved by 1 ps with 4 ps steps

With detector_offset on the pulse gain's code and 4 ps steps, the offset at 0.5 VDD read -3.58 ps against -4.56 ps in the sign-off run (detector_offset, tt, schematic). The same deck at 2 ps read -4.42 ps from the new start state, so the step and not the start-up moved it. The offset is the small difference of UP and DN charge, about 0.01 fC a comparison for each picosecond, and that difference needs the finer step. trtol=1 at 4 ps read the same charges as 4 ps alone, and gear at 4 ps moved every window's charge by about +0.04 fC (-8 ps of offset). The bench keeps 2 ps.

### Pulse runs at ff_cold stop above 2 ps steps

A copy of the loop bench's pulse deck at ff_cold from the sign-off run of 3178280 (code 28, schematic) stopped with "timestep too small" on node ref_r at 4 ps steps, always within the first three reference edges: at 3.53 ns with trap, with trap and {wire_cap} on ref_r and ref_v, and with itl4=100, at 2.28 ns with trap and xmu=0.45, with reltol=2e-3 and with gear, and at 1.012 ns with gear at 8 ps. The step shrank to 5e-24 s, so Newton failed at every step size, as when a device model returns NaN. The pulse runs keep 2 ps at ff_cold. The model bench's own pulse deck at ff_cold (code 29, gain windows alone, branch h-model) stopped the same way on ref_r with gear at 4 ps (2.28 ns) and at 3 ps (1.02 ns).

### Device vectors not found in the gm/ID deck

The first gm/ID run stopped with "no such vector" for every device. The instance names were built by putting N in front of a name that already started with the device letter, so the deck held Nnn_l20_f1 while the saved vectors asked for @nn_l20_f1. The device name is now the instance name itself, and the vector names are made from it.

### DC sweep stops short of VDD

At ss_hot (0.665 V) and ff_cold (0.735 V) the supply is not a whole number of 25 mV steps, and ngspice ends the sweep at the last whole step below VDD. The tables then missed the top of the gate range, which is where switches are sized. A second one-point sweep at VDD is now appended, and the table script fails if a sweep does not end at VDD.

### Gate capacitance read as intrinsic only

The first tables labelled cgg as intrinsic plus overlap and listed the fringe separately as if it were extra. At VGS = 0 the reported cgg equals cgsext + cgdext to four digits, and in the operating point cgg is cggi + cgsext + cgdext, so cgg is already the total. The table comment now says so, and cg_fringe is kept as a separate column for reference only.

### Pump run stopped when UP switched off

The first pump run for the model fit stepped the code bits, the direction and x2 within one transient, with vctrl held through 100 Ohm. It stopped with "timestep too small" on node up0 wherever the code bits moved in 100 ps, and wherever UP turned off, even with 1 ns and 5 ns edges and with gear integration (model bench, tt, schematic). The code bits now move with 1 ns edges, and each direction has a transient of its own, with a third for the leakage with both pumps off.

### Pump bits added up wrong at ss_hot and ff_cold

With every code's current taken as the plain sum of its bits, code 15 came out 5.8% above its own reading at ss_hot, since each single-bit reading also carries the leakage of the five bits that are off (0.13 uA together). A code-0 reading to take that out then failed at ff_cold, where the code-1 step that followed had not settled in 10 ns (1.31 uA for 0.69 uA), because with no current the mirror gates had slewed to the rail. The runs now step the codes downwards, the common leakage is taken from the six bits and code 63, and codes 15 and 33 agree with it within 1.1% at ss_hot and 2.0% at ff_cold (model bench, schematic).

### Step case not settled after 200 ns at ss_hot

With the fitted leakage of 0.30 uA at ss_hot, the model's step case still drifted 1.75 ps over its 40 ns hold 200 ns after the step, against 1.2 ps for 30 ppm, so every N and mode read as unlocked. The drift is the tail of the filter zero, R Cz = 74 ns at ss_hot. The step case now settles for four R Cz when that is longer than 200 ns, and then drifts 0.39 ps (model bench, ss_hot, model).

### Kick shifts biased by the ring's drifting period

The first ISF runs failed their own linearity check, with doubled kicks 12 to 43% away from twice their single kicks and kicks of no charge moving the ring by 0.045 ps at ss_hot (ring_noise, tt, ss_hot and ff_cold, schematic). The ring's period still drifts by about 0.03 ps over the first 50 cycles after the start, and one period fitted to the whole run left each kick's shift biased by that drift times the spacing of its windows. Each kick is now read from the two windows beside it alone, with a period and its growth fitted to both, the first kick waits 12 periods, and the mean shift of four kicks of no charge is taken off every kick. The null kicks still move by -0.01 to -0.03 ps, so the kicks carry 2% of a node's charge each cycle, which puts the largest shift near 0.9 ps. At 0.5% a doubled kick missed by 10% at tt, and at 2% the doubled kicks agree within 5 to 6% (ring_noise, tt, ss_hot and ff_cold, schematic).

### Relative run folder broke every deck

A development run given `--workdir` as a relative path stopped on its first deck with "Could not find include file rel_probe/header.spice" (a one-deck probe through benches/ngspice.py, tt, schematic). The decks include the header and the cell netlist by the run folder's path, and ngspice runs inside that folder, so a relative path no longer leads anywhere. benches/ngspice.py now makes the run folder absolute before it writes the header and netlist.

### Pump bits of the steered pumps do not add up to code 15

With the steered pumps, the model bench's pump fit stopped because code 15 of pump 1's DN side read 11.44 uA against 10.89 uA from its bits at tt (5.1%) and 8.92 uA against 8.16 uA at ss_hot (9.4%), over the fit's 5% (model bench, tt and ss_hot, schematic). The fit took a code's current as the common leakage plus its bits' steps, which the steered pumps no longer follow. The fit now measures every eighth code whole and interpolates between them, with code 33 checked against the interpolation; it ran at tt and ss_hot in the whole sign-off run of a127930.

### Settling check stopped the fit on the leakage run at tt

The first settling check of the pump runs compared the raw current of each read with the 2 ns before it, and at tt it stopped the fit on the leakage run: -0.658 uA, then -0.633 uA (model bench, tt, schematic). That current is still charging Cz, which the read takes out, and the leakage itself is about a nanoampere. The check now compares the currents after Cz's share is taken out.

That share was Cz's nominal value times its slope, but Cz charged as 20.55 pF against 20.5 pF in that run (the preset switches on cz add to it), so 1.5 nA of the 0.63 uA still charging Cz at the read was counted as leakage. The bench read -1.75, -3.00 and -0.50 nA at tt, ss_hot and ff_cold that way. Cz is now fitted from how the current follows dVcz/dt over the last 20 ns of the run (20.55, 24.65 and 16.45 pF against 20.5, 24.6 and 16.4 pF), and the same runs then give -0.21, -0.11 and -0.31 nA (pump runs of the model bench, every corner, schematic).

### No operating point for the noise decks with the divider

With the ring's nodes held at their transient values and the divider, output buffer and bias generator in the deck, gmin stepping, source stepping and the transient operating point all failed, after 6 minutes (ring_noise, tt, schematic). The divider's latches have several states, and nothing holds them. Those loads sit behind the tap inverters and reach no held node at DC, so the noise decks leave them out.

### Divider still behind the ring at ff_cold

The first ring development deck ran the ring with the divider as the osc bench does, with r0 and fb_reset held low. That leaves the divider's retimed reset (node run) floating, and at ff_cold it started with qrst high, so fb rose once and stopped while the ring ran at 9.66 GHz (ring_dev, ff_cold, schematic). At ss_hot the same node happened to start low and the divider counted. The deck now releases fb_reset on a 1 GHz r0, as the clock development deck does, and the divider then counts 8, 10 and 12 at ff_cold. The osc bench keeps its static divider, since only the ring's frequency is read there and the tap isolates the ring from the divider's state.

### Offset bench over its time

detector_offset took 15 to 16 minutes a corner in CI, in three runs of 64 ns at 2 ps steps, and one such run took 6 to 7 minutes with the machine shared. Of each run, 44 ns went to the supply ramp and the start-up of the bias and holds. Each run now starts from the state of its PFDs, pumps, bias and filter at the end of a start-up run of those blocks alone, with the PFDs off and vctrl held, in 50 ps steps with Gear integration. The run holds that state with .ic in its own operating point, without uic, as the loop bench does, and its operating point gives the same recovered singular-matrix warnings on the PFDs' thermal nodes. The pumps then act from the first enabled comparison, each detector's first comparison reads low, and the first window opens at 11.6 ns, 8 ns after the enable. A run is 29 ns, and with a 150 ns start-up the bench took 10.1 minutes at tt, 10.8 minutes at ss_hot and 10.3 minutes at ff_cold with the machine shared (detector_offset, schematic).

The start-up fails the bench when a mirror gate, cascode bias, hold or dump node of either pump, or pb0 or pb1, moves by more than 0.2 mV over its last part. Over 120 to 150 ns the largest such move was 0.033 mV, on rd_dn at ss_hot and 0.65 VDD. With the ss devices at -40 C (the slow_cold crossing) rd_dn at 0.65 VDD settles with a time constant near 13 ns and was still 1.1 mV from its 200 ns level at 120 ns, and 0.06 mV at 160 ns (start-up run of the bench, schematic), so the start-up now runs to 200 ns and is checked from 160 ns. It takes 30 to 50 s, and the bench then took 11.3, 10.9 and 10.4 minutes at tt, ss_hot and ff_cold with the machine shared, with the same figures to 0.01 ps (detector_offset, schematic). The first version checked every node of the blocks and stopped at tt and ff_cold on nodes that may drift (the PFDs' dynamic nodes by 6 mV, Cz by 2.6 mV, and the stacks of the off DAC bits by 5 mV at ff_cold).

### Start-up state taken at the wrong vctrl

In the first start-up run vctrl was held through the bench's 100 Ohm. At the end of that run at tt, Cz was still 3.4 mV below its .ic level after the supply ramp and drew about 1.4 uA through R, so vctrl sat 0.14 mV off the held level, and the pump nodes that follow out were off with it. In the run, with Cz set to the held level, dump moved from 0.48 to 0.32 mV below out over the first 30 ns, and the charge per comparison at zero delay rose by 0.005 fC after the enable (detector_offset deck held at zero delay, ss_hot, 0.5 VDD, schematic). The start-up now holds vctrl directly. The charge then rises by 0.002 fC with a time constant near 7 ns after the enable, which is the pumps' own response to the first pulses.

### Offset runs at 4 ps steps

With a 4 ps step limit the run at tt read 0.032 fC a comparison at zero delay against 0.044 fC at 2 ps, about 1 ps of offset, and the four detectors spread from 0.024 to 0.042 fC against 0.040 to 0.046 fC. At ff_cold it stopped with "timestep too small" on node ref_r at 3.55 ns (detector_offset decks held at zero delay, 0.5 VDD, schematic). The bench keeps 2 ps. ngspice takes one step limit for a whole transient, and a source with closely spaced breakpoints would cut the order and the step after each of them, so a larger limit between the edges was not tried.

### Pulse runs at 10 ps steps

The first pulse run (code 33, x2 off, 0.5 VDD, tt, schematic) took 11.8 minutes at 2 ps steps with the machine shared. With a 10 ps limit it stopped with "timestep too small" on node ref_r at 2.02 ns, just after the dividers' release. At 4 ps it took 4.8 minutes and read a slope of 24.54 uA against 24.44 uA at 2 ps, while the charge at zero delay moved from +0.002 to -0.013 fC (pulse runs, tt, schematic). The offset is the detector_offset bench's figure, and the slope is all that the pulse gain takes, so the pulse runs take 4 ps at tt and ss. At ff_cold a 3 ps limit stopped with "timestep too small" on node ref_r at 18.5 ns (make fit CORNER=ff_cold on 9b86825, code 32, x2 off), so ff keeps 2 ps.

### Offset start-up at 100 ps steps

With a 100 ps limit the start-up run took 16 to 27 s against 29 to 46 s at 50 ps and ended within 0.001 mV of the same state at tt and ss_hot (0.35 and 0.65 VDD) and with the ss devices at -40 C, but at ff_cold and 0.35 VDD it stopped with "timestep too small" on node pump_x2 at 31.5 ns (start-up runs of the bench, schematic). The start-up keeps 50 ps.

### Pump staircase read before the holds settled

pump_match read each of its 18 levels 19 ns into a 20 ns step of one transient staircase, and at code 8 the reference holds were still moving there. At ss_hot, code 8 with x2 low, a transient held at the top level (0.67 VDD at the source) for 400 ns gave 5.0234 uA UP and 5.0260 uA DN, where the staircase had read 5.065 and 4.958 uA, so about 2% of the printed 2.007% mismatch came from the readings (pump_match decks, ss_hot, schematic). The bench now sweeps the output source in DC, with every node set from the end of a 100 ns start-up transient of the same deck, and fails when the DC current at the first level is more than 2% from the start-up's. At that first level, which the staircase had read after 200 ns, the two agree within 4e-5 in every case at every corner, and at the later levels the staircase was off by up to 1.3% at code 8 and 0.35% at code 33 at ss_hot. The bench then gave a mismatch of 0.104, 0.605 and 0.039% and a code error of 0.198, 1.533 and 0.069% at tt, ss_hot and ff_cold, against 0.826, 2.007 and 0.166% and 0.434, 2.211 and 0.111% from the staircase, with 25.37, 20.24 and 33.31 uA at code 33 as before (pump_match, schematic). It took 2.6 to 3.2 minutes a corner with the machine shared, against 18 in CI.

### DC sweep of the pumps stopped at ff_cold

Set from the start-up, the DC sweep at ff_cold converged at its first level and then stopped with "Transient op failed, timestep too small" at 0.316 V of the source, in the case of code 8 with x2 low and UP on (pump_match, ff_cold, schematic). A sweep in quarter steps stopped earlier, at 0.305 V, and 1 pS from every node to ground (.option rshunt) with 1000 iterations a point got to 0.375 V. With 10 pS the sweep ran through in 1.5 s and read the staircase's currents within 0.1%. The nodes between the two switches of an off DAC bit barely conduct at -40 C, as in the pump noise deck. The shunt moves under 8 pA a node, about 2e-6 of the current at code 8.

### Overlap runs at a 5 ps step limit

false_lock's two runs of 22 ns at a 2 ps limit took 6.7 to 6.8 minutes a corner in CI. At 5 ps the aligned run stopped with "timestep too small" on node ref_a at 0.65 ns at ff_cold. At 3 ps and 16.5 ns, which still holds three R0 edges in each run, both runs gave the R0, V0 and overlap edges of the 2 ps runs within 1 ps, V0 0.72 and 0.76 ps from R0 in the aligned run against 0.70 and 0.78 ps, and the same flags at ff_cold and tt (false_lock, schematic).

### Overlap raised before the release at ss_hot

At 3 ps steps at ss_hot, UP and DN of pump 1 stayed high together from 1.84 to 3.16 ns in both runs, while the R quad_divider was still held in reset and the PFDs ran on its half-low outputs, and overlap went high at 2.98 ns. The 2 ps runs had them high together for 0.17 ns there (false_lock, ss_hot, schematic). The second-state run judged its flag over the whole run, so that pulse alone would have met the row. Both flags are now judged over the same window, from SETTLE after the first R0 edge, where the second state raises overlap once every 200 MHz period and true lock leaves it low. The runs of every corner at 2 and 3 ps give the same two flags in that window.

### Pump start-up too short at the slow and cold crossing

With the ss devices at -40 C, pump_match stopped on its settled check: at code 8 with x2 low and DN on, the DC sweep gave 4.739 uA at the first level where the 100 ns start-up had reached 5.122 uA (pump_match, ss_hot at -40 C, schematic). The bias starts later there, and a 300 ns transient of the same deck read 5.122 uA at 100 ns, 4.742 uA at 150 ns and 4.739 uA from 200 ns on, which is the DC current. A case that misses the check now starts again over 200 ns. At that crossing three cases at code 8 needed the second start-up, the bench gave a mismatch of 0.045% and a code error of 0.118%, and it took 5.2 minutes with the machine shared. At tt, ss_hot and ff_cold every case settles in the first start-up.

### Offset bench over its time, one run at a time

detector_offset ran its three holds side by side in threads, which the one-run-at-a-time rule forbids. In sequence, one hold's run (29 ns at 2 ps with both quadrature paths) took 93 to 110 s alone and the start-up 20 to 70 s, about 5 to 7 minutes a corner. Of the 29 ns, 11.6 went to the reference edges, the dividers' release and the first comparisons. The R and V phases now come from eight inverters whose gates are driven by sources, in place of the two reference buffers and quadrature dividers, since both paths are alike. Each PFD is armed by one short R pulse and compares from 0.9 ns. A run then holds the same 19 comparisons in 24 ns, with 512 transistors instead of 568.

At tt and 0.5 VDD, with the new pump cell, this deck at 3 ps read -4.77 ps, with +0.0414 fC at zero delay and a slope of 0.01063 fC/ps, where the deck with both paths at 2 ps read -5.13 ps, +0.0412 fC and 0.01058 fC/ps (schematic). At the slow and cold crossing the two read -9.81 and -10.94 ps (+0.078 and +0.088 fC at zero delay), so the bench reads the offset up to 1.1 ps smaller than the deck with both paths, and that is its stated tolerance. At 4 ps the deck read another 1.0 ps smaller at tt and 1.4 ps smaller at the slow and cold crossing, from a zero-delay charge 0.010 to 0.014 fC lower, so the bench keeps 3 ps. Sources through 200 ohm in place of the inverters stopped with "timestep too small" on r0 at 4 ps at ff_cold, the inverters stopped there too at 4 ps and at 5 ps at tt, and once at 2 ps at tt on a source, so a run that stops on its time step runs again at 2 ps.

| Corner | Offset, e7b9b3e (ps) | Offset now (ps) | CPU (min) | Wall (min) |
|---|---|---|---|---|
| tt | 4.42 | 4.77 | 3.39 | 3.40 |
| ss_hot | 3.39 | 1.96 | 2.79 | 2.80 |
| ff_cold | 3.58 | 3.00 | 3.74 | 3.77 |
| ss_hot, passives 0.8 | 20.68 | 3.37 | 3.37 | 3.39 |
| ss_hot at -40 C | 10.42 | 9.81 | 4.01 | 4.03 |

These are signoff sim runs of the bench alone on 3180f48 and later (one ngspice at a time, schematic), and the figures now include the dump buffer change (charge_pump). The start-up takes 20 s at tt and 67 s at ff_cold, where it keeps its 50 ps step, and each hold's run 50 to 70 s. The bench stays over the 2 minutes a corner that we aim at. Fewer windows or no pump 2 would cut it further and move the figure, and neither was taken.

### Offset bench still over two minutes alone

In the sign-off run of fdbe222 detector_offset took 2.5, 2.5 and 3.1 minutes at tt, ss_hot and ff_cold. Alone, one ngspice at a time, it took 2.89, 2.60 and 3.30 CPU minutes, the same in wall time. At ff_cold the start-up took 57 s and the three holds' runs 46, 53 and 40 s, and at tt 17 s and 45 to 60 s (detector_offset, fdbe222, schematic). Every run is 24 ns at the 3 ps limit, so the runs alone take more than the 2 minutes a corner that we aim at.

A larger limit does not run. At ff_cold and 0.5 VDD the offset deck stopped with "timestep too small" on node r0 at 0.53 to 0.95 ns, the first R edges, with a 6, 10 and 20 ps limit and trtol=1, and with 10 ps alone (detector_offset deck of fdbe222, schematic).

The start-up can be shorter at ff_cold. It gives each hold 200 ns, because a hold step at ss_hot takes as long as the first segment. With 120 ns segments at ff_cold it took 34 s against 57 s, every watched pump and bias node ended within 0.001 mV of the 200 ns state, and the offsets read +1.196, -2.997 and -2.235 ps at 0.35, 0.5 and 0.65 VDD against +1.196, -2.998 and -2.235 ps (detector_offset at ff_cold with the shared start-up's segments set to 120 ns for the run, fdbe222, schematic). The same start-up at a 100 ps step with 120 ns segments ran through in 20 to 22 s at ff_cold, with the holds in the bench's order and with 0.5 VDD first, and every watched node ended within 0.0023 mV of the 200 ns state at 50 ps, so the stop at 100 ps in the note above no longer occurs with the present pump cell (start-up runs of the bench at ff_cold with the step and segments set for the run, fdbe222, schematic). The segment length and the step belong to the start-up that the model and loop benches share, so neither was changed here. With both the bench would still take about 2.7 minutes at ff_cold. The three windows, their lead and spacing comparisons and the three holds were kept, since each of them moves the figure.

### Pump bench start-ups shared by its cases

pump_match started each of its twelve cases with its own 100 ns transient, and those took nearly all of its time, since a DC sweep takes about a second. The start-up only has to bring each sweep into the right state, which the settled check confirms, so one transient a direction now steps through the six (code, x2) pairs, 100 ns for the first and 40 ns for each after it, and each sweep is set from the end of its own segment. A start-up that stepped from UP to DN as well stopped with "timestep too small" on node up0 at 101.4 ns at tt. With code 8 last, code 8 with x2 low missed the settled check by 2.2% at ss_hot after 40 ns and ran again alone, so code 8 now comes first. A case that misses the check still runs again over its own start-up. The bench then read 0.104% and 0.198% at tt, 0.605% and 1.534% at ss_hot and 0.039% and 0.069% at ff_cold with the old pump cell, within 0.001 points of the twelve start-ups' 0.104, 0.198, 0.605, 1.533, 0.039 and 0.069% (pump_match, schematic). With the new cell it read 0.104 and 0.198%, 0.607 and 1.533% and 0.039 and 0.069%, in 1.13, 0.74 and 0.76 minutes of CPU (1.14, 0.75 and 0.77 wall) at tt, ss_hot and ff_cold alone (signoff sim, schematic), where the twelve start-ups of e7b9b3e took 1.71 minutes at tt alone. At the slow and cold crossing code 8 with x2 low and DN on missed the check after the shared start-up and after its own 100 ns, and passed after 200 ns, as before. The bench read 0.045% and 0.119% there in 1.65 minutes, and 1.580% and 1.876% with the passives 0.8 times in 0.79 minutes (signoff sim, schematic). With the mirror slip of tests/faults/pump_mirror_slip.patch on a copy, the bench read a mismatch of 9.92% at tt (schematic).

### Overlap bench with the pumps as input loads

The pumps in false_lock are not biased within its 16.5 ns runs, so we tried the first two inverters of each pump's steering drive as the load of pump_logic in place of both pumps, the bias generator and the filter. The aligned run stopped with "timestep too small" on node ref_a at 3.4 ns at tt (false_lock, schematic), and the bench keeps its whole deck. Alone it takes 1.60, 1.66 and 1.60 minutes of CPU at tt, ss_hot and ff_cold (1.59, 1.66 and 1.60 wall) and raises both flags at every corner (signoff sim and the bench, schematic).

### Divider count bench over its time

In the whole sign-off run of 3178280, divider_count took 14.3, 17.8 and 11.9 minutes at tt, ss_hot and ff_cold (schematic). Two thirds of that went to band 15, whose runs of 76 to 148 ns took 4 ps steps. Every run counted N in all ten clk_fb periods after the release, the first one included, and the first clk_fb edge came one or two ring cycles after the release. The counter passes through all of its states in every period, so the bench now leaves one period out and counts four, and allows half a period for the first edge. A run then holds 5.5 N ring cycles after the release instead of 11 N, and r0 rises at 2 ns instead of 3 ns, since qrst is high within 15 ps of the start.

The slow band stalls the time step on vctrl at a limit that moves with the corner. On band 15 at N = 8, 8 ps ran 30 ns at ss_hot and stopped with "timestep too small" at 4.4 ns at tt, 6 ps ran at tt and stopped at 13 ps at ff_cold, and 5 ps stopped at 5.4 ns at ff_cold (divider_count decks, schematic). The runs of a band now start at an 8 ps limit and fall back to 6 and 4 ps on that stop, and the band keeps the limit that ran. With the machine shared by about six workers the bench took 4.5 minutes at tt (band 15 at 6 ps) and 3.9 minutes at ss_hot (8 ps), with every ring frequency within 0.03% of the whole run's and no miscount (divider_count, signoff sim, schematic). At ff_cold the first version stopped on band 15, because its 5.6 ps first step lay under the 6 ps limit and the fallback took only the next limit. It now goes on to the first limit that cuts the step.

### Divider count stopped on singular-matrix warnings at tt

In the whole sign-off run of ec9471a, divider_count at tt stopped on band 15 at N = 8, whose 8 ps run stalled on vctrl at 4.0 ns as planned, but whose log held six "singular matrix" warnings of the failed steps before the "timestep too small" line. The runner named the run by the first warning, so the bench's fallback to 6 ps, which looks for the time step, never ran (schematic). The bias generator had left the deck after the bench's last tt run, which changed the warnings the failed steps print. The runner now names a run that stopped on its time step by that line whatever came before it, and the bench at tt then fell back to 6 ps on that band and counted right (divider_count, tt, schematic).

### Divider count bench over two minutes with one run at a time

Run alone, divider_count of e7b9b3e took 2.3 CPU minutes at tt (schematic, with the machine shared), 0.9 of them on the three band-0 runs and 1.3 on the three band-15 runs, whose 6 ps limit gives about 110 steps a ring cycle. Every run counted N in all five periods that it read, and the first clk_fb edge came one ring cycle after the release at tt and ff_cold. The bench now counts two periods after the one left out, which cuts each window from 5.5 N to 3.5 N ring cycles, and takes 40 steps a ring cycle where the step limit does not bind, since it counts edges and reads no frequency closely. The band-0 frequencies moved by 0.07% at tt with it. The first run of each band is sized from floors 12% under the frequencies measured on e7b9b3e instead of 20%. miscounted_cycles stayed at 0 at every corner, with every case in one run (divider_count, this branch, schematic, CPU minutes with five to seven other runs on the machine):

| Corner | Time points before | after | CPU minutes before | after |
|---|---|---|---|---|
| tt | 34271 | 20969 | 2.28 | 1.53 |
| ss_hot | | 22239 | | 1.65 |
| ff_cold | | 20606 | | 1.47 |

The bench of e7b9b3e was run alone at tt only. At ss_hot the last three versions took 1.44 to 1.91 CPU minutes for 21840 to 22544 points as the load on the machine changed, so the time a point, not the count, sets how close the bench comes to two minutes there.

A length margin of 1.02 instead of 1.05 on the runs sized from a known frequency failed at tt: b00_n10 held too few ring cycles after the release even on its rerun, since the release falls 50 ps after the R0 edge and 2% of 35 cycles leaves less than one cycle in hand (divider_count, tt, schematic). The margin stays at 1.05, and a test holds it above 1.2 ring cycles for every N.

### Oscillator bench over its time

In the whole sign-off run of 3178280 osc took 9.1, 8.9 and 9.4 minutes (schematic). Its 80 to 100 transients each start from the running snapshot, and the 4 ps limit sets nearly all of their points, since 80 steps a period take a smaller step only on the fastest points. With 50 steps a period instead of 80, the bench had 7% fewer points and slope_dev_max_pct moved from 20.79 to 21.46% at tt, so the bench keeps 80. The bias generator, whose outputs reach nothing in the ring deck, is no longer in it. The start check reads its swing over the last four of six guess periods instead of ten, because from both equal-node states the ring swung rail to rail in every guess period from the first, at bands 0 and 15 and both ends of the range (the start decks with their waveforms, ss_hot, schematic). The top of each band is run for a top 1.25 times its bottom instead of as fast as its bottom, since the tops are 1.53 to 1.59 times the bottoms at every corner, and its step stays sized by the bottom. With these changes the bench gave every figure of the whole run to its printed digits at tt and ss_hot, with 8% and 11% fewer points, in 7.8 and 7.2 minutes with the machine shared (osc, signoff sim, schematic).

The sweep decks now take the step limits that ran the slow band of the divider_count deck, 8 ps at ss and 6 ps at tt, and run again at 4 ps when ngspice stops with the time step too small. The start check keeps 4 ps, and ff keeps 4 ps. At ss_hot every sweep deck ran at 8 ps, and the bench took 5.5 minutes with 36% fewer points than the whole run, with overlap_min_pct at 63.78 against 63.82%, slope_dev_max_pct at 25.38 against 25.35% and every tracking figure within 0.11 points. At tt every sweep deck ran at 6 ps, with 21% fewer points than the whole run, f_low_ghz at 1.490 against 1.491, slope_dev_max_pct at 20.85 against 20.79% and every tracking figure within 0.08 points, in 7.6 minutes (osc, signoff sim, schematic). Most of the tt time is the slope sweep of ten bands at five levels, whose fast points the limit does not set, so the bench stays over the 5 minutes a corner that we aim at. At ff_cold, at 4 ps, it gave every figure of the whole run to its printed digits with 6% fewer points, in 8.3 minutes, of which the slope sweep of thirteen bands took 5.2 (osc, signoff sim, schematic). Fewer steps a period on those fast points, or fewer measured periods, would move the slope figure, and neither was taken.

A ring started from the snapshot is not fully settled when the sweep measures it. Band 0 at 0.65 VDD was still 0.1 to 0.2% off its settled period over the fourth to sixth periods, where the measurement falls, and band 15 at 0.35 VDD within 0.002% (a 12-period run from the snapshot, tt, schematic). The fastest bands' frequencies thus carry up to about 0.2% of start-up, and where adjacent levels carry different amounts, a local gain over 0.05 VDD can be off by a few percent. The cause was vctrl itself. The control footers' start-up kick moved it off its level, and the 1 kOhm source with the 0.29 pF filter capacitor took 290 ps to pull it back. In runs of 14 periods band 0 at 0.65 VDD ran 0.9% slow in its first period and 0.03% slow in its ninth, and the bench's reading of it (7.449 GHz) was 0.28% under its settled value (osc decks, tt, schematic). With the source altered to 50 Ohm in the same decks, the first whole period of bands 0, 6 and 15 came within 0.03% of the 13th, and the settled periods agreed with those of the 1 kOhm source within 0.02%. The sweep now drives vctrl through 50 Ohm, which takes the kick out, and reads the second whole period (below).

### Oscillator bench over three minutes with one run at a time

The bench of e7b9b3e, with its slope decks and its start check made sequential, took 3.4, 2.9 and 4.7 CPU minutes at tt, ss_hot and ff_cold (osc, schematic, run alone on the shared machine). Its transients took 3.5 to 4.9 ms a time point and 500 to 900 points each. Every point waited two guess periods and then read three periods with 1.5 more in hand, so it ran 6.5 to 9 of its own periods. The step was sized from the period with its margin, so the tops of the bands got only about 47 steps a period and the middle levels about 73, against 57 to 110 at the bottoms. At ff_cold the slope decks of thirteen bands took 174 of the 282 s.

Each point now runs from the snapshot with vctrl through 50 Ohm (above), leaves out its first whole period and reads the second. Its run holds 3.4 of its longest expected periods with a step of 1/80 of its shortest: the bottoms come from the guess, the tops are run for 1.25 to 1.6 times the bottom, the middle levels for 5% either side of the straight line between the ends, and the temperature ends for 25% either side. The start check reads its swing over the last of three guess periods at 40 steps, under the sweep's step limits.

A first version read the first whole period, with 2.3 periods a run. Against two periods read from the same edge it moved every frequency by at most 0.02% and slope_dev_max_pct by 0.21 points at ff_cold, and a reference sweep of two periods at 160 steps at tt gave 1.491 and 7.476 GHz, 76.20%, 19.17% and 10.21%, within 0.05% and 0.03 points of it (osc, this branch, schematic). At ss_hot, however, a settling check that runs the four extreme points on to their fourth period stopped the bench: band 0 at 0.35 VDD ran 0.167% slow in its first period. A 14-period run there gave 0.17%, 0.06% and 0.03% for the first three periods, while band 15 was settled from the first (osc decks, ss_hot, schematic). Band 0 has every bank switch off, so the slow part is most likely the bank nodes behind the off switches, which start at 0 V. The bench therefore reads the second period, and the settling check, now between the second and the fourth, stays in the bench at 0.1% so that a ring which starts more slowly can never give an unsettled period as a figure. It costs 48% more time a point than the first version.

Against e7b9b3e the fast points lost most of their start-up error, so f_high_ghz rose by 0.2 to 0.4% and slope_dev_max_pct fell by 1.5 points at each corner (osc, this branch, schematic):

| Figure | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| f_low_ghz | 1.490 | 1.490 | 0.953 | 0.953 | 2.411 | 2.411 |
| f_high_ghz | 7.449 | 7.473 | 5.833 | 5.846 | 9.131 | 9.170 |
| overlap_min_pct | 76.03 | 76.16 | 63.78 | 63.98 | 86.78 | 86.83 |
| slope_dev_max_pct | 20.85 | 19.33 | 25.38 | 23.84 | 21.45 | 19.76 |
| tracking_margin_min_pct | 10.09 | 10.18 | 13.25 | 13.24 | 4.53 | 4.62 |
| start_min | 1 | 1 | 1 | 1 | 1 | 1 |
| settling_error_max_pct | | 0.010 | | 0.042 | | 0.006 |
| CPU minutes | 3.4 | 2.43 | 2.9 | 1.87 | 4.7 | 2.65 |

Every chosen band stayed the same. The CPU minutes were read with /usr/bin/time with three to seven other runs on the machine, which raised the time a point from 3.3 to between 3.7 and 4.9 ms in these runs. The first version took 1.52, 1.20 and 1.78 CPU minutes, and signoff sim of it at ff_cold gave the same figures as the bench.

### Band chosen at one supply end loses its target at the other

The supply_drift bench chooses the band for 3.2, 4.0 and 4.8 GHz with osc.chosen_bands at 0.665 V and at 0.735 V, each at the corner's temperature, and then reads those bands at 0.35 and 0.65 of the other supply end at -40 and 125 C. At ff_cold the bands chosen at 0.735 V lose every target at 0.665 V and 125 C. Band 6, chosen for 4.8 GHz, spans 3.10 to 4.59 GHz there, so the target lies 4.36% of itself above the top. At tt and ss_hot the worst case is the other way round, where a band chosen at 0.665 V speeds up at 0.735 V and -40 C until its bottom nears the target (supply_drift, this branch, schematic):

| Corner | Bands at 0.665 V | Least room after 0.665 V | Bands at 0.735 V | Least room after 0.735 V | supply_margin_min_pct |
|---|---|---|---|---|---|
| tt | 5, 3, 1 | 3.06% (4.8 GHz, -40 C) | 7, 4, 2 | 3.40% (3.2 GHz, 125 C) | 3.06 |
| ss_hot | 3, 1, 0 | 1.57% (4.0 GHz, -40 C) | 3, 2, 1 | 2.42% (4.8 GHz, 125 C) | 1.57 |
| ff_cold | 11, 7, 4 | 10.75% (3.2 GHz, -40 C) | 14, 9, 6 | -4.36% (4.8 GHz, 125 C) | -4.36 |

The bands are listed for 3.2, 4.0 and 4.8 GHz, and every case is in supply.csv of the run folder. At a fixed share of VDD the ring runs about 20% slower at 0.665 V and 125 C than at 0.735 V and -40 C, and the band search calibrates once, so the row fails at ff_cold until the ring's drive no longer follows the supply. The calibration tables only choose the bands, so they take 40 steps a period, which reads the band ends up to 0.33% low against 80, and read the first period after the snapshot. The moved runs take 64 steps and leave the first period out, as the osc bench does. Against 40 steps and the first period, no room moved by more than 0.22 points. The bench took 1.70, 1.51 and 1.54 CPU minutes at tt, ss_hot and ff_cold with three to seven other runs on the machine.

### Oscillator bottom deck too short at the fast crossings

With the lvt footer on vctrl, band 0 at 0.35 VDD runs at 197 ps at ff_cold against the 182 ps of the ff guess, and slower still fast and hot at the low supply and with the passives 1.2 times, where the bottom deck ran out before its last edge and the osc bench stopped ("measure last_b00_l35 out of interval", make crossings on b7a79df). The bottom runs of the osc bench are now 1.4 times the guess, as the supply bench's are; osc at ff_cold took 3.1 minutes alone against 2.9, and every crossing ran (make crossings on f98d6b2).

### Oscillator runs longer than their reads

In the sign-off run of fdbe222, with eight benches at once, osc took 2.9, 2.6 and 3.4 minutes at tt, ss_hot and ff_cold, against the 3 minutes a corner that we aim at. Run alone it took 2.28, 1.73 and 2.65 CPU minutes, and at ff_cold the slope deck took 83 s, the bottoms 26 s and the tops 21 s. Most runs went on well past their last edge. From the snapshot the first rising edge of ph0 came 0.93 to 1.32 periods in, so every read ended within 3.32 periods, while the bottoms ran 4.4 to 5.4 of their periods (1.4 times the guess), the tops 5.2 to 5.5 (sized for a top 1.25 times its bottom, where the tops ran 1.74 to 1.82 times it) and the middle levels 3.5 to 3.65 (osc at the three corners, fdbe222, schematic).

Each sweep deck now runs first for the edges it is expected to need. Bands 0 and 15 run at the bottom as before, the bands between are run for the straight line between those two periods (they lie within 0.8% of it) with the 1.1 margin, the tops for 1.7 times their bottoms, and the middle levels for the straight line between their band's ends without the 5% margin. A deck in which an edge falls past the end of a run runs again at the old lengths, so a slow crossing costs time and never a figure. Every point keeps its step, and a run's length does not move its time points, so the figures stay the same. tuning.csv and tracking.csv came out byte for byte the same as before at all three corners, and no deck ran twice. At ff_cold with 0.665 V and 125 C, where the bottom deck once ran out, the figures and tuning.csv were the same as before too, in 2.13 against 2.23 CPU minutes, with no deck run twice (osc with --vdd and --temp, schematic). The middle levels keep the least margin, 2.7% at ss_hot.

| Corner | CPU before (min) | CPU after (min) | Wall after (min) |
|---|---|---|---|
| tt | 2.28 | 1.88 | 1.89 |
| ss_hot | 1.73 | 1.42 | 1.42 |
| ff_cold | 2.65 | 2.39 | 2.39 |

These are runs of the bench alone at one ngspice at a time. Other runs shared the machine for all but the first (ff_cold before, at a load near 1), at loads up to 6 to 7 on 8 cores, which slows a time point. A second run at ff_cold took 2.54 CPU minutes at a load near 5 with the same figures, and signoff sim of the bench there gave the same rows in 2.51. The time points the run lengths allow fell by 10% at ff_cold (39751 against 44121), so the bench sits at the 2.4 minutes that keep it under 3 on a loaded machine only when the machine is quiet. At ff_cold the slope deck is still 82 s of the 143 s. Sharing one run between the levels of a band, or fewer steps a period, would move the slope figure, and neither was tried.

### Band ramp at 8 ps steps

With the ramp's step limit raised from 4 to 8 ps, the ss_hot band table ran in 175 s against 315 s in the sign-off run of 3178280 and moved by at most 0.22%, but at tt bands 8 to 15 stopped with "timestep too small" on node vctrl from 6.8 ps steps, and at ff_cold bands 8 to 15 stopped at their start from 4.5 ps, also with a 1 ps first step (model bench ring_bands, schematic). The ramp keeps the osc bench's 4 ps limit.

### Pump leakage reading moves with the time step

The leakage run at 100 ps steps read -0.07 nA against -0.20 nA at 50 ps at ss_hot, and -0.31 against -0.32 nA at ff_cold, while every code's current moved by less than 0.003% (model bench pump runs, schematic). The reading is a small difference of Cz's charging current, so the leakage run keeps 50 ps and only the code runs take 100 ps.

### Edge slews read low at 2 ps steps

With the clock decks of the noise estimate at 2 ps steps, rj_pfd_ps rose from 0.0306 to 0.0333 ps at ff_cold and rj_feedback_divider_ps from 0.0338 to 0.0359 ps at ss_hot (model bench loop noise, schematic). The slew is read from the two samples about the crossing, and the edges are short against 2 ps. Both decks kept 1 ps and were shortened by their settle instead.

For the model bench's time both decks now take 2 ps after all. The error lowers the slew and so raises the jitter, and the clock path adds about 0.08 ps in quadrature to rj_ps of 1 to 2 ps. On branch h-model rj_clock_path_ps read 0.0800 against 0.0780 ps at tt and rj_ps 1.1805 against 1.1801 ps (model bench, tt, model with schematic .noise, an estimate), and the two decks took 33 s against 50 s.

### Model bench over its time

With every simulation in sequence, the model bench of e7b9b3e took 506 s of CPU at tt with the machine nearly idle and 813 s at ff_cold with it shared (model bench alone, schematic). At tt the sixteen band ramps took 107 s, the two pulse runs 148 s, the ring noise 77 s (55 s of it the kicked run), the loop noise 68 s (50 s of it the two clock decks at 1 ps), the pump runs 42 s, the reset run 19 s, the logic in Icarus 18 s and the clock spacings 10 s. At ff_cold the pulse runs at 2 ps took 315 s.

The bench now runs only what its figures use:

- The band ramps follow the logic's search. Bands 0 and 8 run first, since the testbench holds band 0 while the logic is in reset and the search starts at band 8. Each further round runs the trial bands that the searches for N = 8, 10 and 12 ask for at 0.5 VDD, and a trial within 2% of its target is followed both ways, because 64 counts resolve 1.6%. Every band the search can end on then gets the pair that the logic picks from and the neighbours of that pair for the window edges. That is 9 bands at tt, 6 at ss_hot and 13 at ff_cold. A band not measured is null in fitted.json and the model refuses to use it. `make fit` still measures all sixteen, since the logic bench's cases need every band.
- The pulse runs read the three gain windows alone, as the loop bench does. The outer points out to 50 ps gave the record and a check that the charge rises with the delay beyond the gain windows, which no figure uses. The gain windows open both plans, so the ratios stayed at 0.9102 and 0.9187 at tt and 0.8850 and 0.8627 at ff_cold, and the charge must still rise over them.
- The reset delay is read in the zero-delay window of the double-sampling pulse run, where R and V come through identical paths as in the reset run, which is gone. It read 39.29 against 39.05 ps at tt, 53.49 against 53.3 ps at ss_hot and 29.74 against 30.07 ps at ff_cold. The pulse run takes 4 ps steps at tt and ss_hot and 2 ps at ff_cold against the reset run's 3 ps (3 ps had read 30.02 against 29.79 ps at 2 ps at ff_cold). The reset delay enters the model's lock transient and static phase error, not its linear figures.
- The clock decks of the noise estimate take 2 ps (the note on edge slews above).

On branch h-model the bench took 405 s of CPU at tt, 426 s at ss_hot and 566 s at ff_cold, with the machine shared by five other benches (load 5 to 7 on 8 cores), and gave these figures (model bench alone, model fitted to the schematic blocks, random jitter an estimate):

| Figure | tt, e7b9b3e | tt, h-model | ss_hot, e7b9b3e | ss_hot, h-model | ff_cold, e7b9b3e | ff_cold, h-model |
|---|---|---|---|---|---|---|
| bw_min_mhz | 14.64 | 14.64 | 12.90 | 12.90 | 14.58 | 14.58 |
| bw_max_mhz | 15.00 | 15.00 | 14.08 | 14.08 | 15.38 | 15.38 |
| pm_min_deg | 57.96 | 57.96 | 56.9 | 56.86 | 56.48 | 56.48 |
| bw_edge_min_mhz | 14.54 | 14.54 | 11.44 | 11.44 | 14.23 | 14.23 |
| bw_edge_max_mhz | 15.30 | 15.30 | 14.22 | 14.22 | 15.38 | 15.38 |
| pm_edge_min_deg | 57.79 | 57.79 | 56.7 | 56.71 | 56.42 | 56.42 |
| rj_ps | 1.1801 | 1.1805 | 1.70 | 1.6999 | 0.8902 | 0.8907 |
| lock_time_us | 2.5744 | 2.5744 | 2.67 | 2.6694 | 2.4644 | 2.4644 |
| mode_switch_locked | 1 | 1 | 1 | 1 | 1 | 1 |

The ss_hot figures of e7b9b3e are the README's from the whole sign-off run, to their printed digits, because ss_hot was not run again on e7b9b3e. The others come from the runs above. We hold the cheaper bench to the same bandwidth, margin and lock time to their printed digits and rj_ps within 0.5%.

The same kicked ring deck took 55 s with the machine idle and 67 to 88 s with it shared, so the shared runs overstate the bench's own time by up to 1.6 times. Even so it stays over the 5 minutes a corner that the design review asks for (DR19). At ff_cold the two pulse runs and their start-up take 262 s, because the deck stops above 2 ps (the note on pulse runs at ff_cold above), and the kicked ring run takes 75 s. The pulse plan and its lead are shared with the loop bench, whose gain must stay the same, and fewer kicks read the ISF lower (24 kicks read its rms 2.1% low at tt), so neither was cut.

With tests/faults/pump_x2_gate_slip.patch applied to a clone of the branch, the bench read an x2 ratio of 1.00 and bw_min_mhz of 7.96 at tt (7.91 at the window edges) against the specification's 10 MHz, as in the faults stage of 6fdfd84, in 429 s (model bench, tt, schematic). The logic bench passed all 51 cases on the fitted files of the three corners in tests/cases. `make fit CORNER=tt` on a clone measured all sixteen bands and gave the same figures in 491 s, and the logic bench passed all 51 cases with the file it wrote in place of fitted_tt.json (the committed fitted files were not rewritten).

We also started the operating points of the four pump noise states from the first state's start-up. They then needed gmin stepping of 2 to 4 s each, about as long as their own start-ups, so each state keeps its own.

### Model bench still over 5 minutes a corner alone

Run alone on this branch at fdbe222 with one ngspice at a time, the model bench took 6.1, 5.9 and 8.8 CPU minutes at tt, ss_hot and ff_cold (364, 357 and 528 s of user time, 367, 359 and 531 s of wall), with three to seven runs of other benches on the machine. Its figures were those of the sign-off run of fdbe222 to their printed digits (model fitted to the schematic blocks, rj_ps an estimate):

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| bw_min_mhz | 15.2164 | 13.4333 | 14.9170 |
| bw_max_mhz | 15.3966 | 14.0398 | 15.3155 |
| pm_min_deg | 57.778 | 56.903 | 56.522 |
| bw_edge_min_mhz | 14.0966 | 11.9971 | 14.9170 |
| bw_edge_max_mhz | 15.3966 | 14.4294 | 15.3155 |
| pm_edge_min_deg | 57.778 | 56.493 | 56.522 |
| rj_ps | 1.4706 | 1.8099 | 1.0506 |
| lock_time_us | 2.5919 | 2.6919 | 2.4644 |
| mode_switch_locked | 1 | 1 | 1 |

The time went as follows (seconds, from the bench's own timers and the run folder's file times):

| Step | tt | ss_hot | ff_cold |
|---|---|---|---|
| Band ramps | 50 (9 bands) | 40 (6 bands) | 92 (14 bands) |
| Pump runs | 42 | 41 | 47 |
| Clock spacings | 10 | 11 | 12 |
| Pulse start-up | 11 | 8 | 35 |
| Pulse runs, x2 off and on | 57, 47 | 49, 51 | 90, 89 |
| Ring noise (kicked run) | 82 (57) | 82 (55) | 94 (65) |
| Loop noise | 44 | 51 | 47 |
| Logic in Icarus | 15 | 17 | 14 |

At ff_cold the band search visits 14 of the 16 bands, and the pulse pair and its start-up take 214 s, so the bench would need to lose about half of its time to reach 4 minutes there.

We tried a larger step on a copy of the ff_cold pulse deck (code 23, x2 off, hold 0.364 V). With a 4 ps limit it stopped with "timestep too small" on node ref_r at 3.53 ns, with gear at 4 ps at 2.28 ns, and with trap and xmu=0.3 at 1.01 ns, as in the note on pulse runs at ff_cold above. At 2.5 ps it ran in 89 s against 90 s at 2 ps, so above 2 ps the step at ff_cold is set by the edges rather than by the limit. It read a slope of 20.86 uA against 20.37 uA (2.4% higher) and a reset delay of 29.90 against 29.74 ps. At 1.5 ps it took 130 s and read 20.35 uA and 29.63 ps, so the 2 ps slope is within 0.1% of a finer step, while 2.5 ps is too coarse by 2.4%. Each window's charge moved by up to 1.8% between 1.5 and 2 ps, and the slope holds because the error is common to the three windows.

We also ran the band ramp over 8 guessed periods instead of 12 at ff_cold for bands 0, 8 and 15. Three bands took 14.5 s against about 20 s, but every band read 0.44 to 0.53% high at 0.35 VDD and its gain over 0.45 to 0.55 VDD moved by 0.7 to 1.2%, which goes straight into the bandwidth. For about 25 s of 530 this was not kept.

Nothing was cut. The pulse plan, its lead and the start-up are shared with the loop bench, whose gain must stay equal to the model bench's, and the kicked ring run keeps its 32 kicks and 100 steps a period (the notes above). The conventional-mode rows take their own x2 pulse ratio (0.8606 against 0.8774 with x2 off at ff_cold), so the x2 run stays too. Reaching 5 minutes at ff_cold needs the ref_r convergence at 4 ps mended, or a shorter pulse lead adopted by both benches at once.

With tests/faults/pump_x2_gate_slip.patch applied to a clone of this branch, the bench read an x2 ratio of 1.0001 and bw_min_mhz of 8.22 at tt (7.65 at the window edges) against the specification's 10 MHz, in 367 s of CPU (model bench, tt, schematic).

### Ring noise bias point four orders high with a coarser free run

With the ring's transients at 70 steps a period instead of 100, the .noise run at bias point 2 gave a flat 1e-20 V^2/Hz, four orders over its neighbours, and L(1 MHz) read -47.7 dBc/Hz against -86.1 dBc/Hz (model bench ring noise, tt, schematic). check_noise passed such a point. The ring noise keeps 100 steps a period. That run was not repeated with the operating point checks of the next note, which would now stop it.

### Ring noise bias point on a false operating point with the wire loads doubled

The model bench with every wire load doubled (ff_cold, wire_cap 3e-16, schematic) printed rj_ps of 139598224 ps and a ring L(1 MHz) of +78.15 dBc/Hz, against 1.05 ps and -88.39 dBc/Hz at 1x. Bias point b06 alone was wrong. Its weighted spectrum read 4.3e-8 against 6e-25 to 2e-24 at every other point, and the current into ph4 was flat at 2.3e-3 A^2/Hz. The same deck with its operating point printed showed the internal drain node of Ntckb1p (the p device of the first ckb tap) at -4726 V, ckb_mid at 0.080 V where ph4 at 0.030 V puts it at VDD, and 4.7 MA from the ring supply. The stage nodes were within 9 mV of the free run.

Every noise deck started from all nodes at zero. At -40 C every device is then off, so the first Newton step met a singular matrix, named on the thermal node of Ntck2p. That node is the unconnected fifth terminal of the BSIM-CMG device, which with SHMOD = 0 has no conductance of its own. The dynamic gmin stepping that followed ended on a false solution, which ngspice took as converged. The same warning was in 7 of the 15 decks at 2x and in 9 at 1x (model bench, ff_cold), and at tt in 4 decks of the ring alone (band 1 at 0.35 V) and 8 of the model bench (schematic). Those other points happened to land on the ring's state. We first tried 1 pS from every node to ground (.option rshunt). The warning then moved to ckb_mid and gmin stepping still ran, so the shunt was not kept.

Each noise deck now starts from a .nodeset. The stage nodes (sp, sn, sr) take their levels in the free run at that instant, and the clock taps take their DC transfer, read once a run by a DC sweep of each tap chain. The free run's tap levels lag the ring by a gate delay and are no starting point. At b00, where ph0 sits at mid-rail, logic levels for the taps left Newton 300 to 400 iterations and no nodeset at all 150 to 200, both over ngspice's 100, so gmin stepping came back there (ff_cold, wire loads doubled). With the transfer, no ring noise deck shows a singular matrix or gmin stepping at tt and ff_cold at 1x or at ff_cold at 2x.

The bench now fails on a point whose operating point is not the held ring's state:

- every node within 0.1 V of the rails (the thermal nodes and the readout nodes aside),
- the ring's supply current under twice the free run's peak (2.5 mA at ff_cold),
- every stage node within 50 mV of the free run (at most 22.7 mV at 1x and 22.9 mV at 2x, ff_cold),
- each node's white noise within a factor of 2 of the median over every node and point (1.15e-22 to 1.62e-22 A^2/Hz at ff_cold),
- each point's weighted spectrum under its node currents added in phase.

The false b06 point fails on the rails and then on the supply current. The ring's estimate at 1x did not move. Every part at every offset agrees within 0.0002 dB at ff_cold (band 5 at 0.363 V, the model bench's lock point, L(1 MHz) -88.40 dBc/Hz) and within 0.0001 dB at tt (band 1 at 0.35 V, -85.27 dBc/Hz) with the same runs on 5cda913 (ring_noise alone, schematic, an estimate). At ss_hot the new decks ran without gmin stepping as well (band 0 at 0.3325 V, -83.40 dBc/Hz). At 2x the ring gives -88.48 dBc/Hz at ff_cold (ring_noise alone, band 5 at 0.366 V, schematic, an estimate).

The whole model bench on 7799617 gives the same figures at 1x as before, to their printed digits, and a sane estimate at 2x (model with schematic .noise, rj an estimate):

| Figure | ff_cold, before | ff_cold, after | tt, before | tt, after | ff_cold 2x, before | ff_cold 2x, after |
|---|---|---|---|---|---|---|
| ring_l_1mhz_dbc_hz | -88.39 | -88.39 | -85.24 | -85.24 | +78.15 | -88.47 |
| rj_ring_ps | 0.5385 | 0.5385 | 0.8309 | 0.8309 | 139598224 | 0.5356 |
| rj_pumps_ps | 0.4138 | 0.4138 | 0.5422 | 0.5422 | 0.4659 | 0.4659 |
| rj_filter_r_ps | 0.7994 | 0.7994 | 1.0821 | 1.0821 | 0.7974 | 0.7974 |
| rj_clock_path_ps | 0.0578 | 0.0578 | 0.0810 | 0.0810 | 0.0589 | 0.0589 |
| rj_out_buffer_ps | 0.0151 | 0.0151 | 0.0234 | 0.0234 | 0.0156 | 0.0156 |
| rj_ps | 1.0506 | 1.0506 | 1.4706 | 1.4706 | 139598224 | 1.0693 |
| ring_noise_seconds | 111.6 | 63.9 | 95.8 | 64.9 | 92.0 | 63.8 |

The runs before are those of 5cda913, at ff_cold from the run folders of the wire-load study and at tt run here. The bench took 7.6, 5.6 and 7.4 CPU minutes at ff_cold, tt and ff_cold 2x, one run at a time on a lightly loaded machine. The ring noise took 64 to 65 s a corner. At tt, where both runs were made here one after the other, it took 95.8 s before, and the bench 6.7 CPU minutes, so the decks save about 30 s now that they need no gmin stepping.

The runner (benches/ngspice.py) accepts a singular matrix that gmin or source stepping later resolves, and b06 shows that a resolved stepping can still end on a false operating point. The other decks that lean on that recovery at -40 C (the loop noise's pump decks, detector_offset, divider_count) have no check of their operating point yet, so nothing in those benches would stop a false point.

## Logic flow

### Detailed routing over the flow's ten minutes

The first run of flow/, before it was committed, had the core at 40% utilisation and a placement density of 0.6. It routed
clean with positive slack, but the whole flow took 11.5 minutes (690 s wall, 647 s user) on one
thread, and the detailed router took 8 of them. The router left 438 violations after its first
pass (mostly end-of-line keep-out and spacing on M2 and M3 between dense pins), 61 after the
second and 24 after the third, and its last violation took a stubborn-tile pass of 86 s. Pin
access alone takes about a minute in both the global and the detailed router. At 30%
utilisation and a density of 0.5 the cells spread, the second pass left 29 violations and the
third 8, and the detailed router took 4.5 minutes. The flow bench then took 8.9 minutes of CPU
on one thread (flow bench on c130748), and that setting is kept.

### Layout fault nearly as long as the clean flow

The first layout fault ended detailed routing at iteration 1. On a patched copy of 353f973 the
flow bench read 29 violations and the route row failed, but the run took 8.1 minutes against 8.9
for the clean flow, because the router's first two passes are its longest (about 2 minutes each
on one thread). The fault now ends routing after iteration 0, which leaves 471 violations and
takes 6.1 minutes (patched copy of c4a62c1). It still runs the whole flow, since the route figure
exists only after detailed routing.
