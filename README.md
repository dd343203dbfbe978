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
bias_gen feeds the pumps, the ring and the presets.
```

## Results

All figures come from schematic simulation in ngspice; nothing is drawn or extracted. Every
figure below comes from one whole `signoff run signoff/hueds.toml`, the `.ci/run` of commit 7bf93a3
on a fresh clone (25 minutes on 8 cores), which ended SIGNOFF OPEN with every miss on
signoff/pending; the runs of two earlier commits gave the same figures. Rows marked "(project)" are the project's own rows for the design review's
cases.

| Row | Limit | tt | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|
| Lowest band, 0.35 VDD | at most 3.2 GHz | 1.71 GHz | 1.05 GHz | 2.85 GHz | osc |
| Highest band, 0.65 VDD | at least 4.8 GHz | 7.68 GHz | 5.41 GHz | 10.73 GHz | osc |
| Least band overlap | 25% | 60.2% | 33.2% | 80.8% | osc |
| Quadrature skew, 3 sigma | 10 ps | 2.80 ps | 3.93 ps | 2.03 ps | quad_skew |
| Lock (30 ppm over the hold, count, correction) | 1 | 1 | 1 | 1 | loop |
| Static phase error | at most 30 ps | 31.1 ps (miss) | 79.5 ps (miss) | 29.8 ps | loop |
| Largest spur at 200, 400 or 800 MHz | at most -32 dBc | -67.6 dBc | -54.8 dBc | -65.5 dBc | loop |
| Power at 4.8 GHz | at most 20 mW | 0.45 mW | | | loop |
| Ring start from equal-node states (project) | 1 | 1 | 1 | 1 | osc |
| Ring local gain against mean (project) | 10% | 0.8% | 4.9% | 4.2% | osc |
| Pump UP against DN (project) | 5% | 2.76% | 3.39% | 2.68% | pump_match |
| Pump current per code (project) | 5% | 1.67% | 2.98% | 1.51% | pump_match |
| Detector and pump offset (project) | 10 ps | 29.1 ps (miss) | no crossing within 20 ps (miss) | 25.4 ps (miss) | detector_offset |
| Overlap flag, second state (project) | 1 | 1 | 1 | 1 | false_lock |
| Overlap flag silent in lock (project) | 1 | 1 | 1 | 1 | false_lock |

The loop rows come from the loop bench, which runs the specification's two runs in place of
the whole transistor loop (N = 12, double-sampling mode). The settling run has the ring and the
feedback divider as behavioural blocks fitted to the transistor ring measured in the same bench
run, with the other 556 transistors kept. It starts on frequency with V 80 ps late, settles for
3.6 R Cz time constants (184, 265 and 120 ns at tt, ss_hot and ff_cold) and holds for 40 ns. The
transistor run then takes ten reference cycles with all 755 transistors, started from the
settled vctrl, Cz and phase with a 40 ps error. Its clock path (ref_buffer, both quad_dividers
and the four PFDs) carries one fixed draw of threshold mismatch with the quad_skew bench's sigma,
so that the 200 and 400 MHz spurs are there to see. Lock needs both runs, the static phase error and
the spur are the worse of the two, and the power comes from the transistor run. The loop model runs
from each run's own start, fitted from the bench's own measurements, and model_error_pct is the
larger of its two comparisons (doc/model.md). The lock
transient of the settling run at tt is doc/plots/lock_transient.png.

| Loop bench, sign-off run | tt | ss_hot | ff_cold |
|---|---|---|---|
| Band, pump code, gain about the lock point | 3, 17, 7.17 GHz/V | 0, 18, 6.72 GHz/V | 8, 14, 8.40 GHz/V |
| Settling run: drift over the hold (1.2 ps allowed) | 0.30 ps | 0.36 ps | 0.19 ps |
| Settling run: static phase error, spur | -30.4 ps, -68.9 dBc | -78.1 ps, -58.4 dBc | -29.8 ps, -65.5 dBc |
| Transistor run: count, gain of the correction against 4 pulses of the code current | right, 0.83 | right, 1.05 | right, 0.81 |
| Transistor run: phase error at the first and last period | 0.6, -44.3 ps | -69.3, -102.6 ps | 0.8, -40.8 ps |
| Transistor run: static phase error (charge balance), spur | -31.1 ps, -67.6 dBc | -79.5 ps, -54.8 dBc | -28.2 ps, -68.5 dBc |
| Bench time in the sign-off run (8 cores shared) | 14 min | 16 min | 15 min |

At ss_hot the transistor ring runs about 0.2% faster in the loop than the fitted table gives at
the settled vctrl, so its phase keeps moving over the ten cycles; the pumps' response to the
error has the right sign and size there all the same (doc/datasheet.md).

The static phase error (charge sharing in the pumps, and leakage of the pumps' off switches at
ss_hot), the detector offset, the loop model's rows, the logic and its flow stand open on
signoff/pending with their reasons.

## Running it

On a fresh machine of this kind (ngspice 45, the ASAP7 models under `$PDK_ROOT`, and the
`signoff` command on the path):

| what | command |
|---|---|
| Main job: the loop bench at tt (ring fit, settling run, ten transistor cycles; about 25 minutes), printing its figures | `python3 -m pip install -r requirements.txt && make loop` |
| Tests: pytest, then `signoff run signoff/hueds.toml` whole (what `.ci/run` calls) | `python3 -m pip install -r requirements.txt && make check` |
| Loop model: a 500 ps reference step from the lock point, printing lock, static phase error, bandwidth, margin and the lock transient | `python3 -m model --params tests/cases/model_typical.json --mode ds --n 12` |
| Model bench at one corner: the blocks measured, the model fitted, bandwidth, margin and lock after trim at every N and mode, and the spur estimate (about 6 minutes at tt) | `make model CORNER=tt` |
| The model on the fit of one corner, kept in tests/cases/ by `make fit CORNER=tt` | `make model-loop CORNER=tt MODE=ds N=12` |

`signoff` is the machine's sign-off tool, and the project needs it. It runs every bench of
`signoff/hueds.toml` at the three corners and holds each figure to the specification's limits
in `signoff/hueds.limits.toml`, a locked copy that is never edited here. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on
`signoff/pending`, which lists every row not met and every part not built yet, with its reason.

Other targets: `make osc CORNER=ss_hot` (one bench at one corner), `make tables` (gm/ID and
delay tables in doc/tables/), `make plots` (tuning curves and lock transient in doc/plots/),
and `make dev-loop TRANSISTOR=pfd,pump_logic` (the development loop with behavioural blocks
outside the named cells).

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one subcircuit per block, and hueds_core.sp joining them |
| benches/ | sign-off bench scripts (osc, quad_skew, pump_match, detector_offset, false_lock, loop), their ngspice runner and measurement code, the clock path decks that quad_skew shares with the development benches (clock_path.py), the noise estimate of the pumps, filter and clock path (loop_noise), the table generator, the development loop and plots |
| benches/dev/ | development benches of the clock path and the PFD (for example `python3 -m benches.dev.clock_dev --corner ss_hot`), which no sign-off bench imports |
| benches/dev/behavioural/ | XSPICE stand-ins with the cells' ports, for the development loop only |
| model/ | the loop model, the integration model that ships (doc/model.md) |
| tests/ | pytest cases (tests/cases/ holds inputs written here), tests/faults/ the planted faults |
| signoff/ | configuration, locked limits and the pending list |
| doc/ | datasheet, design review, failures, tables and plots |

Python needs numpy, scipy, numba, matplotlib and pytest (requirements.txt). numba compiles the
loop model's event loop.
