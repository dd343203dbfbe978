# HUEDS

HUEDS is the clock PLL for the PHY of a wide stacked-memory interface. It is an integer-N
charge-pump ring PLL that makes 3.2, 4.0 or 4.8 GHz from a 400 MHz reference (N = 8, 10, 12),
on the ASAP7 predictive FinFET models at 0.7 V +-5% from -40 to 125 C. It is a pre-layout
design: every analog block is a hand-written transistor netlist, and nothing is drawn.

The loop is built around a double-sampling phase detector. The reference and the divided clock
each pass through a master-slave divide-by-two that gives four quadrature phases at 200 MHz.
Four enable-gated PFDs compare R0/V0 through R270/V270, so the loop sees a phase error on both
edges of every reference cycle. The detector gain doubles against a plain PFD and the ripple
moves to 800 MHz, which lets a wide loop (14 MHz) suppress ring noise without raising the
reference spur. A conventional mode (R0/V0 and R180/V180 only, pump current doubled) is the
fallback.

```
ref_in -> ref_buffer -> quad_divider -> R0 R90 R180 R270 --+
                                                           +-> 4 x pfd -> pump_logic -> charge_pump 1 --+
clk_fb -> quad_divider -> V0 V90 V180 V270 ----------------+                        -> charge_pump 2 --+
   ^                                                                                                   |
   |                                                                loop_filter (R, Cz, Cp, preset) <--+
   |                                                                      | vctrl
   +-- feedback_divider (TSPC /4-/6, toggle /2) <-- ring_vco (4 stages, 4-bit bank) --> out_buffer -> clk_out (40 fF)
bias_gen feeds the pumps; the loop filter makes its own preset levels.
```

## Results

The analog figures come from schematic simulation in ngspice; nothing analog is drawn or
extracted. The logic's slack and route rows come from its routed layout (flow). Every
figure below comes from one whole `signoff run signoff/hueds.toml`, the `.ci/run` of commit 54ccbef
on a fresh clone (8 cores), which ended SIGNOFF OPEN: the spec stage passed 35 of 36 items with the
miss on signoff/pending in 16.0 minutes, the faults stage caught all four faults in 13.1, and the
whole run took 29.5 minutes and 140.6 bench-minutes, within the 30 minutes that the specification
aims at but over the 25 that its budget gives an 8-core machine (the bench times are in
doc/datasheet.md, "Sign-off run time").
Later commits change documents and the reasons in signoff/pending only. Model rows come from the loop model fitted to the
schematic block runs of the same corner, and random jitter is an estimate. The lock time and the
mode switch come from the control logic in Icarus, closed around that model. The logic rows run
once, against the fitted files of all three corners. Rows marked "(project)" are the project's own
rows for the design review's cases.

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

The ring's local gain still departs from its band mean by 17 to 23% (ring_slope), after three
recorded attempts (doc/failures.md, ring_vco), and stands on signoff/pending with the crossings'
misses. The ring's fixed footer is now an eighth of a fin a unit with an lvt footer on vctrl beside
it, so that a band chosen at one supply end still holds its target at the other end at both
temperature ends (supply_drift). That widened every band and raised the ring's gain about the lock
point from about 10 to 13 to 16 GHz/V, and the logic's trim follows with codes of 22 to 26 in place
of 28 to 33. The model bench and the loop bench read the pumps' pulse gain in the same windows, and
the trim constant (code 30 at 8.4 GHz/V) was set from that gain. The logic goes through the kit's
stock OpenROAD flow by flow/run.sh and routes clean in 1229 um2 with 2503 cells (doc/logic.md,
"Layout"; the routed block is doc/plots/logic_layout.png).

Two studies run outside CI, and their results are in doc/datasheet.md, "Margins". With every wire
load doubled (`make wires`), every row met at 1x is met at 2x at the three corners. Over 30
threshold-mismatch seeds (`make seeds`), the static phase error reaches 93 to 148 ps at 3 sigma
against 30 ps, set by the random offset of the pump's dump buffer, and stands on signoff/pending
(spe_3sigma) with its cause.

