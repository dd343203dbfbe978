# HUEDS datasheet

HUEDS is an integer-N charge-pump PLL with a four-stage ring oscillator. It makes 3.2, 4.0 or
4.8 GHz from a 400 MHz reference (N = 8, 10, 12) on the ASAP7 predictive models at 0.7 V.
Every figure here comes from schematic simulation in ngspice with ideal resistors and
capacitors (spread by res_scale and cap_scale) and 0.15 fF on every local net. Nothing is
drawn, so no figure comes from an extracted layout.

## Operation

The reference and the divided clock each drive a master-slave divide-by-two that gives four
phases at 200 MHz, 1.25 ns apart. Four PFDs compare R0 with V0 through R270 with V270, one on
each edge of the reference, so the loop sees a phase comparison every 1.25 ns. The OR of the
four UP (and DN) outputs drives pump 1. Pump 2 takes the overlaps of adjacent detectors, so it
adds current only for errors beyond 1.25 ns, where pump 1 saturates. The detector gain is
2 Icp/(2 pi) and the ripple lies at 800 MHz.

Each PFD takes its enable on the falling edge of its own R phase, so a comparison never
starts half-way. The feedback divider is released from reset on an R0 edge, which puts the
first V0 edge within 1.25 ns of an R0 edge and keeps the detector out of its second stable
state (V0 half a 200 MHz period from R0). Should the loop land there anyway, UP and DN of
pump 1 overlap for about 2.5 ns and pump_logic raises overlap. fb_reset asserts at once and is
released through a static master-slave flop on R0, which resolves a release that lands on its
decision point within about 70 ps, so the PFDs must be disabled before fb_reset is raised.

## Pins of hueds_core

| Pin | Dir | Function |
|---|---|---|
| vdd, vss | supply | 0.7 V +-5% |
| ref_in | in | 400 MHz reference, 50% duty |
| clk_out | out | 3.2 to 4.8 GHz into 40 fF of clock tree |
| clk_ref | out | buffered reference for the logic |
| clk_fb | out | divided clock for the logic, 400 MHz in lock |
| overlap | out | pulse when UP and DN of pump 1 overlap for more than about 0.6 ns |
| band0..band3 | in | oscillator band, 0 fastest |
| pump_code0..pump_code5 | in | pump current in 0.75 uA steps |
| pump_x2 | in | doubles pump 1 (conventional mode) |
| pfd_en0..pfd_en3 | in | enables of the four PFDs (0, 90, 180, 270) |
| pump2_en | in | enables the compensation pump |
| n_sel0, n_sel1 | in | 00 N = 8, 01 N = 10, 10 N = 12 |
| fb_reset | in | holds the feedback divider, released on R0 |
| preset_en, preset_sel0, preset_sel1 | in | presets vctrl and Cz to 0.5, 0.35 or 0.65 VDD |
| vctrl | analog | control voltage, 0.35 to 0.65 VDD in lock |

## Modes

| mode | pfd_en (0, 90, 180, 270) | pump2_en | pump_x2 |
|---|---|---|---|
| off | 0000 | 0 | 0 |
| conventional | 1010 | 0 | 1 |
| double-sampling | 1111 | 1 | 0 |

Only double-sampling mode has been simulated on transistors so far. The control logic (rtl/,
doc/logic.md) sets every pin above from clk_ref and clk_fb.

## Start-up

After rst_ni is released the logic calibrates by itself at the CTRL reset values (N = 10,
double-sampling), or at the values written to CTRL before the bias wait ends. A write with start
set calibrates again.

| Step | Cycles at 400 MHz |
|---|---|
| Reset synchroniser | 2 |
| Bias settles, divider held, filter preset to 0.5 VDD | 40 |
| Filter at 0.5 VDD, divider running | 20 |
| Band search at 0.5 VDD, four trials of 8 settle, 64 counted and 1 to decide | 292 |
| Two neighbouring bands counted on both clk_fb edges at 0.35 and 0.65 VDD, each 8 settle, 128 counted and 1 to decide; the band with more room to both ends is kept | 548 |
| Trim, code = 3387 / count difference, 8 to 63 | 14 |
| Filter back to 0.5 VDD with the divider held, release on a falling clk_ref edge, PFD enables 1.5 cycles later | 22 |
| Loop closed | 938 (2.35 us) |
| Acquisition to 30 ppm, then four stable lock windows of 32 | from the loop |

| Lock to 30 ppm from the reset release (model bench with the logic, sign-off run of 54ccbef) | tt | ss_hot | ff_cold |
|---|---|---|---|
| N = 8, double-sampling | 2.59 us | 2.69 us | 2.46 us |
| N = 8, conventional | 2.59 us | 2.69 us | 2.46 us |
| N = 10, double-sampling | 2.55 us | 2.65 us | 2.46 us |
| N = 10, conventional | 2.55 us | 2.65 us | 2.46 us |
| N = 12, double-sampling | 2.59 us | 2.66 us | 2.46 us |
| N = 12, conventional | 2.59 us | 2.66 us | 2.46 us |
| Band and trimmed code, N = 8, 10, 12 | 5/22, 3/23, 1/22 | 2/23, 1/25, 0/26 | 13/23, 8/23, 5/23 |
| Lock held through a mode switch, N = 12 | 1 | 1 | 1 |

The limit is 3 us. The logic runs in Icarus and the loop is the model fitted to the schematic blocks of the same corner in the same bench run; the lock point is the first reference edge after which every 40 ns window holds the divided clock within 30 ppm of the reference.

