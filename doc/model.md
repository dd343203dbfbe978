# Loop model

The loop model (model/) is the integration model of HUEDS. It advances the loop edge by edge, as the
loop equations are written on paper, and it needs only numpy, scipy and numba. It takes its
parameters from one JSON file, so the same model runs from a file written by hand or from the block
measurements of a bench.

## How it works

Between two events the pump current is constant, so we solve the filter and the oscillator exactly
instead of stepping them in time:

- The filter (R in series with Cz, Cp across) keeps its total charge Cp vctrl + Cz vcz rising as I t,
  while vctrl - vcz relaxes towards I R Cz / (Cz + Cp) with the time constant R Cz Cp / (Cz + Cp).
  vctrl(t) is then a + b t + c exp(-t / tau).
- The ring's frequency is piecewise linear in vctrl, interpolated in the band's table and extended
  along its end segments (it stops at 0 Hz below the table). The phase accumulator integrates it over
  vctrl(t) exactly, cutting the interval where vctrl turns or crosses a table point, and solves for
  the time at which the next N/2 cycles are complete.
- That time is an edge of the divided clock (divide by N/2, then toggle). Each clk_fb edge moves one
  phase of the feedback quadrature divider: V0 on a rising edge, V90 on the next falling edge, and so
  on. Reference edges move R0..R270 in the same way. Each divider's four spacings give every phase its
  own delay (the skew), with a delay common to both dividers so that no phase leaves before its input.
- Each of the four PFDs sets UP on its R edge and DN on its V edge and clears both one reset delay
  after both are high. Its enable is taken on the falling edge of its own R phase, and a disabled PFD
  is held clear.
- The OR of the four UPs (and DNs) drives pump 1, at pump1_x2_ratio times its code current when the
  mode sets pump_x2. Pump 2 is driven by U0.U90 + U90.U180 + U180.U270 + U270.U0 (and the same for DN)
  when pump2_en is set. Each pump has its own UP and DN current at every code, and the leakage
  current is added to vctrl at all times.
- Overlap rises 600 ps after UP and DN of pump 1 become high together, when they stay high that long.

The mode sets the enables, pump2_en and pump_x2 from the plan's truth table (0 off, 1 conventional,
2 double-sampling, 3 reserved and treated as off). A mode change during a run acts at once on the
pumps, while each PFD takes its new enable at its own retiming edge.

Only the event loop and the equations that it calls are compiled with numba. It compiles in about
8 s the first time that a process calls it, and a run of 600 ns then takes about 1 ms.

The linear analysis uses the detector gain 2 Ipulse / (2 pi) in both modes, the filter impedance and the
oscillator gain at the lock point, with the sampling delay of half a comparison period (0.625 ns in
double-sampling mode, 1.25 ns in conventional mode). The bandwidth is the open-loop unity-gain
frequency. An extra feedback delay can be given, which takes omega T from the margin as in the
Appendix of "Phase-Locked Loop Design with Double Sampling Phase Detector".

The model bench runs the control logic (rtl/) in Icarus under cocotb against the fitted model,
from reset at every N in both modes, and its bandwidth rows take the band and pump code that the
logic set. Elsewhere (the step cases, the spur and noise estimates, the loop bench and the model's
command line) the model chooses the band and trims the code itself, by the logic's rules. The band
is the one that holds the target with the most room to both ends of the control range, each band
taken at 0.35 and 0.65 VDD, since a band chosen by its middle can leave the target close to one end
where the curve bends (DR18). The code is CODE_NOMINAL x (KVCO_NOMINAL x 0.7 V) / (Kvco x VDD) x
(N / 10), rounded and clipped to 8..63, with Kvco the band's mean gain between 0.35 and 0.65 VDD.
The logic takes the same code as 3387 over the count difference of its gain fit, both clk_fb edges
counted over 128 reference cycles at 0.35 and 0.65 of the actual supply, so the two agree apart
from the count's rounding (the logic bench holds them within one code). The trim sees the
oscillator gain, the supply and N, and never the pump's unit current. The constants (code 30 and
8.4 GHz/V, the gain fit's mean gain of the N = 10 band at tt) are in model/linear.py. The
known-answer tests keep 3 GHz/V, the constant for which tests/cases/model_typical.json was written.

