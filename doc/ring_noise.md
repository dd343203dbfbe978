# Ring phase noise estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the ring's phase
noise is an estimate. We take the ring's impulse sensitivity function (ISF) from charge kicks in one
transient and the device noise from .noise at bias points of one cycle, and combine them with the
linear time-variant phase model (Hajimiri and Lee, "A General Theory of Phase Noise in Electrical
Oscillators", IEEE JSSC, 1998). benches/ring_noise.py does this for the osc bench's ring with its
real loads, at one band and control voltage, with vctrl held through 1 kOhm and 0.29 pF. The model
bench calls `ring_phase_noise()`, and `python3 -m benches.ring_noise --corner tt` runs it alone at
the band nearest 4.8 GHz at 0.5 VDD (or at `--band` and `--vctrl`). The stand-alone run leaves its
result in ring_noise.json in the run folder, which the loop noise estimate reads with `--ring`. One
corner takes 2 to 3 minutes of one core.

## Impulse sensitivity

- One transient of the free-running ring carries 32 kicks into ph0, one at each 1/32 of the cycle,
  at least four periods apart. Each is a 4 ps triangle of 2% of the charge that a node takes from
  the supply each cycle (0.04 fC at tt), so the largest shift is about 0.9 ps. The solver moves
  the phase by about 0.02 ps at each kick whatever its charge, which sets this size: at 0.5% the
  doubled kicks below missed their check.
- The shift of a kick is read from the crossings of all eight nodes, both edges, in the windows
  before and after it, from 1.5 periods after the kick on. The two windows are fitted together with
  one period and its growth, because the ring's period still drifts slowly after the start.
- Four kicks repeat their phase with twice the charge and must shift within 10% of twice the
  single kick (5 to 6% in the runs below). Four kicks of no charge measure the solver's mean
  shift (-0.011 to -0.026 ps), which is taken off every kick.
- The four stages are identical and each node of a stage is the other's complement, so every node
  has ph0's ISF shifted by its own phase, measured in the free run. The clock taps load ph0 and ph4
  by one fin each, which we neglect.

## Device noise

- At 15 points of one cycle (prime to the ring's eight-fold symmetry, so they fall at 15 phases of
  a stage delay) the eight ring nodes are held by sources at their free-running values, and .noise
  runs from 100 kHz to 1 GHz with flicker.
- The output is the sum over nodes of each node's ISF at that instant times the short-circuit
  current into the node, read through a current-controlled source on its holding source. A device
  whose current reaches two nodes (a header feeds both nodes of its stage) then adds its two effects
  coherently. Each node's own short-circuit current is also read. Averaged over the cycle, the
  eight nodes' white currents agree within 1.1% and their currents at 1 MHz within 6%, ph0 and
  ph4 (with the taps) the highest, which bears out the symmetry.
- Every device's total and flicker contribution must be finite and not negative, or the run fails.
- The divider, output buffer and bias generator are left out of the noise decks, since their
  latches leave the operating point without a solution and they reach no held node at DC. The
  decks use ngspice's default solver, since KLU breaks .noise.

## Combination

- White noise: L(f) is the cycle mean of the ISF-weighted white current, divided by
  2 q_max^2 (2 pi f)^2. Its level is read at 1 GHz, the point nearest the harmonics of the ring
  that the analysis reaches.
- Flicker: for each device, the cycle mean of the ISF-weighted flicker amplitude, squared, over the
  same denominator. The square root drops the sign of the weighted ISF, so a device that moves the
  phase both ways over the cycle comes out as an upper bound. The headers and footers move it the
  same way on every edge.
- Results are split by device group: stage (inverters and cross-coupled pairs), supply (headers and
  fixed footers), control (control footers), bank (band switches), taps and loads (gate loads).
- The bench's 1 kOhm control resistor acts through vctrl like the loop filter's R, so it is
  reported apart (l_source) and left out of the ring's total.

## Results

ring_noise bench on main's ring at 0.5 VDD, schematic, an estimate:

| | tt | ss_hot | ff_cold |
|---|---|---|---|
| Band, frequency | 3, 4.61 GHz | 0, 4.84 GHz | 8, 4.87 GHz |
| Ring power | 55.5 uW | 37.3 uW | 85.7 uW |
| q_max (ph0) | 1.32 fC | 0.82 fC | 1.89 fC |
| ISF rms, DC | 0.315, -0.025 | 0.310, -0.019 | 0.311, -0.039 |
| L(100 kHz) | -48.1 dBc/Hz | -46.6 dBc/Hz | -49.2 dBc/Hz |
| L(1 MHz), thermal and flicker parts | -74.3 (-76.1, -78.9) dBc/Hz | -71.6 (-72.8, -77.9) dBc/Hz | -76.1 (-78.5, -79.7) dBc/Hz |
| L(10 MHz) | -95.9 dBc/Hz | -92.7 dBc/Hz | -98.2 dBc/Hz |
| Flicker corner | 0.53 MHz | 0.31 MHz | 0.77 MHz |
| FoM at 1 MHz, total and thermal | -160.1, -161.9 dBc/Hz | -159.6, -160.8 dBc/Hz | -160.5, -162.9 dBc/Hz |
| CPU time of the run | 107 s | 111 s | 167 s |

The thermal part sits 2 to 4 dB above the -165 dBc/Hz floor of a ring. At tt, for example,
-165 + 20 log(4.61 GHz / 1 MHz) - 10 log(55.5 uW / 1 mW) = -79.2 dBc/Hz against -76.1. The stage
devices set most of both parts (-77.9 and -80.9 dBc/Hz at 1 MHz at tt), the headers and fixed
footers follow (-82.7 and -83.5), and the control footers are far below (-85.4 and -95.8). The
ring misses the -82 dBc/Hz that the jitter budget gives it by 8 to 10 dB, which sets its scale.

The ring was then scaled by 24, with 40 nm inverters and cross-coupled pairs, gate loads on
every node and a binary bank (doc/failures.md, ring_vco). The same bench on that ring, schematic,
an estimate:

| | tt | ss_hot | ff_cold |
|---|---|---|---|
| Band, frequency | 3, 4.57 GHz | 0, 5.07 GHz | 7, 4.91 GHz |
| Ring power | 0.87 mW | 0.54 mW | 1.44 mW |
| L(1 MHz), thermal and flicker parts | -88.3 (-89.3, -95.4) dBc/Hz | -84.9 (-85.4, -93.9) dBc/Hz | -90.2 (-91.6, -95.9) dBc/Hz |
| L(10 MHz) | -109.2 dBc/Hz | -105.4 dBc/Hz | -111.5 dBc/Hz |
| Flicker corner | 0.25 MHz | 0.14 MHz | 0.38 MHz |
| FoM at 1 MHz, total and thermal | -162.1, -163.1 dBc/Hz | -161.6, -162.2 dBc/Hz | -162.5, -163.9 dBc/Hz |
| CPU time of the run | 143 s | 129 s | 125 s |

The ring now meets its -82 dBc/Hz at every corner, by 2.9 dB at ss_hot. The longer channels cut
the flicker part by 16 to 16.5 dB, 2 to 3 dB more than the scale alone.

The ring now in the design controls each stage from vctrl through its own slvt footer over a
degeneration resistor, with slvt headers and inverters, so that its tuning is straighter and its
bands hold over temperature (doc/failures.md, ring_vco). The model bench's noise estimate on it, at
the band nearest 4.8 GHz at the trimmed lock point (sign-off run of 3178280, schematic, an
estimate):

| | tt | ss_hot | ff_cold |
|---|---|---|---|
| Ring power | 1.02 mW | 0.65 mW | 1.64 mW |
| L(1 MHz) | -86.1 dBc/Hz | -83.4 dBc/Hz | -88.6 dBc/Hz |
| Flicker corner | 0.39 MHz | 0.23 MHz | 0.59 MHz |

It meets its -82 dBc/Hz by 1.4 dB at ss_hot. The estimate reads the transistors' noise only, so the
four degeneration resistors are left out. Each sees gm R below 0.4, so by hand they add at most
about 0.3 dB. Two earlier linear rings, whose stages were starved from one shared bias, gave
-67.8 dBc/Hz at tt and -76.3 dBc/Hz at ss_hot, because the bias's noise moves every stage in phase.

The ISF's DC value moves by up to 0.03 with the kick's size (a small mean of large samples), but
L does not use it: kicks of 0.5 to 2% of the charge gave L(1 MHz) within 0.2 dB of each other
at tt and ss_hot.