If no band holds the target between its two fit counts, the logic raises cal_fail and waits with
the divider held and the PFDs off. Lock is declared after four 32-cycle windows in which the
running count difference does not move and no overlap pulse comes. It is lost when that
difference moves by two from its value at lock (a 0.5% frequency error drops lock within 400
cycles) or on any overlap pulse, and the logic then presets the filter to 0.5 VDD and releases
the loop again with band and code kept. A mode written while the loop is closed changes the pump
current and the enables together, and lock holds through it.

## Registers

| Addr | Name | Bits | Field | Access | Reset |
|---|---|---|---|---|---|
| 0 | CTRL | 1:0 | n_sel (00: N = 8, 01: N = 10, 10: N = 12) | rw | 01 |
| | | 3:2 | mode (00 off, 01 conventional, 10 double-sampling, 11 reserved, off) | rw | 10 |
| | | 4 | start, self-clearing | w | 0 |
| | | 5 | band_override_en | rw | 0 |
| | | 6 | pump_override_en | rw | 0 |
| 1 | BAND | 3:0 | band_override | rw | 0 |
| | | 7:4 | band in use | r | 8 |
| 2 | PUMP | 5:0 | pump_override | rw | 32 |
| 3 | STATUS | 0 | locked | r | 0 |
| | | 1 | loss_of_lock, sticky | r, write 1 to clear | 0 |
| | | 2 | cal_done | r | 0 |
| | | 3 | cal_fail | r | 0 |
| | | 7:4 | state (doc/logic.md) | r | 1 |
| 4 | TRIM | 5:0 | trimmed pump code | r | 32 |
| 5 | GAIN | 7:0 | count difference of the gain fit, saturated at 255 | r | 0 |

The bus is synchronous to clk_ref, and reads are combinational from the address. n_sel and the
overrides are taken when a calibration starts, and the mode at once. A CTRL write with n_sel = 11,
a BAND write above 15 and a PUMP write outside 8 to 63 are refused whole. Writes are taken from the
third rising clk_ref edge after the reset release.

## Blocks

| Cell | Transistors | Design |
|---|---|---|
| ref_buffer | 20 | input inverter tripping at VDD/2, true and complement chains tied by a weak cross-coupled pair |
| quad_divider (x2) | 16 | two ratioed differential latches, reset to (q0, q90) = (0, 0) |
| pfd (x4) | 37 | dynamic TSPC PFD, enable retimed by a negative-edge TSPC flip-flop on r, reset delay 30 to 53 ps |
| pump_logic | 62 | OR of each side for pump 1, (U0+U180)(U90+U270) for pump 2, RC overlap detector with pulse stretcher |
| charge_pump (x2) | 115 | 6-bit binary DAC into cascoded mirrors whose reference drains an amplifier each holds at out, both currents running all the time and steered at the cascode drains to out or to a dump node that a two-stage buffer holds at out |
| loop_filter | 44 | R 2.5 kOhm, Cz 20.5 pF, Cp 1.08 pF, preset gates onto Cz from a divider for each level that runs only while selected, R bypass under 0.5 kOhm |
| ring_vco | 104 | four pseudo-differential stages, each starved by its own slvt footer on vctrl over a degeneration resistor beside a small fixed footer and an lvt footer on vctrl, under an slvt header, with gate loads and a 4-bit binary bank on all eight nodes, every device and capacitor scaled by 24 for phase noise |
| feedback_divider | 99 | TSPC /4-/5-/6 Johnson counter, differential toggle, static master-slave retiming of the release on R0 |
| bias_gen | 12 | 0.5 VDD over a resistor for the pump DAC unit and its cascode bias |
| out_buffer | 8 | four tapered inverters into 40 fF |

The whole loop deck holds 755 transistors.

## Results

Every figure below comes from one whole `signoff run signoff/hueds.toml`, the `.ci/run` of commit
54ccbef on a fresh clone, the same run as the README's table. The osc, supply_drift, quad_skew,
divider_count, pump_match, detector_offset, false_lock, release and loop rows are schematic simulations at each
corner. The model rows come from the loop model fitted to the schematic block runs of that corner,
and the jitter is an estimate. The lock time and the mode switch come from the control logic in
Icarus closed around that model, and the logic rows from the logic bench, which runs once against
the fitted files of all three corners.