The plant (model/plant.py) is the same loop driven by the logic's pins and advanced a piece at a
time: band, pump code, x2, enables, n_sel, the divider's hold and the filter preset. The divider
leaves its hold on the next R0 edge, and its first clk_fb edge comes 0.23 ns later (the release
bench at tt, schematic). A preset pulls vctrl and Cz to its level with a 4.5 ns time constant (the
loop filter's preset at tt, schematic) and overrides the pumps. Cut into half reference periods,
it gives the edges of one uncut run to 1e-15 s.

## Parameter file

Every field but generator must be present, no other field may be, and every value but generator must
be a finite number (an integer where noted). A file that breaks this fails with the field's name.

| Field | Unit | Meaning |
|---|---|---|
| reference_frequency_hz | Hz | reference, 50% duty |
| divide_ratio | integer | N, one of 8, 10, 12 |
| mode_code | integer | 0 off, 1 conventional, 2 double-sampling, 3 reserved (off) |
| supply_v | V | sets the control range (0.35 to 0.65 of it) for the band choice and the gain fit |
| band_control_points_v | V | control voltages of the band table, rising, shared by every band |
| band_frequencies_hz | Hz | one row a band (band 0 fastest), one frequency a control point, rising |
| pump_unit_current_a | A | current of one code step (in a fitted file, the mean code-63 current over 63); the trim does not use it |
| pump1_up_current_a, pump1_dn_current_a | A | 64 values, one a code |
| pump2_up_current_a, pump2_dn_current_a | A | 64 values, one a code |
| pump1_x2_ratio | ratio | pump 1 current with pump_x2 set, over its code current |
| pump1_pulse_gain | rows | [code, x2, hold_v, ratio], one row a measured code and x2 state: pump 1's charge per second of phase error in pulses over its DC current at that code (times pump1_x2_ratio with x2), with vctrl held at hold_v |
| vctrl_leakage_a | A | constant current into vctrl, positive charging it |
| pfd_reset_delay_s | s | from both UP and DN high to both cleared |
| filter_r_ohm, filter_cz_f, filter_cp_f | Ohm, F | loop filter |
| reference_quad_spacings_s | s | R0 to R90, R90 to R180, R180 to R270, R270 to R0 |
| feedback_quad_spacings_s | s | the same for V0..V270 |
| generator | text | optional, what wrote the file; a bench writes it as the first field |

The spacings count only as deviations from their mean, because the dividers run at whatever rate
their inputs have. tests/cases/model_typical.json is a typical file from the plan's values: R =
9.3 kOhm, Cz = 5.5 pF, Cp = 0.29 pF, 0.5 uA a code step with matched pumps, x2 exactly 2, no
leakage, a 38 ps reset delay, no skew, and 16 bands whose gain is about 7 GHz/V near 4.8 GHz.

## Detector gain from pulses

The steered pumps deliver less charge in their 20 to 60 ps pulses than their DC current gives, so
the model never takes the detector gain from the DC current alone. Pump 1's effective current is
linear.pulse_current_a(params, code, mode), the DC current at the code (times pump1_x2_ratio in
conventional mode) times the ratio of pump1_pulse_gain for the mode's x2 state. x2 off stands for
double-sampling mode and x2 on for conventional mode. A code between two measured codes of the same
x2 state takes the ratio interpolated linearly between them. A code outside the measured codes, an
x2 state with no row, or a mode that compares nothing raises an error, since the ratio moves with
the code and is not extrapolated. The linear figures and the event model both use it: the event
model scales pump 1's UP and DN currents by the ratio of each x2 state that a run uses. Pump 2 keeps
its DC current, because it acts only beyond 1.25 ns of error, where its pulses are long.

The ratio is measured by blocks.pulse_gain(ctx, hold_v, settings) in the detector_offset bench's
way. The PFDs, pump_logic, both pumps, bias_gen and loop_filter are on transistors, R and V come from
two reference paths (ref_buffer and quad_divider) driven through 100 Ohm, and vctrl is held through
100 Ohm. In conventional mode PFD90 and PFD270 are held off and pump 2 is disabled. One start-up run
settles the quiet blocks with the PFDs off for 200 ns and then takes each setting in turn for 100 ns,
and each setting's run starts from the end of its own segment (every bias, mirror, hold and dump node
must move by less than 0.2 mV over the segment's last 40 ns). A window of four reference edges
(every detector once) is read for each delay, opening and closing 0.6 ns after an edge, with one
comparison at the new delay ahead of it and the first eight edges skipped. The net charge per
comparison is the hold source's charge plus the change of charge on Cz and Cp.

The charge of a window depends on the windows before it, because about a tenth of the recent net
charge comes back through the pump's dump node (doc/failures.md, charge_pump). The gain is therefore
read with one plan in every bench. Each run delays V against R by -20, 0 and +20 ps, after a
lead at -20 ps, and the least-squares slope over those three windows is the pulse current. The
model bench and the loop bench run exactly these windows, so at the same code and hold both print
the same gain. The rows of pulse_gain.json carry the windows and the delays that set the gain. The
curve out to -50 and +50 ps was read in earlier runs for the linearity (below) and is no longer run,
since it served the record only.

The gain windows stand for the loop while it corrects a phase step. In the sign-off run of 3178280
(schematic) the loop bench's transistor run corrected at 0.894 and 0.774 of four DC pulses at tt and
ss_hot, the gain windows read 0.911 and 0.823 of the DC current, and the seven-delay sequence used
before read 0.969 and 0.958, because its -20 ps window followed a -50 ps one. In a settled lock the
net charge of each comparison is small and the dump node carries less history. At tt, three windows
in turn at each gain delay read 0.917, 0.945 and 0.952 of the DC current (doc/failures.md), so a
settled lock may see up to 4% more gain than the gain windows give.

The model bench measures the trimmed codes of N = 8, 10 and 12 with x2 off and with x2 on, at its
pump hold voltage (the mean lock voltage of N = 8, 10 and 12), where the DC currents are measured
too. The trim takes only the band table, so the codes are known before the pulse runs. The loop bench
measures its own code with x2 off at its own lock voltage. The ratio is taken at one hold voltage,
so its movement with vctrl over the window is not in the model.

## Interface

| Function | Arguments (units) | Returns |
|---|---|---|
| model.parameters.load(path), save(params, path) | JSON file | Parameters, or ParameterError |
| model.loop.simulate(params, band, pump_code, stop_s, vctrl_v, vcz_v=None, phase_error_s=0, step_time_s=None, step_s=0, mode_code=None, divide_ratio=None, mode_changes=()) | preset vctrl and vcz (V), delay of the first V0 edge against R0 (s), reference delay step (s) for edges due at or after step_time_s, list of (time_s, mode_code) | Run |
| Run fields | time_s, vctrl_v, vcz_v at every event; r_edges_s and v_edges_s (four arrays of rising edges each), fb_rising_s, fb_falling_s, reference_rising_s, overlap_s (s) | |
| Run.detector_errors() | | time of R, detector 0..3, t(Vk) - t(Rk) (s) for every comparison |
| Run.step_response(start_s) | | mean error of the four detectors of each 200 MHz period (s) |
| model.linear.loop_figures(params, divide_ratio, mode_code, feedback_delay_s=0) | | band, vctrl_v, pump_code, kvco_hz_per_v, bw_hz, pm_deg |
| model.linear.sweep(params), worst(rows) | | every N in both modes; bw_min_hz, bw_max_hz, pm_min_deg |
| model.linear.open_loop_gain, crossover_hz, phase_margin_deg, error_step_response | Hz, A/rad, Hz/V, Ohm, F, s | complex gain, Hz, degrees, error per unit step |
| model.linear.trim_code(gain_hz_per_v, divide_ratio) | Hz/V | pump code 8..63 |
| model.figures.lock_check, static_phase_error, period_response, about_settled_mean, step_mismatch, model_error_pct | edge times and windows (s) | lock (30 ppm drift and no missing cycle), mean t(Vk) - t(Rk), step comparison as a share of the step, the larger comparison in percent |
| model.case.step_case(params, mode_code=None, divide_ratio=None) | | Run and the figures printed below |

## Running it

`python3 -m model --params FILE [--mode ds|conv] [--n 8|10|12]` presets band, code, vctrl and the Cz
node to the lock point with V0 100 ps behind R0, settles for 200 ns, delays the reference by 500 ps,
settles for 200 ns or four R Cz, whichever is longer, and holds for 40 ns. It prints `name = value` lines, then the lock transient as a
table of the phase error after the step (mean of the four detectors of each 200 MHz period), and exits
1 on a bad file. `make model-loop CORNER=tt MODE=ds N=12` runs it on tests/cases/fitted_tt.json.

These figures come from the model, from that command on tests/cases/model_typical.json.

| N | Mode | Band | Code | Kvco at lock (GHz/V) | Bandwidth (MHz) | Margin (deg) | Locked | Drift (ps) | Static phase error (ps) |
|---|---|---|---|---|---|---|---|---|---|
| 8 | double-sampling | 12 | 17 | 4.42 | 13.26 | 61.8 | 1 | 0.73 | 0.66 |
| 10 | double-sampling | 8 | 17 | 6.08 | 14.47 | 61.5 | 1 | 0.74 | 0.71 |
| 12 | double-sampling | 5 | 17 | 7.31 | 14.51 | 61.5 | 1 | 0.74 | 0.71 |
| 8 | conventional | 12 | 17 | 4.42 | 13.26 | 58.8 | 1 | 0.75 | 0.68 |
| 10 | conventional | 8 | 17 | 6.08 | 14.47 | 58.2 | 1 | 0.76 | 0.72 |
| 12 | conventional | 5 | 17 | 7.31 | 14.51 | 58.2 | 1 | 0.75 | 0.72 |

The typical file has no leakage, mismatch or skew, so its static phase error is the tail of the
500 ps step that is still settling in the hold window. The band gains of that file are proportional
to frequency, so the trim lands on the same code at every N.

## Noise estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so random jitter is
an estimate from .noise of the blocks, the ring's impulse sensitivity and the loop's linear
transfers, and rj_ps is always labelled one. The model bench makes it after the fit, at its own
lock point: N = 12 in double-sampling mode (4.8 GHz), the band and lock voltage of the fitted model
and the trimmed code. benches/ring_noise.py gives the free-running ring's L(f) at that band and
vctrl (doc/ring_noise.md), and benches/loop_noise.py builds the other sources there and takes each
to the output phase through the open loop of model/linear.py, with the pump current measured in its
own .noise deck, the filter as the netlist gives it after res_scale and cap_scale, the fitted
model's local gain at the lock point and the sampling delay. The model's static phase error at that
point (its step case) is passed on, since it keeps one pump on for part of every comparison. Each
source is integrated from 100 kHz to 200 MHz on its own, and rj_ps is their root sum of squares.

| Source | How its noise is found | Transfer to the output phase |
|---|---|---|
| Ring | free-running L(f) of the ring | 1 / (1 + L) |
| Pumps | .noise of the current into a held vctrl, switch inputs at DC, UP and DN both on, one on and both off, each state from its own start-up transient and operating point | (N / Kd) L / (1 + L) |
| Loop filter R | .noise at vctrl with the pump output open | (2 pi Kvco / s) / (1 + L) |
| ref_buffer, quad_dividers, PFDs, feedback toggle | per-edge jitter, white at the 800 MHz comparison rate | N L / (1 + L) on the reference phase |
| out_buffer | per-edge jitter, white at the output's rising edges | none |

- The pumps conduct together only during the PFD reset pulse, so their noise is cyclostationary. We
  take its average: the both-on density times the reset pulse's share of the 1.25 ns period, plus the
  both-off density for the rest. The share is measured at pump_logic's outputs with both quad_dividers
  fed from one reference, so that the PFDs see no phase error. This is exact for white noise and high
  for flicker, which the pulse train passes only as the square of the share. Pump 2 is off in lock,
  and its off-state noise is counted with pump 1's. A static phase error can be given, and then one
  pump alone is on for its share of the period too. One pump alone is noisier than both together,
  because the bias noise common to UP and DN cancels when both conduct.
- Each switching node on the way to a comparison (ref_buffer a, b, c, clk; the quad_divider's q180
  and q0; the PFD's y_up, up, y_dn, dn; the toggle's tb and clk_fb; out_buffer's four stages) is found
  in a transient with real drivers and loads. A small deck then holds the stage that drives the node
  and the gates that it drives, every other net at its level at that instant, and the node at VDD/2
  through an inductor. The rms of its .noise over 100 kHz to 10 THz divided by the edge's slew rate is
  that stage's jitter. Holding the inputs keeps upstream noise out, so no stage is counted twice. The
  DC bias keeps the node in its high-gain region for longer than a real edge does, so the figure errs
  high. The feedback quad_divider is taken as a copy of the reference one.
- The TSPC counter ahead of the toggle, the OR gates of pump_logic and the pump switch drivers are not
  counted.

### Random jitter at the three corners

The model bench prints rj_ps with each source's part (the clock path being ref_buffer, the
quad_dividers, the PFDs and the feedback toggle taken together), the ring's L(1 MHz), flicker corner
and power, and the lock point it used. It writes the curves of the estimate to noise.json in its run
folder, and `python3 -m benches.plot_phase_noise RUN/noise.json ...` draws doc/plots/phase_noise.png
from the one with the largest rj_ps. The bench fails when the ring or any other part is missing.

These figures come from the model with schematic .noise and the ring's ISF, an estimate, from
`signoff sim signoff/hueds.toml model` at each corner on commit 8f88fb1 (steered pumps, ring
scaled by 24). With the pumps' reference holds compensated, the whole sign-off run of 32f6273 gave
the same figures within 0.01 ps at tt and ss_hot (1.35 ps at ss_hot, with 0.45 ps from the
pumps), and `signoff sim` at ff_cold on the code of d62ab61 the same there.

| | tt | ss_hot | ff_cold |
|---|---|---|---|
| Code at N = 12, bandwidth at the lock point | 37, 14.9 MHz | 37, 13.1 MHz | 32, 16.6 MHz |
| Ring power, L(1 MHz), flicker corner | 898 uW, -88.4 dBc/Hz, 0.23 MHz | 521 uW, -84.8 dBc/Hz, 0.15 MHz | 1415 uW, -90.2 dBc/Hz, 0.39 MHz |
| Ring | 0.61 ps | 1.03 ps | 0.44 ps |
| Pumps | 0.35 ps | 0.44 ps | 0.31 ps |
| Loop filter R | 0.58 ps | 0.73 ps | 0.53 ps |
| Clock path | 0.08 ps | 0.12 ps | 0.06 ps |
| out_buffer | 0.02 ps | 0.04 ps | 0.01 ps |
| rj_ps (estimate) | 0.92 ps | 1.34 ps | 0.76 ps |

- The specification's 4 ps and the 3 ps stretch row are met at every corner, by 1.7 ps at ss_hot,
  the worst of the three. doc/plots/phase_noise.png shows ss_hot as the whole sign-off run of
  32f6273 drew it.
- The larger pump unit and the lower R (2.5 kOhm against 9.3) took the pumps and R from 1.7 ps
  to 0.85 ps at ss_hot against the earlier pumps' runs with the same ring; the ring is now the
  largest part at tt and ss_hot, and R at ff_cold.

## Tests

tests/test_model_*.py hold the cases of known answer: the filter against its state-space solution,
the phase accumulator against numerical integration, the crossover and margin of a loop designed for
the peak margin (64.79 degrees at a pole/zero ratio of 20), the second-order closed-loop step, the
event loop's step against the linear loop's, Gardner's stability limit ("Charge-Pump Phase-Lock
Loops", IEEE Transactions on Communications, 1980) in both modes, the zero settled error of the
type-II loop, the leakage and pump-mismatch offsets, the per-detector skew pattern, the detector's
mean current up to 2 ns of error with and without pump 2, the second stable state with its overlap
pulses, the enable retiming, and bad parameter files. The whole set runs in 10 to 16 s, most of it
numba's compilation.

In the test's loop (R Cz a twentieth of the comparison period) a 10 ps error decays to nothing at
0.9 of Gardner's limiting current, and from 1.1 of it on the error rings at half the comparison rate
without decaying. The test checks 0.9 and 1.25.

## Fit from the block benches

The model bench (benches/model_bench.py, the bench `model` in signoff/hueds.toml) measures the blocks
at its corner through benches/blocks.py and fits the parameter file from them:

| Parameter | Measurement |
|---|---|
| band table | the bands that the logic's band search can visit for N = 8, 10 and 12, the pair it picks from and their neighbours (every band for `make fit`), on the transistor ring with bias_gen, feedback_divider and out_buffer as its loads; one transient a band ramps vctrl through the deck's 1 kOhm and 0.29 pF from 0.27 to 0.73 VDD over 15 to 22 cycles and holds it there for 1 ns, every cycle gives a frequency at its mean vctrl, and a parabola through the six nearest cycles gives each of nine levels from 0.30 to 0.70 VDD |
| pump currents | both pumps with pump_logic and bias_gen into vctrl held through 100 Ohm at the mean lock voltage of N = 8, 10 and 12; one transient for UP and one for DN (Gear) holds code 33 with x2 until 150 ns, when the reference holds have settled, then steps the code downwards through 63, 56, 48 and every eighth code to 8, then 0, with 3 ns edges and 30 ns steps. Each read is the mean over the last 2 ns of its step and must lie within 0.5% (and 20 nA) of the 2 ns before it. A code between two of them is interpolated, and code 33, measured whole, must match that within 5%. The steered pumps do not add up from single bits (code 15 was 7% off its bits at tt), so bits are not used |
| pump1_x2_ratio | pump 1 at code 33 with x2, over its current without |
| vctrl_leakage_a | both pumps off for 30 ns from 200 ns, with loop_filter on vctrl and its Cz started at the held level; the current still charging Cz is taken out, with Cz fitted from how the current follows dVcz/dt over the last 20 ns, since the preset switches add about 0.25% to it |
| pfd_reset_delay_s | the UP and DN pulse width of the four PFDs in the zero-delay window of the double-sampling pulse run, where two identical reference paths drive them, with pump_logic and both pumps as the load |
| quadrature spacings | the clock path of the quad_skew bench without mismatch, feedback divider at 3.2 GHz |
| filter | loop_filter's R, Cz and Cp after res_scale and cap_scale |

`make fit CORNER=tt` runs the same fit on its own and keeps it as tests/cases/fitted_tt.json, whose
generator field names the bench.

The bench then prints, at every N in both modes, the band, lock voltage, fitted and local gain, the
trimmed code and the code that the local gain would give, bandwidth and margin, and whether the event
model locks after a 500 ps step from the lock point. bw_min_mhz, bw_max_mhz and pm_min_deg are the
worst over those six.

The band search can leave the target anywhere in a window of half a band step either side of the
chosen band, and the ring's tuning curve bends over the control range (DR16), so the bench also
prints bandwidth and margin at both edges of that window with the trimmed code held. The step to
each neighbour band is taken at 0.5 VDD, where the search counts, from the corner's own band table
(band 0 and the slowest band take the one step they have on both sides). Each edge moves the target
by half the step towards that neighbour and takes the lock point at that frequency in the chosen
band, with the local gain there. A lock point past 0.35 or 0.65 VDD is clipped to the control range,
and the bench says so (edge_clipped_SIDE_nN_MODE = 1 and a comment line). bw_edge_min_mhz,
bw_edge_max_mhz and pm_edge_min_deg are the worst over the twelve edges and the six natural points,
held to 10 to 20 MHz and 50 degrees by the project rows bandwidth_window_min, bandwidth_window_max
and phase_margin_window. spur_3sigma_dbc is an estimate: the model held in lock for 300 ns in
double-sampling mode at each N, with both pumps' UP and DN 5% apart (either sign) and each divider's
four spacings moved by 10 ps in every zero-sum pattern, the spur read from the output phase over the
last 40 ns as the loop bench reads it, and the worst of those runs kept.

### Figures at the three corners

These figures come from the model fitted to the schematic blocks, from `make fit CORNER=...` (the
model bench on its own) on commit ed4aa01 at each corner, with pump 1's gain from pulses read in
the loop bench's windows and the trim at code 30 for 8.4 GHz/V. The bench ran with every block run
in sequence and the machine shared by five to seven other simulations.

| | tt | ss_hot | ff_cold |
|---|---|---|---|
| Unit current (uA) | 0.769 | 0.612 | 1.008 |
| Pump 1 at code 33 (uA) | 25.37 | 20.22 | 33.29 |
| x2 ratio | 1.999 | 1.979 | 1.999 |
| Largest UP against DN difference of pump 1 (%) | 0.16 | 2.06 | 0.13 |
| Leakage into vctrl (nA) | -0.20 | -0.20 | -0.32 |
| Reset delay (ps) | 39.0 | 53.3 | 30.1 |
| Pump and pulse hold voltage (V) | 0.350 | 0.331 | 0.360 |
| Pulse current over DC current at code 30, x2 off | 0.910 | 0.824 | 0.885 |
| Pulse current over DC current at code 30, x2 on | 0.919 | 0.881 | 0.863 |
| Trimmed code at N = 8, 10, 12 | 28, 30, 30 | 31, 29, 30 | 30, 30, 31 |
| bw_min_mhz, bw_max_mhz | 14.64, 15.00 | 12.20, 13.45 | 15.49, 16.11 |
| pm_min_deg | 58.0 | 57.5 | 56.6 |
| bw_edge_min_mhz, bw_edge_max_mhz | 14.54, 15.30 | 10.81, 13.47 | 15.13, 16.11 |
| pm_edge_min_deg | 57.8 | 57.5 | 56.5 |
| Locked after the step, every N and mode | 1 | 1 | 1 |
| spur_3sigma_dbc (estimate) | -43.2 | -47.3 | -39.3 |
| rj_ps (estimate) | 1.18 | 1.72 | 0.87 |
| Pulse runs (min, wall) | 5.2 | 5.5 | 11.3 |
| Bench run time (min, wall) | 17.4 | 19.4 | 23.2 |

After trim, at every N and mode (gains in GHz/V, the fitted gain taken between 0.35 and 0.65 VDD and
the local gain at the lock point; "slope code" is the code that the local gain would give):

| Corner | N | Mode | Band | vctrl (V) | Fitted gain | Local gain | Code | Slope code | Bandwidth (MHz) | Margin (deg) | Locks after the step |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 8 | double-sampling | 6 | 0.337 | 7.14 | 8.07 | 28 | 25 | 14.85 | 61.4 | 1 |
| tt | 10 | double-sampling | 4 | 0.360 | 8.40 | 9.27 | 30 | 27 | 14.64 | 61.5 | 1 |
| tt | 12 | double-sampling | 2 | 0.352 | 10.25 | 11.33 | 30 | 27 | 14.88 | 61.4 | 1 |
| tt | 8 | conventional | 6 | 0.337 | 7.14 | 8.07 | 28 | 25 | 14.97 | 58.0 | 1 |
| tt | 10 | conventional | 4 | 0.360 | 8.40 | 9.27 | 30 | 27 | 14.76 | 58.1 | 1 |
| tt | 12 | conventional | 2 | 0.352 | 10.25 | 11.33 | 30 | 27 | 15.00 | 58.0 | 1 |
| ss_hot | 8 | double-sampling | 3 | 0.347 | 6.52 | 7.04 | 31 | 29 | 12.20 | 61.4 | 1 |
| ss_hot | 10 | double-sampling | 1 | 0.321 | 8.58 | 9.75 | 29 | 26 | 12.60 | 61.2 | 1 |
| ss_hot | 12 | double-sampling | 0 | 0.324 | 10.12 | 11.48 | 30 | 26 | 12.77 | 61.0 | 1 |
| ss_hot | 8 | conventional | 3 | 0.347 | 6.52 | 7.04 | 31 | 29 | 12.85 | 58.1 | 1 |
| ss_hot | 10 | conventional | 1 | 0.321 | 8.58 | 9.75 | 29 | 26 | 13.27 | 57.7 | 1 |
| ss_hot | 12 | conventional | 0 | 0.324 | 10.12 | 11.48 | 30 | 26 | 13.45 | 57.5 | 1 |
| ff_cold | 8 | double-sampling | 14 | 0.359 | 6.70 | 7.59 | 30 | 27 | 15.86 | 60.1 | 1 |
| ff_cold | 10 | double-sampling | 9 | 0.358 | 8.38 | 9.50 | 30 | 27 | 15.88 | 60.1 | 1 |
| ff_cold | 12 | double-sampling | 6 | 0.364 | 9.88 | 11.21 | 31 | 27 | 16.11 | 60.2 | 1 |
| ff_cold | 8 | conventional | 14 | 0.359 | 6.70 | 7.59 | 30 | 27 | 15.49 | 56.6 | 1 |
| ff_cold | 10 | conventional | 9 | 0.358 | 8.38 | 9.50 | 30 | 27 | 15.51 | 56.6 | 1 |
| ff_cold | 12 | conventional | 6 | 0.364 | 9.88 | 11.21 | 31 | 27 | 15.73 | 56.6 | 1 |

- The gain is the slope over the first three windows of each run (-20, 0 and +20 ps in that order).
  At tt with x2 off they read -0.400, -0.017 and +0.440 fC a comparison, and the outer points that
  follow read -0.964, -0.138, +0.096 and +1.054 fC at -50, -5, +5 and +50 ps. Each outer point
  carries part of the window before it through the pump's dump node, so it serves the record and the
  linearity only.
- Every natural point and every window edge meets 10 to 20 MHz and 50 degrees. The least is the low
  edge at ss_hot (10.81 MHz), where the ring's gain is lowest.
- At ff_cold the pulse runs take 2 ps steps, which is why its bench is the longest. The bench now runs
  its pump, reset and clock decks side by side, and its two pulse runs beside the ring noise runs,
  which took the ff_cold bench from 23.2 to 17.0 minutes on the same machine with the same figures.

## Comparison with the transistor loop

The loop bench compares the model with both of its runs and prints model_error_pct. The model takes
the chosen band's table from the bench's own ring fit, both pumps' UP, DN and off currents measured
at the loop's code with vctrl held at the lock voltage, the reset delay from benches/blocks.py, the
filter from the netlist, and each run's own quadrature spacings, read while its PFDs are off (so the
transistor run's include its mismatch draw). The pumps are measured at the code itself because the
sum of a code's bits is 5.5% off at code 15 at ss_hot.

The model starts where the run starts. Its zero lies 1.25 ns before the run's last R0 edge ahead of
the PFD enable, with the run's vctrl and Cz there, the run's V0 phase against that R0 edge, the run's
reference step, and the enable taken on the same R edges as in the run. Two things of the run's start
are carried over so that they do not count as model error:

- The ring table is scaled to the frequency that the run's ring shows with the PFDs off, against
  the table along the run's own vctrl over the same window. The transistor ring in the loop runs
  0.12 to 0.13% faster than the table of the ring measured alone, and the loop pulls that offset in
  during the ten cycles. The comparison with the table as fitted is printed beside it.
- The model starts as far from its own settled value as the run from the run's. The run settles to
  the pumps' charge-sharing offset (about -30 ps at tt), which the model does not hold.

Each response is t(Vk) - t(Rk) averaged over the four detectors of each 200 MHz period from the first
R0 edge after the enable, taken about its settled value: the mean over the hold for the settling run,
the charge-balance point for the transistor run (ten cycles do not settle), and for the model its
own mean over 40 ns once it has settled. A comparison is the largest difference of the two responses
as a share of the run's largest excursion from its settled value (its first period after a phase
step, more where the run starts off frequency), and model_error_pct is the larger of the two. The
bench leaves both responses side by side in settling_responses.csv and transistor_responses.csv in
its run folder.

These figures come from `signoff sim signoff/hueds.toml loop` on the schematic, one corner at a time.
The tt row is the bench's own print; the ss_hot row is the same comparison recomputed from that
corner's run data after the ring offset was first read against the table along the run's vctrl.

| Corner | Settling run | Largest difference, step | Ten transistor cycles | Largest difference, step | With the table as fitted | model_error_pct |
|---|---|---|---|---|---|---|
| tt | 7.5% | 8.0 ps, 107 ps | 11.2% | 3.2 ps, 28.6 ps | 7.7%, 29.6% | 11.2% |
| ss_hot | 4.8% | 6.4 ps, 136 ps | 2.3% | 0.5 ps, -23.5 ps | 4.9%, 49.0% | 4.8% |

At both corners the model runs slightly ahead of the loop in the first periods after the start. At tt
the transistor run's correction is 0.83 of four pulses of the code current, and with the model's pump
currents scaled by 0.83 both comparisons fall to about 2%, so what is left is the fit of the pumps
(DC current against the charge of a short pulse), not the loop equations (doc/failures.md).

## Not in the model yet

- The logic through cocotb, for the band search, trim, cold start and lock time.
