Design review
=============

The plan was reviewed before any circuit was drawn, by reviews that saw only the
specification, the limits and the plan. Each finding below is a concrete failing case.
The fix is in the design, and the last column names the bench or run that covers it.
"Later" marks a bench that comes with a part not built yet, and such a case stands on
signoff/pending until then.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Binary band search stops one band off. At ss_hot, N = 10, the search keeps band 0
       and 4.0 GHz needs vctrl at 0.19 VDD, so calibration fails where band 1 would hold
       it at 0.51 VDD.
     - high
     - After the binary search the logic counts the band it found and the next slower one at
       0.35 and 0.65 VDD and keeps the one with more room to both ends of the range, the
       model's headroom rule (doc/logic.md).
     - logic bench case target_in_gap at every corner, and the band of every cold start
       against the headroom rule; the osc bench band table.
   * - DR2
     - No margin at the slow end. 4.8 GHz at ss_hot sat at the very top of band 0, and the
       bank follows cap_scale while the fixed node capacitance does not, so the largest
       band at ff_cold missed 3.2 GHz.
     - high
     - Bands span about 2.2 to 7.0 GHz at tt with 10% to spare at each end at every corner
       and crossing. The bank capacitors carry cap_scale in ring_vco.
     - osc bench (range_low, range_high, band_overlap) at tt, ss_hot and ff_cold.
   * - DR3
     - Pump headroom. At ss_hot, vctrl at 0.7 VDD leaves under 0.2 V for the UP stack,
       so UP sags and the 5% mismatch fails.
     - high
     - Control range 0.35 to 0.65 VDD, source-side switches and a cascode biased just
       into saturation.
     - pump_match bench, project row pump_match (at most 5%) at every corner.
   * - DR4
     - Bandwidth spread after trim exceeded 10 to 20 MHz once count error, slope and the RC
       spread were added as a product.
     - high
     - Both clk_fb edges counted over 192 cycles, slope held to 10% of the mean, 6-bit code.
     - Later: model bench rows bandwidth_min and bandwidth_max.
   * - DR5
     - Gain-fit presets settled for under one R Cz time constant, biasing the measured slope.
     - medium
     - Transmission gates under 500 Ohm preset both vctrl and the Cz node, with R bypassed.
     - loop_filter as built. Later: model bench, trimmed code against the true slope at ss_hot.
   * - DR6
     - Second stable lock. With V0 half a 200 MHz period from R0 the four detectors balance
       at a 2.5 ns offset with the right count.
     - high
     - Release of the feedback path retimed on R0, and pump_logic raises overlap when UP and
       DN of pump 1 stay high together for over about 600 ps.
     - false_lock bench, project rows false_lock_flag and false_lock_quiet; logic bench case
       second_stable_state at every corner (four overlapped windows with a steady count send
       the logic back to the release).
   * - DR7
     - Reference buffer and divider duty targets used up the quadrature skew budget.
     - high
     - Input duty 4 ps, clk/clkb skew 2 ps and mismatch 4 ps at 3 sigma.
     - clock_dev development bench (duty and skew). Later: quad_skew bench.
   * - DR8
     - The model-match metric failed a correct model on a static offset or a start off
       frequency.
     - high
     - Settle first, then a 500 ps reference step, each response taken about its own
       settled mean.
     - loop bench model_error_pct: the model from each run's own start against the settling
       run and the ten transistor cycles, both about their own settled values.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix or status
     - Covered by
   * - R2-1
     - A band chosen at 0.70 V with the target 6% above its centre has no room when the
       supply falls to 0.665 V, because the ring slows by about 5% and the band ends 8%
       from its centre.
     - high
     - Open. A ring run at fixed vctrl (tt process, band 3, schematic, outside the benches)
       moved -5.1% at 0.665 V, -7.6% at 0.665 V and 125 C, and +10.0% at 0.735 V and -40 C
       against 0.70 V and 25 C. Bands span about 30% (15% either side of centre), so a target
       6% off centre leaves the range after the cold, high-supply move. Drift must enter the
       span budget, through a compensated ring bias or wider bands.
     - Listed on signoff/pending until a bench calibrates at one extreme and moves to the other.
   * - R2-2
     - The eight ring nodes form one loop with a DC state in which both nodes of each stage
       are equal, and only the cross-coupling drives the ring out of it.
     - high
     - The cross-coupling of every stage makes the equal-node state unstable.
     - osc bench figure start_min, project row ring_start, at every corner.
   * - R2-3
     - Four equal 32-cycle windows declare lock with a 0.5% frequency error, and no later
       window differs by two, so lock is never withdrawn below 3% error.
     - high
     - The lock detector carries the running count difference across windows and drops lock
       when it moves by two from its value at lock (doc/logic.md).
     - logic bench case frequency_error_0p5pct at every corner; the logic fault
       lock_reference_follows.
   * - R2-4
     - The gain fit ends at 0.65 VDD and the loop closes from there, so a ring 17% fast can
       carry V0 past 2.5 ns before the last PFD enable and land in the second stable state.
     - high
     - vctrl and Cz return to 0.5 VDD before every release, and the delay from release to the
       last enable is fixed at 1.5 reference cycles (doc/logic.md).
     - logic bench cases band_edge_low and band_edge_high at every corner, lock points near
       0.37 and 0.63 VDD.
   * - R2-5
     - The static phase error is signed, so an 80 ps lead passes a 30 ps maximum.
     - medium
     - The loop bench prints the magnitude of the mean.
     - tests/test_measure.py, a 45 ps lead that must fail the 30 ps check.
   * - R2-6
     - The plan settles 120 ns after the 500 ps step. The slowest closed-loop pole at tt is
       near 5.4 MHz (29 ns), so the linear loop still drifts 11 ps over the 40 ns hold and a
       correct loop reads unlocked against 30 ppm (1.2 ps).
     - high
     - The loop bench settles 200 ns after the step (0.9 ps of drift in the linear loop).
     - loop bench, rows lock_typical and lock.