| Row | Limit | tt | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|
| Lowest band, 0.35 VDD | at most 3.2 GHz | 1.30 GHz | 0.83 GHz | 2.12 GHz | osc |
| Highest band, 0.65 VDD | at least 4.8 GHz | 7.43 GHz | 5.82 GHz | 9.15 GHz | osc |
| Least band overlap | 25% | 82.8% | 74.0% | 88.7% | osc |
| Quadrature skew, 3 sigma, drivers in the draw | 10 ps | 5.77 ps | 6.77 ps | 5.00 ps | quad_skew |
| Bandwidth after trim, least over N and modes | at least 10 MHz | 15.22 MHz | 13.43 MHz | 14.92 MHz | model |
| Bandwidth after trim, greatest | at most 20 MHz | 15.40 MHz | 14.04 MHz | 15.32 MHz | model |
| Phase margin, least | at least 50 deg | 57.8 deg | 56.9 deg | 56.5 deg | model |
| Random jitter, 100 kHz to 200 MHz (estimate) | at most 4 ps (3 ps stretch) | 1.47 ps | 1.81 ps | 1.05 ps | model |
| Lock to 30 ppm from reset, band search and trim included, worst N and mode | at most 3 us | 2.59 us | 2.69 us | 2.46 us | model |
| Lock held through a mode switch while locked | 1 | 1 | 1 | 1 | model |
| Lock (30 ppm over the hold, count, correction) | 1 | 1 | 1 | 1 | loop |
| Static phase error | at most 30 ps | 7.79 ps | 12.50 ps | 7.76 ps | loop |
| Largest spur at 200, 400 or 800 MHz, settled hold | at most -32 dBc | -66.7 dBc | -61.6 dBc | -56.4 dBc | loop |
| Spur from the vctrl ripple, Kvco Am/(2 fm), same hold (cross-check) |  | -67.0 dBc | -62.0 dBc | -57.0 dBc | loop |
| Power at 4.8 GHz | at most 20 mW | 1.23 mW | | | loop |
| Model against transistors | at most 20% | 4.1% | 6.5% | 5.1% | loop |
| Ring start from equal-node states (project) | 1 | 1 | 1 | 1 | osc |
| Ring local gain between adjacent levels of seven, against the band mean (project) | 10% | 16.6% | 22.6% | 16.9% | osc |
| Target inside the chosen band at both temperature ends (project) | at least 0% | 16.9% | 21.2% | 11.3% | osc |
| Target inside the band chosen at one supply end, at the other end and both temperature ends (project) | at least 0% | 4.5% | 8.8% | 0.6% | supply_drift |
| Bandwidth with the lock point at the window edges, least (project) | at least 10 MHz | 14.10 MHz | 12.00 MHz | 14.92 MHz | model |
| Bandwidth with the lock point at the window edges, greatest (project) | at most 20 MHz | 15.40 MHz | 14.43 MHz | 15.32 MHz | model |
| Phase margin at the window edges, least (project) | at least 50 deg | 57.8 deg | 56.5 deg | 56.5 deg | model |
| Pump UP against DN (project) | 5% | 0.10% | 0.61% | 0.04% | pump_match |
| Pump current per code (project) | 5% | 0.20% | 1.53% | 0.07% | pump_match |
| Detector and pump offset, 0.35/0.5/0.65 VDD (project) | 10 ps | 4.77 ps | 1.96 ps | 3.00 ps | detector_offset |
| Overlap flag, second state (project) | 1 | 1 | 1 | 1 | false_lock |
| Overlap flag silent in lock (project) | 1 | 1 | 1 | 1 | false_lock |
| V0 within 1.25 ns of R0, release swept across R0 (project) | 1 | 1 | 1 | 1 | release |
| Feedback divider miscounts, fastest and slowest band, N = 8, 10, 12 (project) | 0 | 0 | 0 | 0 | divider_count |
| Failed cases of the logic bench (51 cases, three fitted corners) | 0 | 0 |  |  | logic |
| Failure flag where no band reaches the target | 1 | 1 |  |  | logic |
| Outputs unknown after reset (Icarus) | 0 | 0 |  |  | logic |
| Worst setup slack, slow and fast libraries, 5% derate | at least 0 ns | 0.137 ns |  |  | flow |
| Worst hold slack, slow and fast libraries, 5% derate | at least 0 ns | 0.025 ns |  |  | flow |
| Violations after detailed routing | 0 | 0 |  |  | flow |

The flow rows come from the logic routed by the kit's stock OpenROAD flow (flow/run.sh), timed at
the slow and the fast library with the derate. The routed logic has 2503 cells in 318 um2 of cell
area (a 1229 um2 block at 30% utilisation) and draws about 0.68 mW at the typical library with the
tool's default activity and clk_fb at 1.25 GHz (doc/logic.md, "Layout").

### Closed loop

The loop rows come from the loop bench, which runs the specification's two runs at every corner
in place of the whole transistor loop, because that loop took 40 to 60 minutes a corner.

- The ring is measured first on transistors with its real loads (a binary search over the bands
  at 0.5 VDD, then the band nearest 4.8 GHz at 0.35, 0.45, 0.5, 0.55 and 0.65 VDD and two secant
  points onto 4.8 GHz). The pump code follows from the band's mean gain between 0.35 and 0.65 VDD by the trim
  rule of the logic (30 at 8.4 GHz/V, N = 10 and 0.7 V, scaled by N/10 and by 0.7 V over the supply). The pumps' DC currents, the PFD
  reset delay and their pulse gain at that code and lock voltage (-20, 0 and +20 ps) are measured
  for the bench's own model.
- The transistor run has every block on transistors and runs first. It starts at the ring's lock
  voltage with the reference stepped so that V lags by 40 ps at the PFD enable, and runs ten
  reference cycles. It passes when the count is right and the filter's charge rate against the
  phase error lies within 15% of the model's pulse gain at the code; its static phase error is the
  error at which that charge rate crosses zero.
- The settling run keeps the reference buffer, both quadrature dividers, the four PFDs,
  pump_logic, both pumps, the filter and the bias generator on transistors. The ring and the
  divide-by-12 are one behavioural quadrature pair whose frequency is the fitted table. V starts
  30 ps beyond the transistor run's balance point. A phase step from the settled vctrl and Cz
  leaves a tail at the R Cz pole that would need three R Cz time constants to die away, so vctrl
  and Cz start off the lock voltage by the offset for which the bench's own model leaves that pole
  out of its response (a fraction of a millivolt). The run settles for as long as that model needs
  to come within 0.5 ps of its settled phase, and never less than one R Cz, and then holds for
  40 ns. A start that misses leaves its tail in the hold, where the drift and bend checks refuse it.
