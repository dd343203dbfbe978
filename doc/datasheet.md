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

The pump unit is 0.75 uA a code step, set by bias_gen as 0.5 VDD over a resistor of the same
kind as R, so Icp R holds over the resistor spread and the supply. The filter is R = 2.38 kOhm,
Cz = 21.5 pF and Cp = 1.13 pF (R Cz = 51 ns, pole/zero ratio 19). The trim holds Icp Kvco / N
at its nominal value with code = 33 x (7.8 GHz/V / Kvco) x N / 10, which puts the code at 28
to 40 at tt and N = 10 for the measured ring gain of 6.4 to 9.2 GHz/V.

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
| charge_pump (x2) | 101 | 6-bit binary DAC into cascoded mirrors at 1.5 times the DAC current, both sources running all the time, transmission gates steering each cascode drain to out or to a dump node, two-stage buffer holding dump at out |
| loop_filter | 44 | R 2.38 kOhm, Cz 21.5 pF, Cp 1.13 pF, preset gates onto Cz, each level from its own divider that runs only while selected |
| ring_vco | 84 | four pseudo-differential stages with shared header and footer, 4-bit bank on all eight nodes |
| feedback_divider | 78 | TSPC /4-/5-/6 Johnson counter, differential toggle, TSPC retiming of the release on R0 |
| bias_gen | 13 | 0.5 VDD over a resistor for the pump unit, ring bias, high-value taps on the preset level pins |
| out_buffer | 8 | four tapered inverters into 40 fF |

The whole loop deck holds 691 transistors.

## Results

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
112 ns; the bench now waits 40 ns for the bias to start). That run had the first-cut pumps and
filter, and the loop has not been run with the steered pumps yet.
In the whole sign-off run the loop bench had not finished after its 60 minutes at any corner
(2 ps steps, eight simulations sharing the machine), and it now allows 90. The loop at ss_hot
and ff_cold, the static phase error, the pump current per code at ss_hot, the loop model, the
logic and its flow stand open on signoff/pending with their reasons.

## Not yet built

The control logic, the loop model, the conventional-mode runs on transistors and the noise
estimate are not built yet. Their rows stand on signoff/pending with their reasons, as do the
cases of doc/design_review.rst that depend on them. The start-up sequence and register map
are planned in doc/logic.md and will be given here with the logic.
