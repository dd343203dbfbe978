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

All figures come from schematic simulation in ngspice; nothing is drawn or extracted. Every
figure below comes from one whole `signoff run signoff/hueds.toml`, the `.ci/run` of commit c62c5e5
on a fresh clone (8 cores). An earlier whole run of 32f6273, whose model bench stopped at ff_cold
on the pump noise deck, gave the same figures to the last digit at every other item. Model rows
come from the loop model fitted to the schematic block runs of the same corner, and random jitter
is an estimate. Rows marked "(project)" are the project's own rows for the design review's cases.

| Row | Limit | tt | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|
| Lowest band, 0.35 VDD | at most 3.2 GHz | 1.71 GHz | 1.05 GHz | 2.77 GHz | osc |
| Highest band, 0.65 VDD | at least 4.8 GHz | 7.60 GHz | 5.68 GHz | 9.66 GHz | osc |
| Least band overlap | 25% | 61.3% | 31.4% | 82.5% | osc |
| Quadrature skew, 3 sigma | 10 ps | 2.85 ps | 3.97 ps | 2.09 ps | quad_skew |
| Bandwidth after trim, least over N and modes | at least 10 MHz | 14.58 MHz | 12.70 MHz | 16.50 MHz | model |
| Bandwidth after trim, greatest | at most 20 MHz | 14.85 MHz | 13.12 MHz | 16.63 MHz | model |
| Phase margin, least | at least 50 deg | 58.0 deg | 57.9 deg | 56.5 deg | model |
| Random jitter, 100 kHz to 200 MHz (estimate) | at most 4 ps (3 ps stretch) | 0.92 ps | 1.35 ps | 0.76 ps | model |
| Lock (30 ppm over the hold, count, correction) | 1 | 1 | 1 | 1 | loop |
| Static phase error | at most 30 ps | 1.73 ps | 2.54 ps | 2.04 ps | loop |
| Largest spur at 200, 400 or 800 MHz | at most -32 dBc | -67.4 dBc | -71.3 dBc | -64.7 dBc | loop |
| Power at 4.8 GHz | at most 20 mW | 1.21 mW | | | loop |
| Model against transistors | at most 20% | 6.9% | 12.8% | 9.3% | loop |
| Ring start from equal-node states (project) | 1 | 1 | 1 | 1 | osc |
| Ring local gain against mean (project) | 10% | 2.4% | 3.3% | 1.0% | osc |
| Pump UP against DN (project) | 5% | 0.83% | 2.01% | 0.17% | pump_match |
| Pump current per code (project) | 5% | 0.43% | 2.21% | 0.11% | pump_match |
| Detector and pump offset, 0.35/0.5/0.65 VDD (project) | 10 ps | 4.56 ps | 3.02 ps | 3.85 ps | detector_offset |
| Overlap flag, second state (project) | 1 | 1 | 1 | 1 | false_lock |
| Overlap flag silent in lock (project) | 1 | 1 | 1 | 1 | false_lock |
| V0 within 1.25 ns of R0, release swept across R0 (project) | 1 | 1 (0.23 ns) | 1 (0.24 ns) | 1 (0.22 ns) | release |

The lock time and the mode switch need the logic, which is not built. Every other row is met at
the three corners. The crossings outside CI (doc/crossings.md) still miss in three places, which
signoff/pending lists.

The loop rows come from the loop bench, which runs the specification's two runs in place of
the whole transistor loop (N = 12, double-sampling mode). The settling run has the ring and the
feedback divider as behavioural blocks fitted to the transistor ring measured in the same bench
run, with every other block on transistors. It starts on frequency with V 80 ps late, settles for
3.0 R Cz time constants (at least 120 ns) and holds for 40 ns. The transistor run then takes ten
reference cycles with every block on transistors, started from the settled vctrl, Cz and phase with
a 40 ps error. Both runs carry one fixed draw of threshold mismatch with the quad_skew bench's sigma
on the reference buffer, both quadrature dividers, the four PFDs and both pumps, and the transistor
run on the feedback divider as well, so that the 200 and 400 MHz spurs are there to see. Lock needs
both runs, and the static phase error is the worse of the two. The spur is read from the settling
run's hold alone, where the loop has settled, as the phase modulation of the oscillator at 200, 400
and 800 MHz, and a window whose carrier still bends by more than 0.25 ps is refused. The vctrl
ripple of the same window gives Kvco Am/(2 fm) beside it. The transistor run's correction must lie
within 15% of the model's pulse gain at the same code, and the power comes from the transistor run.
The loop model runs from each run's own start, fitted from the bench's own measurements with the
pumps' pulse gain, and model_error_pct is the larger of its two comparisons (doc/model.md).