- Both runs carry one fixed draw of threshold mismatch (15 mV/sqrt(nfin), seed 1) on the
  reference buffer, both quadrature dividers, the four PFDs and both pumps, and the transistor run
  on the feedback divider too.
- Lock needs both runs, and the static phase error is the worse of the two. The spur is read only
  from the settling run's hold, where the loop has settled: the oscillator's phase modulation at
  200, 400 and 800 MHz with the carrier's line taken out, refused if the carrier still bends by more
  than 0.25 ps. The vctrl ripple of the same hold gives Kvco Am/(2 fm) as a cross-check. The power
  is the transistor run's mean supply current over its last 20 ns, with the 40 fF load.
- The loop model, fitted from the bench's own block runs, runs from each run's start; the model
  comparison is the larger of the two (doc/model.md).

| Loop bench, sign-off run of 54ccbef | tt | ss_hot | ff_cold |
|---|---|---|---|
| Band, trimmed pump code, gain over 0.35 to 0.65 VDD and about the lock point | 1, 22, 13.90 and 15.69 GHz/V | 0, 26, 12.33 and 13.57 GHz/V | 5, 23, 12.64 and 14.31 GHz/V |
| Pump 1 at the code: DC and pulse current of the model | 16.88 and 15.67 uA | 15.93 and 13.90 uA | 23.21 and 20.37 uA |
| Settling run: start offset of vctrl and Cz, settle before the hold | -0.25 mV, 50 ns | -0.17 mV, 70 ns | -0.63 mV, 65 ns |
| Settling run: drift over the hold (1.2 ps allowed), static phase error | 0.07 ps, 7.79 ps | 0.08 ps, 12.50 ps | 0.02 ps, 7.76 ps |
| Settling run's hold: spur at 200, 400, 800 MHz | -66.7, -79.9, -73.6 dBc | -61.6, -82.5, -71.1 dBc | -56.4, -70.2, -73.8 dBc |
| Same hold, from the vctrl ripple: spur at 200, 400, 800 MHz | -67.0, -80.2, -73.2 dBc | -62.0, -83.3, -71.7 dBc | -57.0, -70.8, -74.3 dBc |
| Transistor run: count, correction against the model's pulse gain (and against the DC current) | right, 0.946 (0.898) | right, 0.992 (0.894) | right, 0.969 (0.871) |
| Transistor run: static phase error (charge balance) | 7.77 ps | 11.64 ps | 6.87 ps |
| Model comparison: settling run, ten transistor cycles | 3.6%, 4.1% | 6.5%, 3.9% | 5.1%, 4.3% |
| Bench time in the sign-off run, one core | 10.9 min | 11.2 min | 12.7 min |

The settling runs are flat through their holds at every corner (doc/plots/lock_transient.png at
tt). The spur and its ripple cross-check agree within 1 dB at every offset and corner. The static
phase error is larger than in the first closure (1.7 to 2.5 ps then) because the pumps now carry
their own mismatch draw. The transistor runs correct at 0.93 to 0.95 of the pulse gain that the
model bench and the loop bench both read in the loop's own windows (0.78 to 0.87 of four DC
pulses).

### Loop model after trim

The model bench measures the blocks at its corner, fits the loop model and runs the control logic
in Icarus against it, from reset at every N in both modes. The band and pump code that the logic
sets there (code = 3387 over the count difference of its gain fit, which is code 30 at 8.4 GHz/V,
N = 10 and 0.7 V) are the ones the bandwidth rows use. The detector gain is the pumps' pulse gain: the net charge per comparison against phase
error from pulse trains of the PFDs and both pumps at the lock voltage, read as the slope over
the loop bench's own windows (-20, 0 and +20 ps, in that order) at the trimmed code of each x2
state. Bandwidth and phase margin are the
worst over N = 8, 10 and 12 in both modes, at the natural lock point and with the lock point moved
half a band step either way to the edges of the window the band search can leave. Every case locks
after a 500 ps step in the model. The spur estimate holds each divider's spacings 10 ps off in the
worst pattern and the pumps 5% apart.

| Model bench, sign-off run of 54ccbef | tt | ss_hot | ff_cold |
|---|---|---|---|
| Trimmed codes, N = 8, 10, 12 | 22, 23, 22 | 23, 25, 26 | 23, 23, 23 |
| Pulse gain against DC current, x2 off; x2 on | 0.921; 0.916 | 0.873; 0.900 | 0.877; 0.861 |
| Bandwidth, double-sampling | 15.3 to 15.4 MHz | 13.4 to 13.8 MHz | 15.2 to 15.3 MHz |
| Bandwidth, conventional | 15.2 to 15.3 MHz | 13.7 to 14.0 MHz | 14.9 to 15.0 MHz |
| Bandwidth with the lock point at the window edges | 14.1 to 15.4 MHz | 12.0 to 14.4 MHz | 14.9 to 15.3 MHz |
| Least phase margin, natural point and window edges | 57.8, 57.8 deg | 56.9, 56.5 deg | 56.5, 56.5 deg |
| Spur at 3 sigma skew and 5% pump mismatch (estimate) | -42.9 dBc | -46.6 dBc | -39.9 dBc |
| Random jitter (estimate): ring, pumps, filter R, clock path, out_buffer | 0.83, 0.54, 1.08, 0.08, 0.02 ps | 1.16, 0.66, 1.22, 0.12, 0.04 ps | 0.54, 0.41, 0.80, 0.06, 0.02 ps |
| Random jitter, total (estimate) | 1.47 ps | 1.81 ps | 1.05 ps |
| Ring L(1 MHz), flicker corner, ring power | -85.2 dBc/Hz, 0.37 MHz, 0.96 mW | -83.5 dBc/Hz, 0.21 MHz, 0.65 mW | -88.4 dBc/Hz, 0.54 MHz, 1.59 mW |
| Bench time in the sign-off run, one core | 7.6 min | 7.4 min | 9.6 min |

