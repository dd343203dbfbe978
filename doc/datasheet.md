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
pump 1 overlap for about 2.5 ns and pump_logic raises overlap.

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

Only double-sampling mode has been simulated on transistors so far.

## Blocks

| Cell | Transistors | Design |
|---|---|---|
| ref_buffer | 20 | input inverter tripping at VDD/2, true and complement chains tied by a weak cross-coupled pair |
| quad_divider (x2) | 16 | two ratioed differential latches, reset to (q0, q90) = (0, 0) |
| pfd (x4) | 37 | dynamic TSPC PFD, enable retimed by a negative-edge TSPC flip-flop on r, reset delay 30 to 53 ps |
| pump_logic | 62 | OR of each side for pump 1, (U0+U180)(U90+U270) for pump 2, RC overlap detector with pulse stretcher |
| charge_pump (x2) | 115 | 6-bit binary DAC into cascoded mirrors whose reference drains an amplifier each holds at out, both currents running all the time and steered at the cascode drains to out or to a dump node that a two-stage buffer holds at out |
| loop_filter | 44 | R 2.5 kOhm, Cz 20.5 pF, Cp 1.08 pF, preset gates onto Cz from a divider for each level that runs only while selected, R bypass under 0.5 kOhm |
| ring_vco | 100 | four pseudo-differential stages with shared header and footer, gate loads and a 4-bit binary bank on all eight nodes, every device and capacitor scaled by 24 for phase noise |
| feedback_divider | 99 | TSPC /4-/5-/6 Johnson counter, differential toggle, static master-slave retiming of the release on R0 |
| bias_gen | 12 | 0.5 VDD over a resistor for the pump DAC unit and its cascode bias |
| out_buffer | 8 | four tapered inverters into 40 fF |

The whole loop deck holds 755 transistors.

## Results

Every figure below comes from one whole `signoff run signoff/hueds.toml`, the `.ci/run` of commit
7bf93a3 on a fresh clone, the same run as the README's table, on the schematic at each corner.

| Row | Limit | tt | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|
| Lowest band, 0.35 VDD | at most 3.2 GHz | 1.71 GHz | 1.05 GHz | 2.85 GHz | osc |
| Highest band, 0.65 VDD | at least 4.8 GHz | 7.68 GHz | 5.41 GHz | 10.73 GHz | osc |
| Least band overlap | 25% | 60.2% | 33.2% | 80.8% | osc |
| Quadrature skew, 3 sigma | 10 ps | 2.80 ps | 3.93 ps | 2.03 ps | quad_skew |
| Ring start from equal-node states (project) | 1 | 1 | 1 | 1 | osc |
| Ring local gain against mean (project) | 10% | 0.8% | 4.9% | 4.2% | osc |
| Pump UP against DN (project) | 5% | 2.76% | 3.39% | 2.68% | pump_match |
| Pump current per code (project) | 5% | 1.67% | 2.98% | 1.51% | pump_match |
| Detector and pump offset (project) | 10 ps | 29.1 ps | no crossing | 25.4 ps | detector_offset |
| Overlap flag, second state (project) | 1 | 1 | 1 | 1 | false_lock |
| Overlap flag silent in lock (project) | 1 | 1 | 1 | 1 | false_lock |

### Closed loop

The loop rows come from the loop bench, which runs the specification's two runs at every corner
in place of the whole transistor loop, because that loop took 40 to 60 minutes a corner.

- The ring is measured first on transistors with its real loads (16 bands at 0.5 VDD, then the
  band nearest 4.8 GHz at nine control voltages and two secant points onto 4.8 GHz). The pump
  code follows from the mean gain over 0.2 VDD about the lock voltage, by the plan's trim rule.
- The settling run keeps the reference buffer, both quadrature dividers, the four PFDs,
  pump_logic, both pumps, the filter and the bias generator on transistors (556 devices). The
  ring and the divide-by-12 are one behavioural quadrature pair whose frequency is the fitted
  table, and clk_fb leaves it through a 100 Ohm source with about 20 ps edges. It starts on
  frequency at the operating point, steps the reference so that V lags by 80 ps at the PFD
  enable, settles for 3.6 R Cz time constants (at least 120 ns) and holds for 40 ns.
- The transistor run has all 734 devices. It starts from the settled vctrl and Cz, with the
  reference stepped so that V lags the settled phase by 40 ps, and runs ten reference cycles.
  It passes when the count is right and the filter's charge rate against the phase error is
  positive and within a factor of two of four pump pulses of the code current a period; its
  static phase error is the error at which that charge rate crosses zero.
- Lock needs both runs. The static phase error and the spur are the worse of the two runs, and
  the spur of the settling run is read from the fitted oscillator's phase integrated over vctrl.
  The power is the transistor run's mean supply current over its last 20 ns, with the 40 fF
  load.

| Loop bench, sign-off run (schematic) | tt | ss_hot | ff_cold |
|---|---|---|---|
| Lock, both runs | 1 | 1 | 1 |
| Static phase error, worse run (limit 30 ps) | 31.1 ps (miss) | 79.5 ps (miss) | 29.8 ps |
| Largest spur, worse run (limit -32 dBc) | -67.6 dBc | -54.8 dBc | -65.5 dBc |
| Power at 4.8 GHz, transistor run (limit 20 mW) | 0.45 mW | | |
| Band, pump code, gain about the lock point | 3, 17, 7.17 GHz/V | 0, 18, 6.72 GHz/V | 8, 14, 8.40 GHz/V |
| Settling run: drift over the hold (1.2 ps allowed) | 0.30 ps | 0.36 ps | 0.19 ps |
| Settling run: static phase error, spur | -30.4 ps, -68.9 dBc | -78.1 ps, -58.4 dBc | -29.8 ps, -65.5 dBc |
| Transistor run: count, correction gain against 4 pulses of the code current | right, 0.83 | right, 1.05 | right, 0.81 |
| Transistor run: phase error at the first and last period | 0.6, -44.3 ps | -69.3, -102.6 ps | 0.8, -40.8 ps |
| Transistor run: static phase error (charge balance), spur | -31.1 ps, -67.6 dBc | -79.5 ps, -54.8 dBc | -28.2 ps, -68.5 dBc |

At ss_hot the transistor ring runs about 0.2% faster in the loop than the fitted table gives at
the settled vctrl, so the phase keeps moving over the ten cycles and the run starts 31 ps from
its target. The pumps' response to the error still has the right sign and size there (1.05 of
four pulses of the code current), and its charge balance agrees with the settling run within
1.5 ps. The power is that of the first cuts, whose ring drew about 57 uW. The ring has since
been scaled by 24 against its phase noise (first-cut review DR10) and draws 0.90 mW at 4.8 GHz
(ring development deck, tt, schematic), and a loop bench run at tt outside the sign-off run read
1.29 mW for the whole loop.

The lock transient of the settling run at tt is doc/plots/lock_transient.png. The static phase
error misses the specification's 30 ps at every corner (charge sharing in the pumps, and
leakage at ss_hot), as does the project's detector offset row; both stand on signoff/pending.

## Not yet built

The control logic, the model bench (the loop model in model/ is built, but not yet fitted from
the block benches), the conventional-mode runs on transistors and the noise estimate are not
built yet. Their rows stand on signoff/pending with their reasons, as do the
cases of doc/design_review.rst that depend on them. The start-up sequence and register map
are planned in doc/logic.md and will be given here with the logic.