First-cut review
----------------

The ten first cuts, the benches and the first whole sign-off run were read as a designer would
read them, and one more reading hunted the same design for faults. Each case below has a fix
and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR9
     - The whole transistor loop (563 transistors, 2 ps steps, 360 ns) took 40 to 60 minutes
       a corner alone and did not finish within 60 minutes in the whole sign-off run, so lock
       was shown at no corner.
     - high
     - The loop bench runs the specification's two runs. The settling run has the ring and
       the feedback divider as behavioural blocks fitted to the ring measured in the same bench
       run (a quadrature pair of B-sources, since d_osc stalled the time step), with every
       other block on transistors. Ten reference cycles then run on transistors alone from the
       settled vctrl, Cz and phase. Both runs start with the bias and pumps at their operating
       point and vctrl at the lock voltage.
     - loop bench, rows lock_typical and lock, every corner, with its time a corner in the
       README.
   * - DR10
     - The ring draws about 57 uW at tt, so its phase noise alone is near the jitter limit.
     - high
     - Every ring device and bank capacitor scaled by 24 (0.90 mW at 4.8 GHz, tt), with 40 nm
       stage devices and footers against flicker and gate loads in place of the fixed wiring
       share. The ring's L(1 MHz) went from -74 to -88 dBc/Hz at tt (estimate).
     - model bench rj_ps and its parts by source at every corner; doc/plots/phase_noise.png;
       osc bench rows at every corner.
   * - DR11
     - The measured oscillator gain (6.4 to 9.2 GHz/V at tt) puts the trimmed pump code at
       13 to 19, where the pumps' charge sharing reads as 25 to 29 ps of static phase error.
     - high
     - A 0.75 uA unit with R 2.5 kOhm, Cz 20.5 pF and Cp 1.08 pF (R Cz and the pole/zero
       ratio kept), and a trim constant that puts the code near mid-range (33 at a fitted
       6 GHz/V and N = 10). Both pump currents run all the time and are steered at the cascode
       drains, so no source node is switched and no charge is shared. The reference holds
       that set the mirror gates are compensated so that each has at least 66 degrees at every
       corner; in their first form they rang at 3 to 6 GHz and the loop did not lock at ff_cold.
     - detector_offset and loop spe_ps at every corner; model bench trimmed codes; the pump's
       loop gains in benches/dev/pump_dev.py.
   * - DR12
     - The detector offset grows to about -80 ps at ss_hot from leakage into vctrl, and the
       offset bench looks only at 0.5 VDD.
     - high
     - Stacked DAC switch pairs, steering gates with a few millivolts across them when off,
       preset levels from dividers that run only while selected, and the offset bench at 0.35,
       0.5 and 0.65 VDD.
     - detector_offset at three control voltages, every corner.
   * - DR13
     - fb_reset was launched and retimed on the same reference edge, so a marginal retiming
       flop could start V0 2.5 ns off, in the second stable state.
     - high
     - The logic launches fb_reset on a falling reference edge, half a period from the
       retiming R0 edge, and so does the loop bench. The release sweep found a worse case than the
       review's: a release within about 1 ps of the keeper-less TSPC retiming stage's decision
       point held qrst for up to 2.4 ns at ss_hot. The stage is now a static master-slave flop
       that regenerates with a time constant near 4 ps.
     - release bench, project row release_aligned, every corner and the slow and cold
       crossing.
   * - DR14
     - The spur was measured without mismatch, where the 200 and 400 MHz spurs vanish by
       symmetry.
     - medium
     - The transistor run carries one fixed draw of delvtrand (15 mV/sqrt(nfin), as in
       quad_skew) on ref_buffer, both quad_dividers and the four PFDs. The model bench gives
       the spur at 3 sigma skew and pump mismatch.
     - loop spur_dbc, with the spur at 200, 400 and 800 MHz printed apart; model bench
       spur_3sigma_dbc.