The loop rows come from the loop bench, which runs the specification's two runs in place of
the whole transistor loop (N = 12, double-sampling mode). The settling run has the ring and the
feedback divider as behavioural blocks fitted to the transistor ring measured in the same bench
run, with every other block on transistors. The transistor run comes first and takes ten
reference cycles with every block on transistors, started at the lock voltage with V 40 ps late.
The settling run then starts 30 ps beyond the transistor run's balance point, with vctrl and Cz a
fraction of a millivolt off the lock voltage so that the R Cz tail stays out of the response (the
offset comes from the bench's own model), settles for as long as that model needs and at least one
R Cz, and holds for 40 ns. Both runs carry one fixed draw of threshold mismatch with the quad_skew bench's sigma
on the reference buffer, both quadrature dividers, the four PFDs and both pumps, and the transistor
run on the feedback divider as well, so that the 200 and 400 MHz spurs are there to see. Lock needs
both runs, and the static phase error is the worse of the two. The spur is read from the settling
run's hold alone, where the loop has settled, as the phase modulation of the oscillator at 200, 400
and 800 MHz, and a window whose carrier still bends by more than 0.25 ps is refused. The vctrl
ripple of the same window gives Kvco Am/(2 fm) beside it. The transistor run's correction must lie
within 15% of the model's pulse gain at the same code, and the power comes from the transistor run.
The loop model runs from each run's own start, fitted from the bench's own measurements with the
pumps' pulse gain, and model_error_pct is the larger of its two comparisons (doc/model.md).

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

The lock transient at tt, doc/plots/lock_transient.png, is the settling run of 9026647, with the
80 ps start and the ring before its footer on vctrl: the phase error settles within about 40 ns and
stays flat through the hold. The plots have not been made again on this ring. The slow wander of earlier runs (about
0.5 mV of vctrl at tt and 5 ps of phase at ff_cold) was the pumps' reference holds ringing at 3 to
6 GHz, which beat with the comparisons; the holds are compensated now (doc/failures.md). The
jitter estimate by source at ss_hot, the worst corner, is doc/plots/phase_noise.png, and the
tuning curves at tt are doc/plots/tuning_curves.png.

## Running it

On a fresh machine of this kind (ngspice 45, the ASAP7 models under `$PDK_ROOT`, and the
`signoff` command on the path):

| what | command |
|---|---|
| Main job: the loop model on the blocks fitted at tt, a 500 ps reference step from lock at N = 12 in double-sampling mode, printing lock, static phase error, bandwidth, margin and the lock transient (about 10 seconds) | `python3 -m pip install -r requirements.txt && make model-loop CORNER=tt MODE=ds N=12` |
| Tests: pytest, then `signoff run signoff/hueds.toml` whole (what `.ci/run` calls) | `python3 -m pip install -r requirements.txt && make check` |
| Model bench at one corner: the blocks measured, the model fitted, bandwidth, margin and lock after trim at every N and mode, the pulse gain, the window edges, the spur estimate and the jitter estimate by source (7 to 10 minutes of one core in the sign-off run, the logic's cold starts included) | `make model CORNER=tt` |
| The fitted parameter file of one corner, written into tests/cases/ | `make fit CORNER=tt` |
| Logic bench: the control logic (rtl/) in Icarus under cocotb, closed around the loop model fitted at each corner (tests/cases/fitted_*.json), every listed case, and the Icarus reset test (about 3 minutes) | `make logic` |
| The transistor loop bench at one corner: ring fit, pulse gain, settling run, ten transistor cycles and the model comparison (11 to 13 minutes of one core in the sign-off run) | `make transistor-loop CORNER=tt` |
| Each block's shortest bench at the crossings, outside CI, into doc/crossings.md | `make crossings` |
| Every corner bench at 1x and 2x wire loads, outside CI, into the datasheet's margins table (about 80 minutes, three cores) | `make wires` |
| The static phase error and the spur over 30 mismatch seeds at each corner, outside CI (45 to 60 minutes of one core a corner) | `make seeds` |
| The logic through the stock OpenROAD flow, with slack, violations, area, cells and power (about 9 minutes of one core), then the layout plot | `make flow`, `make layout-plot` |

`signoff` is the machine's sign-off tool, and the project needs it. It runs every bench of
`signoff/hueds.toml` at the three corners and holds each figure to the specification's limits
in `signoff/hueds.limits.toml`, a locked copy that is never edited here. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on
`signoff/pending`, which lists every row not met and every part not built yet, with its reason.

Other targets: `make osc CORNER=ss_hot` (one bench at one corner), `make supply-drift CORNER=ff_cold` (the band chosen at one supply end, read at the other), `make bench-times RUN=...` (each bench's minutes of the last whole run, into the datasheet), `make noise CORNER=tt` (the
noise estimate of the pumps, filter and clock path), `make tables` (gm/ID and delay tables in
doc/tables/), `make plots` (tuning curves, lock transient and phase noise in doc/plots/), and
`make dev-loop TRANSISTOR=pfd,pump_logic` (the development loop with behavioural blocks outside
the named cells).

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one subcircuit per block, and hueds_core.sp joining them |
| benches/ | sign-off bench scripts (osc, quad_skew, divider_count, pump_match, detector_offset, false_lock, release, model_bench, loop), the block measurements and fit shared by the model and loop benches (blocks.py), the noise estimates of the ring (ring_noise.py) and of the pumps, filter and clock path (loop_noise.py), the model comparison (loop_compare.py), the ngspice runner and measurement code, the crossings runner, the table generator and plots |
| benches/dev/ | development benches of the clock path, the PFD, the pumps and their pulse charge, the ring and the preset, and the development loop (for example `python3 -m benches.dev.clock_dev --corner ss_hot`), which no sign-off bench imports |
| benches/dev/behavioural/ | XSPICE stand-ins with the cells' ports, for the development loop only |
| model/ | the loop model, the integration model that ships (doc/model.md), and its plant (model/plant.py), which the logic's pins drive |
| rtl/ | the control logic in SystemVerilog, hueds_ctrl and its parts, listed in rtl/files.f (doc/logic.md) |
| tb/ | the logic bench's cocotb cases around the plant, its runner, and the Icarus reset and smoke testbenches |
| tests/ | pytest cases (tests/cases/ holds inputs written here), tests/faults/ the planted faults |
| signoff/ | configuration, locked limits and the pending list |
| doc/ | datasheet, design review, failures, tables and plots |

Python needs numpy, scipy, numba, matplotlib, pytest and cocotb (requirements.txt), and the logic
needs Icarus Verilog 13 (iverilog and vvp on the path). numba compiles the loop model's event loop.