| Loop bench, sign-off run of c62c5e5 | tt | ss_hot | ff_cold |
|---|---|---|---|
| Band, trimmed pump code, gain fitted over 0.35 to 0.65 VDD and about the lock point | 3, 37, 6.51 and 7.18 GHz/V | 0, 37, 6.45 and 6.91 GHz/V | 7, 32, 7.41 and 8.56 GHz/V |
| Settling run: drift over the hold (1.2 ps allowed), static phase error | 0.22 ps, 0.56 ps | 0.13 ps, 1.19 ps | 0.34 ps, 0.36 ps |
| Settling run: spur at 200, 400, 800 MHz | -94.3, -81.2, -74.6 dBc | -86.3, -100.7, -77.5 dBc | -72.8, -87.4, -76.4 dBc |
| Transistor run: count, correction against 4 pulses of the code current | right, 0.88 | right, 0.80 | right, 0.88 |
| Transistor run: static phase error (charge balance), spur at 200, 400, 800 MHz | -1.73 ps; -67.4, -77.4, -67.7 dBc | -2.54 ps; -71.3, -77.8, -74.6 dBc | -2.04 ps; -71.3, -72.4, -64.7 dBc |
| Model comparison: settling run, ten transistor cycles | 6.8%, 6.9% | 10.0%, 12.8% | 8.7%, 9.3% |
| Bench time in the sign-off run (8 cores shared) | 24 min | 26 min | 23 min |

The lock transient of the settling run at tt is doc/plots/lock_transient.png: the phase error
settles within about 60 ns and stays flat through the hold. The slow wander of earlier runs (about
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
| Model bench at one corner: the blocks measured, the model fitted, bandwidth, margin and lock after trim at every N and mode, the spur estimate and the jitter estimate by source (about 10 minutes in the sign-off run) | `make model CORNER=tt` |
| The fitted parameter file of one corner, written into tests/cases/ | `make fit CORNER=tt` |
| The transistor loop bench at one corner: ring fit, settling run, ten transistor cycles and the model comparison (23 to 26 minutes in the sign-off run) | `make transistor-loop CORNER=tt` |
| Each block's shortest bench at the crossings, outside CI, into doc/crossings.md | `make crossings` |

`signoff` is the machine's sign-off tool, and the project needs it. It runs every bench of
`signoff/hueds.toml` at the three corners and holds each figure to the specification's limits
in `signoff/hueds.limits.toml`, a locked copy that is never edited here. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on
`signoff/pending`, which lists every row not met and every part not built yet, with its reason.

Other targets: `make osc CORNER=ss_hot` (one bench at one corner), `make noise CORNER=tt` (the
noise estimate of the pumps, filter and clock path), `make tables` (gm/ID and delay tables in
doc/tables/), `make plots` (tuning curves, lock transient and phase noise in doc/plots/), and
`make dev-loop TRANSISTOR=pfd,pump_logic` (the development loop with behavioural blocks outside
the named cells).

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one subcircuit per block, and hueds_core.sp joining them |
| benches/ | sign-off bench scripts (osc, quad_skew, pump_match, detector_offset, false_lock, release, model_bench, loop), the block measurements and fit shared by the model and loop benches (blocks.py), the noise estimates of the ring (ring_noise.py) and of the pumps, filter and clock path (loop_noise.py), the model comparison (loop_compare.py), the ngspice runner and measurement code, the crossings runner, the table generator and plots |
| benches/dev/ | development benches of the clock path, the PFD, the ring and the preset, and the development loop (for example `python3 -m benches.dev.clock_dev --corner ss_hot`), which no sign-off bench imports |
| benches/dev/behavioural/ | XSPICE stand-ins with the cells' ports, for the development loop only |
| model/ | the loop model, the integration model that ships (doc/model.md) |
| tests/ | pytest cases (tests/cases/ holds inputs written here), tests/faults/ the planted faults |
| signoff/ | configuration, locked limits and the pending list |
| doc/ | datasheet, design review, failures, tables and plots |

Python needs numpy, scipy, numba, matplotlib and pytest (requirements.txt). numba compiles the
loop model's event loop.