The same reading found two smaller faults. The preset ladder of bias_gen drew about 0.29 mA all
the time; the loop filter now makes each preset level from its own divider, which runs only while
that level is selected. bias_gen made a ring bias that ring_vco left unconnected; the output and the
ring's pin are gone, and the ring is starved from vctrl alone.

Review of the model and the three corners
-----------------------------------------

The model, the pumps with their compensated holds, the scaled ring, the two-run loop bench and a
whole sign-off run were read as a designer would, with the loop waveforms recomputed by another
method and the model's bandwidth recomputed in closed form from its fitted parameters. One more
reading hunted the same design for faults.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR15
     - The model took the detector gain from the pumps' DC current, while the steered pumps
       deliver less charge in their 20 to 60 ps pulses. At ss_hot, N = 12, code 37 the closed
       form gives 13.12 MHz with the DC current and 10.72 MHz with 0.8 of it, and bw_min
       would fall to about 10.4 MHz.
     - high
     - The model bench measures the net charge per comparison against phase error from pulse
       trains of the PFDs and both pumps at the lock voltage, at the trimmed codes of each x2
       state, and the model and the noise estimate use that gain. The loss grows with the
       error and comes from the pump's dump node, which its buffer cannot hold within one
       comparison, and a longer PFD reset does not restore it. The same node carries charge
       from one window to the next, so the gain is read in the loop bench's own windows
       (-20, 0 and +20 ps in that order) in both benches, and the curve out to 50 ps follows
       for the record. At code 30 that gives 0.910, 0.824 and 0.885 of the DC current at tt,
       ss_hot and ff_cold (make fit on ed4aa01), against 0.91 to 0.97 from seven delays in
       sequence before. The trim constant rose from code 27 to 30 with it.
     - model bench rows bandwidth_min, bandwidth_max and phase_margin at every corner, with
       the pulse ratios printed; the loop bench's correction check within 15% of the model's
       pulse gain at its code.
   * - DR16
     - The ring's local gain runs from about 0.5 of its 0.35 to 0.65 VDD mean at the ends of
       the range to 1.3 times at the middle, and the slope row compared half-range means,
       which agree for a symmetric bend. A lock point off the middle then puts the bandwidth
       under 10 MHz at ss_hot.
     - high
     - The osc slope figure is the local gain between adjacent levels of seven against the
       band's mean, and the model bench gives the bandwidth and margin with the lock point
       at both edges of the window that the band search can leave. Two linear rings were
       built (fully starved stages fed from one shared bias) and both straightened the
       curves, but the shared bias moves every stage in phase and put L(1 MHz) 6 to 14 dB
       over the ring's share of the jitter budget. The ring kept controls each stage from
       vctrl alone, through an slvt footer over its own resistor and an slvt header. Its
       local gain departs from the band mean by 21, 25 and 21% (38, 27 and 43% before),
       still over the project row's 10%, and the trim constant moved with its higher gain.
     - osc row ring_slope and model rows bandwidth_window_min, bandwidth_window_max and
       phase_margin_window, every corner; signoff/pending while they miss.
   * - DR17
     - The transistor run's spur came from a window in which the loop still corrected its
       start, and moved by 13 dB with the order of the trend removed.
     - medium
     - The spur is read from the settling run's 40 ns hold, which carries the same mismatch
       draw on its transistor clock path and pumps as the transistor run, and a window that
       still holds a start transient is refused. The vctrl ripple of the same window gives
       Kvco Am/(2 fm) beside it.
     - loop spur_dbc and its ripple cross-check, every corner; known-answer tests of the
       spur reading with a decaying start.
   * - DR18
     - A band chosen at 25 C runs out at 125 C: at tt 4.8 GHz in band 3 tops out at
       4.745 GHz hot, so the loop loses lock as the die heats.
     - high
     - The band is chosen by the least room to either end of the control range, not by the
       nearest middle, and the osc bench measures the chosen bands at the temperature ends.
       The first ring's bands moved 6 to 8% from 25 C. The ring kept, whose slvt devices add
       current hot, holds every target inside its band at both temperature ends with at least
       10.1, 13.3 and 4.5% to spare at tt, ss_hot and ff_cold.
     - osc row tracking_margin, every corner and the four crossings.