The ring's higher gain about the lock point (13 to 16 GHz/V, against about 10 before its footer
moved to vctrl) raises the filter resistor's share of the jitter estimate, since the same
resistor noise on vctrl moves the ring further.

The pulse gain is lower than the DC current because the pump's dump node, which its buffer cannot
hold within one comparison, moves with the net charge of each pulse, so the loss grows with the
error (doc/failures.md, charge_pump). The ring noise estimate reads transistors only, so the four
degeneration resistors of the ring are left out of it; by hand they add at most about 0.3 dB. The
phase noise by source at ss_hot is doc/plots/phase_noise.png.

## Sign-off run time

Every bench runs one ngspice or Icarus process at a time, so its minutes are its CPU, and signoff
runs as many bench corners side by side as the machine has cores. The whole `.ci/run` of 54ccbef
on a fresh clone took 29.5 minutes on 8 cores (pytest under a minute, spec stage 16.0, faults
13.1). The budgets a corner are 12 minutes for loop, 5 for model, 3 for quad_skew and osc and 2
for every other bench, and 150 bench-minutes for the whole run, the flow and the faults included.
The run stays within the 150 bench-minutes at 140.6. With eight benches at once each runs 10 to
25% longer than alone (loop at ff_cold 12.2 minutes in the run against 11.4 alone). The model,
quad_skew and detector_offset benches run over their budgets a corner even alone, and so does the
loop at ff_cold in the run; signoff/pending lists them under ci_time. The faults stage is the
bandwidth fault's model bench at three corners, two at a time, so it lasts about two model runs;
the layout fault's flow (5.7 minutes) runs beside it.

<!-- bench times: generated by benches/bench_times.py (make bench-times); do not edit -->

Minutes of each command bench at each corner in the .ci/run of 54ccbef on a fresh clone (8 cores), from its command line to the last write of its log in the run folder. Every bench runs one ngspice or Icarus process at a time, so its minutes are its CPU.

| Stage | Bench | tt | ss_hot | ff_cold | Sum |
|---|---|---|---|---|---|
| spec | detector_offset | 3.0 | 2.9 | 2.8 | 8.6 |
| spec | divider_count | 1.4 | 1.5 | 1.4 | 4.3 |
| spec | false_lock | 1.3 | 1.3 | 1.4 | 4.0 |
| spec | flow | 9.3 |  |  | 9.3 |
| spec | logic | 1.2 |  |  | 1.2 |
| spec | loop | 10.1 | 10.6 | 12.2 | 32.9 |
| spec | model | 6.8 | 6.5 | 9.0 | 22.3 |
| spec | osc | 2.3 | 1.6 | 2.7 | 6.6 |
| spec | pump_match | 0.7 | 0.7 | 0.8 | 2.2 |
| spec | quad_skew | 4.2 | 4.1 | 5.5 | 13.7 |
| spec | release | 1.2 | 1.2 | 1.5 | 3.9 |
| spec | supply_drift | 1.5 | 1.5 | 1.5 | 4.5 |
| spec | all |  |  |  | 113.4 |
| faults/flow_route_one_pass/run | flow | 5.7 |  |  | 5.7 |
| faults/flow_route_one_pass/run | all |  |  |  | 5.7 |
| faults/lock_reference_follows/run | logic | 1.0 |  |  | 1.0 |
| faults/lock_reference_follows/run | all |  |  |  | 1.0 |
| faults/pump_mirror_slip/run | pump_match | 0.7 | 0.6 | 0.7 | 1.9 |
| faults/pump_mirror_slip/run | all |  |  |  | 1.9 |
| faults/pump_x2_gate_slip/run | model | 5.4 | 5.2 | 7.9 | 18.5 |
| faults/pump_x2_gate_slip/run | all |  |  |  | 18.5 |

The whole run took 140.6 bench-minutes.

<!-- end of bench times -->

## Crossings

`make crossings` runs each block's shortest bench outside CI at the four crossings of the
specification's ranges and writes doc/crossings.md, where each row names the commit whose cells it
ran on and says whether those cells have changed since (schematic). Every row ran on the cells of
this datasheet: osc on f98d6b2 and the other benches on b7a79df, with the benches as they run in
CI now. Every bench ran at every crossing, and 52 of the 56 row results are met. The misses stand
on signoff/pending:

| Crossing | Bench | Result |
|---|---|---|
| every crossing | osc | local ring gain 18.3 to 37.3% from the band mean, against 10%, the worst slow and cold; range, overlap, start and tracking margin met |

The detector and pump offset reads 9.81 ps slow and cold, within the project's 10 ps, but a deck
with both quadrature paths on transistors at 2 ps reads 10.94 ps there, because the bench's source
driven phases read up to 1.1 ps low; the case stays listed with its cause (doc/failures.md,
charge_pump). With the passives 0.8 times at ss_hot it reads 3.37 ps, against 20.68 ps before the
pump's dump buffer got its larger loads. Elsewhere the worst figures were a tracking margin of
10.2% fast with the passives 1.2 times, a quadrature skew of 8.10 ps slow and cold with the
drivers in the mismatch draw, a pump code error of 2.14% fast and hot at the low supply and a
detector offset of 7.34 ps with the passives 1.2 times. The divider counted right at every
crossing, and the release and the overlap flag held at every crossing.

