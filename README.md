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

All figures come from schematic simulation in ngspice; nothing is drawn or extracted. The
block rows below come from one whole `signoff run signoff/hueds.toml` on a fresh clone
(benches osc, quad_skew, pump_match, detector_offset and false_lock at each corner). Rows
marked "(project)" are the project's own rows for the design review's cases. The pump_match,
detector_offset and false_lock rows come from single bench runs after the steered pumps and the
gated presets went in (`python3 -m benches.NAME --corner CORNER`), not from a whole run.

| Row | Limit | tt | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|
| Lowest band, 0.35 VDD | at most 3.2 GHz | 1.71 GHz | 1.05 GHz | 2.85 GHz | osc |
| Highest band, 0.65 VDD | at least 4.8 GHz | 7.68 GHz | 5.41 GHz | 10.73 GHz | osc |
| Least band overlap | 25% | 60.2% | 33.2% | 80.8% | osc |
| Quadrature skew, 3 sigma | 10 ps | 2.80 ps | 3.93 ps | 2.03 ps | quad_skew |
| Ring start from equal-node states (project) | 1 | 1 | 1 | 1 | osc |
| Ring local gain against mean (project) | 10% | 0.8% | 4.9% | 4.2% | osc |
| Pump UP against DN (project) | 5% | 2.77% | 4.12% | 2.68% | pump_match |
| Pump current per code (project) | 5% | 1.80% | 6.73% | 1.54% | pump_match |
| Detector and pump offset, worst of 0.35, 0.5 and 0.65 VDD (project) | 10 ps | 3.33 ps | 9.49 ps | 3.30 ps | detector_offset |
| Overlap flag, second state (project) | 1 | 1 | 1 | 1 | false_lock |
| Overlap flag silent in lock (project) | 1 | 1 | 1 | 1 | false_lock |

The transistor loop (loop bench, N = 12, double-sampling mode, 563 transistors) locked at tt
in its first whole run during design: phase drift 0.21 ps over the 40 ns hold (30 ppm allows
1.2 ps), no missing cycle, static phase error 32.7 ps with V leading (over the specification's
30 ps), largest spur -70.9 dBc and 0.43 mW. Its lock transient is doc/plots/lock_transient.png
(that run released the divider at 8 ns, enabled the PFDs at 12 ns and stepped the reference at
112 ns; the bench now waits 40 ns for the bias to start).
In the whole sign-off run the loop bench had not finished after its 60 minutes at any corner
(2 ps steps, eight simulations sharing the machine), and it now allows 90. The loop at ss_hot
and ff_cold, the static phase error, the pump current per code at ss_hot, the loop model, the
logic and its flow stand open on signoff/pending with their reasons.

## Running it

On a fresh machine of this kind (ngspice 45, the ASAP7 models under `$PDK_ROOT`, and the
`signoff` command on the path):

| what | command |
|---|---|
| Main job: the transistor loop at tt, printing its figures | `python3 -m pip install -r requirements.txt && make loop` |
| Tests: pytest, then `signoff run signoff/hueds.toml` whole (what `.ci/run` calls) | `python3 -m pip install -r requirements.txt && make check` |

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
| benches/ | bench scripts (osc, pump_match, false_lock, loop), their ngspice runner and measurement code, the table generator, development benches and plots |
| benches/dev/behavioural/ | XSPICE stand-ins with the cells' ports, for the development loop only |
| model/ | the loop model (not built yet) |
| tests/ | pytest cases (tests/cases/ holds inputs written here), tests/faults/ the planted faults |
| signoff/ | configuration, locked limits and the pending list |
| doc/ | datasheet, design review, failures, tables and plots |

Python needs numpy, scipy, matplotlib and pytest (requirements.txt). numba, named for the
loop model, is not used yet because the model is not built.