The same reading found smaller faults. The mismatch draws of the loop and of quad_skew left out
the feedback divider, the reference buffer and the pumps; both now draw them. No bench counted
the feedback divider at the ring's fastest and slowest frequencies, on which the band search
relies; the divider_count bench does so at N = 8, 10 and 12 at every corner. The crossings of the
pump benches had run on the pumps before their holds were compensated; the crossings table now
marks every row whose cells changed after the commit it ran on. Conventional mode and N = 8 and
10 have not yet run closed on transistors; they come with the comparison of both modes.

Review of the corners and the sign-off time
-------------------------------------------

The built design was read again at its corners, with the supply moved after calibration, the
offset run at the crossings, the wire loads doubled, and the CPU time of a whole sign-off run
counted bench by bench.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR19
     - The whole .ci/run of e7b9b3e took 27.6 minutes on one machine and 66 on another, 145
       bench-minutes in all, and the model, loop, detector_offset and osc benches ran up to
       three ngspice processes at once beside the benches that signoff already runs side by
       side. On a 2-core machine that comes near CI's 120-minute cut.
     - high
     - Every bench runs one simulation at a time. Each bench simulates only what its figures
       use: the model bench follows the logic's band search through the ring's bands and reads
       its pulse gain and reset delay in one run; the loop bench runs its ten transistor cycles
       first and starts the settling run off the lock voltage by the offset for which its own
       model leaves the R Cz tail out, so that it settles in about a third of the time; osc,
       divider_count, quad_skew, release and the pump benches take fewer or shorter decks and
       longer steps where the figures hold within a stated tolerance (doc/failures.md, each
       bench's note on its time). The whole .ci/run of 54ccbef on a fresh clone, with the flow and its fault, took 140.6 bench-minutes and 29.5 minutes on 8 cores, against 145 and 27.6 before without them; the model, quad_skew and detector_offset benches run over their budgets a corner even alone, and the loop at ff_cold in the run.
     - whole .ci/run on a fresh clone; the datasheet's table of bench minutes (make
       bench-times); signoff/pending ci_time while a bench misses its budget a corner.
   * - DR20
     - The static phase error is judged on one mismatch draw, and its 3 sigma is unknown.
     - high
     - A 30-seed charge-balance run at each corner, with the matching devices sized up if 3
       sigma passes 30 ps. It does, by three to five times: the random offset of pump 1's dump
       buffer sets the spread, the PFDs and pump_logic add under 1 ps, and nine times the
       buffer's area leaves the worst seed near -37 ps, so the pump needs another way of holding
       its idle drains. Not mended.
     - make seeds (doc/datasheet.md, "Static phase error over mismatch seeds"); on
       signoff/pending as spe_3sigma with its figures and cause.
   * - DR21
     - The detector and pump offset read 20.68 ps at ss_hot with the passives 0.8 times
       (0.65 VDD) and 10.42 ps slow and cold, against the project row's 10 ps.
     - medium
     - The UP cascode was not the cause. With the resistors low, the pump's dump buffer runs
       25% more current, its first-stage pair was left 0.116 V from drain to tail and its gain
       fell to about 5, so dump sat 3.4 mV under vctrl and every pulse moved both cascode
       drains (about 70 fF) by that much. The buffer's loads went from 4 to 12 fins (and the
       second stage from 8 to 24), and the crossing reads 3.37 ps. Slow and cold the UP side
       still delivers 0.064 fC more than DN at zero delay while the DC currents agree within
       0.05%, from how the steered drains settle within a pulse on fast cold edges; it reads
       9.81 ps on the bench and 10.94 ps with both clock paths on transistors, and is listed.
     - detector_offset at the four crossings (make crossings); signoff/pending
       crossing_detector_offset for the slow and cold case.
   * - DR22
     - A band chosen at one supply end can lose its target at the other: at ff_cold band 6,
       chosen for 4.8 GHz at 0.735 V and -40 C, spans 3.10 to 4.59 GHz at 0.665 V and 125 C.
     - high
     - The supply_drift bench chooses each target's band at each supply end and reads its
       room at the other end at both temperature ends. The ring's fixed footer, whose gate is
       on vdd and whose current grows with the supply, went from a quarter fin to an eighth
       of a fin a unit, and an lvt footer on vctrl took its place at the bottom of the range,
       so each band is wider and its bottom nearly flat in temperature. A resistor from vdd
       into the degeneration node, which the review suggested, made the current follow the
       supply more and was not kept. The row holds with 4.5, 8.8 and 0.6% of room at tt, ss_hot and
       ff_cold, thin at ff_cold.
     - project row supply_margin (supply_drift bench) at every corner.
   * - DR23
     - Doubled wire loads slow band 0 by 2 to 3% and raise the quadrature skew by 8 to 12%, and
       the loop has not run at 2x.
     - medium
     - Every bench at 3e-16 a net at the three corners, with the margins table in the
       datasheet. Every row met at 1x holds at 2x, so no block was resized; the largest moves are
       the static phase error (+1.3 to +2.8 ps), the quadrature skew (+8 to +13%), the spur at tt
       (+7.8 dB) and band 0's top (-2 to -3%). The 2x run found a false operating point in the ring
       noise decks, mended by starting each deck from the free run's state and failing a point off
       it.
     - make wires (doc/datasheet.md, "Margins"; model bench on 3bfa4fe, the others on 68c1e37).
   * - DR24
     - A 200 ns settle after a 500 ps step was too short at ss_hot, and the band plan left
       cap_scale off the slowest band.
     - closed
     - Closed by the built design. The settling run now starts with the R Cz tail left out and
       still settles for at least one R Cz before its hold, and the ring covers 2.12 GHz at
       ff_cold.
     - loop bench drift over the hold (0.07, 0.08 and 0.02 ps in the run of 31150b9); osc range_low.

The same reading found smaller faults. The README gave 45 minutes as the run's aim, where the
specification aims at 30; it now gives 30. benches/ is still one flat room, and benches/blocks.py
and benches/loop.py still import each other. The transistor run's comparison with the unscaled
ring table, which read 20.7% at tt, is still not printed beside the scaled one, and the datasheet
does not yet say which of the two the integration model's users get. These wait for the rework of
the code's rooms and the whole datasheet.