## Margins

### Wire loads

Nothing analog is drawn on ASAP7, so doubled wire loads stand in for layout: `make wires` runs every
corner bench of the sign-off configuration at tt, ss_hot and ff_cold with each net's wire_cap at
3e-16 F, twice the corners' 1.5e-16, beside the same benches at the corners' own loads, and writes
the table below (schematic; the model bench's rows from the model fitted at the same load). CI keeps
the 1x corners. The logic bench is left out, because no net of it carries a wire load, and the model
bench closes the same logic around the model fitted at 2x.

Every row that is met at 1x is met at 2x at every corner, so no block was resized for the wire
loads. The model bench ran on 3bfa4fe, after the ring noise decks got their operating-point start
and check (doc/failures.md, "Ring noise bias point on a false operating point with the wire loads
doubled"); before that, the 2x run at ff_cold printed an absurd jitter estimate from one false
bias point. The other benches ran on 68c1e37, whose decks differ from the present ones only in the
run lengths and cuts that doc/failures.md shows give the same figures. What moved most:

- The static phase error of the loop bench's mismatch draw rose by 2.8, 2.7 and 1.3 ps at tt,
  ss_hot and ff_cold, to at most 15.2 ps against 30. The quadrature skew rose by 8 to 13% (to at
  most 7.63 ps at ss_hot against 10). The latches' nodes are small, so the wire load is a larger
  share of them than of the ring's nodes. We have not split the static phase error into its parts at 2x.
- The spur rose by 7.8 dB at tt and 4.0 dB at ss_hot, to -58.9 and -57.6 dBc, and fell by 1.6 dB
  at ff_cold; the worst is still 25 dB inside the -32 dBc limit.
- Band 0's top fell by 2.0 to 3.0% (5.65 GHz at ss_hot against 4.8), and the band ends moved by
  up to 3.6 points of tracking margin either way.
- The supply margin at ff_cold fell from 0.60 to 0.19%, the thinnest margin in the table.
- The loop model's bandwidth, phase margin, jitter estimate and lock time moved by under 3%, and
  its agreement with the transistor run by 3.4 points at tt (to 7.5% against 20).

<!-- margins: generated by benches/margins.py (make wires); do not edit -->

| Bench | Run at 1x | Run at 2x |
|---|---|---|
| loop | signoff sim on 68c1e37 | signoff sim on 68c1e37 with wire_cap = 3e-16 |
| model | signoff sim on 3bfa4fea2dc7 | signoff sim on 3bfa4fea2dc7 with wire_cap = 3e-16 |
| quad_skew | signoff sim on 68c1e37 | signoff sim on 68c1e37 with wire_cap = 3e-16 |
| detector_offset | signoff sim on 68c1e37 | signoff sim on 68c1e37 with wire_cap = 3e-16 |
| pump_match | signoff sim on 68c1e37 | signoff sim on 68c1e37 with wire_cap = 3e-16 |
| release | signoff sim on 68c1e37 | signoff sim on 68c1e37 with wire_cap = 3e-16 |
| osc | signoff sim on 68c1e37 | signoff sim on 68c1e37 with wire_cap = 3e-16 |
| supply_drift | signoff sim on 68c1e37 | signoff sim on 68c1e37 with wire_cap = 3e-16 |
| divider_count | signoff sim on 68c1e37 | signoff sim on 68c1e37 with wire_cap = 3e-16 |
| false_lock | signoff sim on 68c1e37 | signoff sim on 68c1e37 with wire_cap = 3e-16 |

Every figure comes from the schematic, and the model bench's rows from the model fitted to it at the same load. Moved is the 2x figure less the 1x figure, in the row's unit, with its share of the 1x figure where the unit is a scale from zero. The result judges the 2x figure against the row's limit.

| Row | Limit | Corner | 1x | 2x | Moved | Result at 2x |
|---|---|---|---|---|---|---|
| lock_typical | >= 1 | tt | 1.0 | 1.0 | +0 | met |
| lock | >= 1 | tt | 1.0 | 1.0 | +0 | met |
| lock | >= 1 | ss_hot | 1.0 | 1.0 | +0 | met |
| lock | >= 1 | ff_cold | 1.0 | 1.0 | +0 | met |
| spur | <= -32 dBc | tt | -66.6939 | -58.9264 | +7.767 | met |
| spur | <= -32 dBc | ss_hot | -61.5521 | -57.5619 | +3.99 | met |
| spur | <= -32 dBc | ff_cold | -56.4131 | -57.9939 | -1.581 | met |
| static_phase_error | <= 30 ps | tt | 7.7911 | 10.609 | +2.818 (+36.2%) | met |
| static_phase_error | <= 30 ps | ss_hot | 12.4983 | 15.1542 | +2.656 (+21.3%) | met |
| static_phase_error | <= 30 ps | ff_cold | 7.764 | 9.0212 | +1.257 (+16.2%) | met |
| power | <= 20 mW | tt | 1.2325 | 1.2548 | +0.0223 (+1.8%) | met |
| model_match | <= 20 % | tt | 4.132 | 7.522 | +3.39 | met |
| model_match | <= 20 % | ss_hot | 6.4771 | 7.1693 | +0.6922 | met |
| model_match | <= 20 % | ff_cold | 5.0815 | 3.5207 | -1.561 | met |
| bandwidth_window_min | >= 10 MHz | tt | 14.0966 | 14.7913 | +0.6947 (+4.9%) | met |
| bandwidth_window_min | >= 10 MHz | ss_hot | 11.9971 | 12.0559 | +0.0588 (+0.5%) | met |
| bandwidth_window_min | >= 10 MHz | ff_cold | 14.9171 | 14.6177 | -0.2994 (-2.0%) | met |
| bandwidth_window_max | <= 20 MHz | tt | 15.3966 | 15.1914 | -0.2052 (-1.3%) | met |
| bandwidth_window_max | <= 20 MHz | ss_hot | 14.4294 | 14.3943 | -0.0351 (-0.2%) | met |
| bandwidth_window_max | <= 20 MHz | ff_cold | 15.3157 | 15.1896 | -0.1261 (-0.8%) | met |
| phase_margin_window | >= 50 deg | tt | 57.778 | 57.885 | +0.107 | met |
| phase_margin_window | >= 50 deg | ss_hot | 56.493 | 56.53 | +0.037 | met |
| phase_margin_window | >= 50 deg | ff_cold | 56.522 | 56.485 | -0.037 | met |
| bandwidth_min | >= 10 MHz | tt | 15.2164 | 14.7913 | -0.4251 (-2.8%) | met |
| bandwidth_min | >= 10 MHz | ss_hot | 13.4333 | 13.5474 | +0.1141 (+0.8%) | met |
| bandwidth_min | >= 10 MHz | ff_cold | 14.9171 | 14.7805 | -0.1366 (-0.9%) | met |
| bandwidth_max | <= 20 MHz | tt | 15.3966 | 15.0525 | -0.3441 (-2.2%) | met |
| bandwidth_max | <= 20 MHz | ss_hot | 14.0398 | 14.2022 | +0.1624 (+1.2%) | met |
| bandwidth_max | <= 20 MHz | ff_cold | 15.3157 | 15.1896 | -0.1261 (-0.8%) | met |
| phase_margin | >= 50 deg | tt | 57.778 | 57.964 | +0.186 | met |
| phase_margin | >= 50 deg | ss_hot | 56.903 | 56.733 | -0.17 | met |
| phase_margin | >= 50 deg | ff_cold | 56.522 | 56.507 | -0.015 | met |
| jitter | <= 4 ps | tt | 1.4706 | 1.4784 | +0.0078 (+0.5%) | met |
| jitter | <= 4 ps | ss_hot | 1.8099 | 1.798 | -0.0119 (-0.7%) | met |
| jitter | <= 4 ps | ff_cold | 1.0506 | 1.0693 | +0.0187 (+1.8%) | met |
| lock_time | <= 3 us | tt | 2.5919 | 2.5819 | -0.01 (-0.4%) | met |
| lock_time | <= 3 us | ss_hot | 2.6919 | 2.7044 | +0.0125 (+0.5%) | met |
| lock_time | <= 3 us | ff_cold | 2.4644 | 2.4619 | -0.0025 (-0.1%) | met |
| mode_switch | >= 1 | tt | 1.0 | 1.0 | +0 | met |
| mode_switch | >= 1 | ss_hot | 1.0 | 1.0 | +0 | met |
| mode_switch | >= 1 | ff_cold | 1.0 | 1.0 | +0 | met |
| quad_skew | <= 10 ps | tt | 5.76822 | 6.47391 | +0.7057 (+12.2%) | met |
| quad_skew | <= 10 ps | ss_hot | 6.76992 | 7.62717 | +0.8572 (+12.7%) | met |
| quad_skew | <= 10 ps | ff_cold | 5.00107 | 5.41504 | +0.414 (+8.3%) | met |
| detector_offset | <= 10 ps | tt | 4.77 | 2.79 | -1.98 (-41.5%) | met |
| detector_offset | <= 10 ps | ss_hot | 1.96 | 1.69 | -0.27 (-13.8%) | met |
| detector_offset | <= 10 ps | ff_cold | 3.0 | 2.92 | -0.08 (-2.7%) | met |
| pump_match | <= 5 % | tt | 0.104 | 0.104 | +0 | met |
| pump_match | <= 5 % | ss_hot | 0.607 | 0.607 | +0 | met |
| pump_match | <= 5 % | ff_cold | 0.039 | 0.039 | +0 | met |
| pump_code | <= 5 % | tt | 0.198 | 0.198 | +0 | met |
| pump_code | <= 5 % | ss_hot | 1.533 | 1.533 | +0 | met |
| pump_code | <= 5 % | ff_cold | 0.069 | 0.069 | +0 | met |
| release_aligned | >= 1 | tt | 1.0 | 1.0 | +0 | met |
| release_aligned | >= 1 | ss_hot | 1.0 | 1.0 | +0 | met |
| release_aligned | >= 1 | ff_cold | 1.0 | 1.0 | +0 | met |
| ring_start | >= 1 | tt | 1.0 | 1.0 | +0 | met |
| ring_start | >= 1 | ss_hot | 1.0 | 1.0 | +0 | met |
| ring_start | >= 1 | ff_cold | 1.0 | 1.0 | +0 | met |
| ring_slope | <= 10 % | tt | 16.63 | 16.52 | -0.11 | MISS |
| ring_slope | <= 10 % | ss_hot | 22.56 | 22.43 | -0.13 | MISS |
| ring_slope | <= 10 % | ff_cold | 16.92 | 16.89 | -0.03 | MISS |
| tracking_margin | >= 0 % | tt | 16.88 | 20.06 | +3.18 | met |
| tracking_margin | >= 0 % | ss_hot | 21.19 | 17.61 | -3.58 | met |
| tracking_margin | >= 0 % | ff_cold | 11.31 | 10.49 | -0.82 | met |
| range_low | <= 3.2 GHz | tt | 1.298 | 1.295 | -0.003 (-0.2%) | met |
| range_low | <= 3.2 GHz | ss_hot | 0.8337 | 0.8323 | -0.0014 (-0.2%) | met |
| range_low | <= 3.2 GHz | ff_cold | 2.118 | 2.113 | -0.005 (-0.2%) | met |
| range_high | >= 4.8 GHz | tt | 7.431 | 7.242 | -0.189 (-2.5%) | met |
| range_high | >= 4.8 GHz | ss_hot | 5.817 | 5.645 | -0.172 (-3.0%) | met |
| range_high | >= 4.8 GHz | ff_cold | 9.151 | 8.965 | -0.186 (-2.0%) | met |
| band_overlap | >= 25 % | tt | 82.79 | 83.82 | +1.03 | met |
| band_overlap | >= 25 % | ss_hot | 73.99 | 75.48 | +1.49 | met |
| band_overlap | >= 25 % | ff_cold | 88.74 | 89.43 | +0.69 | met |
| supply_margin | >= 0 % | tt | 4.538 | 4.789 | +0.251 | met |
| supply_margin | >= 0 % | ss_hot | 8.758 | 10.42 | +1.662 | met |
| supply_margin | >= 0 % | ff_cold | 0.5965 | 0.1919 | -0.4046 | met |
| divider_count | <= 0 | tt | 0.0 | 0.0 | +0 | met |
| divider_count | <= 0 | ss_hot | 0.0 | 0.0 | +0 | met |
| divider_count | <= 0 | ff_cold | 0.0 | 0.0 | +0 | met |
| false_lock_flag | >= 1 | tt | 1.0 | 1.0 | +0 | met |
| false_lock_flag | >= 1 | ss_hot | 1.0 | 1.0 | +0 | met |
| false_lock_flag | >= 1 | ff_cold | 1.0 | 1.0 | +0 | met |
| false_lock_quiet | >= 1 | tt | 1.0 | 1.0 | +0 | met |
| false_lock_quiet | >= 1 | ss_hot | 1.0 | 1.0 | +0 | met |
| false_lock_quiet | >= 1 | ff_cold | 1.0 | 1.0 | +0 | met |

| Result at 2x | Count |
|---|---|
| met | 83 |
| MISS | 3 |
| missing | 0 |

<!-- end of margins -->

### Static phase error over mismatch seeds

`make seeds` repeats the detector_offset bench's charge balance over 30 fixed seeds at each
corner, at code 15 and 0.5 VDD held, with both clock paths on transistors and threshold mismatch
(15 mV over the square root of the fins) on every device of both reference buffers, both
quadrature dividers, the four PFDs, pump_logic and both pumps. The static phase error is the
delay at which the net charge per comparison is zero, as the loop bench defines it, and its 3 sigma
is the mean's magnitude plus three sample sigma. The spur comes from the loop model at N = 12 on
the corner's fitted file, with each seed's spacings of both quadrature dividers and its offset as
pump 1's charge mismatch (schematic and model, seeds bench between 671153a and 6f49987).

| Seeds bench (schematic) and loop model | tt | ss_hot | ff_cold |
|---|---|---|---|
| Seeds read | 30 | 29 (seed 24 failed) | 30 |
| Static phase error, nominal devices | -4.46 ps | -1.60 ps | -3.26 ps |
| Static phase error, mean and sigma | 5.3 and 33.9 ps | 13.7 and 44.9 ps | 4.6 and 29.5 ps |
| Static phase error, abs(mean) + 3 sigma (30 ps) | 107.0 ps | 148.4 ps | 93.0 ps |
| Worst seed | -84.6 ps (seed 2) | -102.3 ps (seed 2) | -77.1 ps (seed 2) |
| Seeds beyond 30 ps | 12 | 15 | 8 |
| Loop bench, one draw (sign-off run of 54ccbef) | 7.79 ps | 12.50 ps | 7.76 ps |
| Spur by the model, N = 12, mean and mean + 3 sigma | -74.3 and -61.1 dBc | -74.6 and -58.1 dBc | -73.5 and -61.3 dBc |
| Spur by the model, worst seed | -64.6 dBc | -64.3 dBc | -64.2 dBc |
| Model bench spur at 10 ps skew and 5% pumps, worst N | -42.9 dBc | -46.6 dBc | -39.9 dBc |

The spread comes from the charge pumps, not from the clock paths or the detector. With the worst
seed (seed 2 at tt), the pumps alone give -83 ps, while the PFDs and pump_logic each add under a
picosecond. The cause is the random offset of pump 1's dump buffer, which sets the level of the
idle cascode drains: each pulse moves them from the dump level to vctrl, about 4 ps per mV at code
15, and that seed's dump sits 13.5 mV above vctrl. Nine times the buffer's area left the seed at
about -37 ps, so sizing up does not reach 30 ps; the pump needs an idle drain level that does not
come from an open-loop follower. The static phase error at 3 sigma therefore misses the
specification's 30 ps and stands on signoff/pending (spe_3sigma) with this cause, and the loop
bench's one draw (7.8 to 12.5 ps) sat well inside the spread. With seed 24 at ss_hot pump 1 sinks
about 4.2 uA at every delay, a failure that is not traced yet (seeds_pump_fault on
signoff/pending). The reference spur stays far inside -32 dBc at 3 sigma.

## Not yet built

Only double-sampling mode has run on transistors, and the mode switch while locked has run only
in the model. It stands on signoff/pending (both_modes).
