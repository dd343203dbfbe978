# Control logic

The control logic sets every code and enable of hueds_core. It runs on clk_ref (400 MHz) and
holds the start-up sequencer, the band search and pick, the gain fit and trim, the lock detector
and a small register block. clk_fb is counted in its own domain and crosses to clk_ref as Gray
counts. The RTL is synthesisable SystemVerilog, listed in compile order in rtl/files.f:

| File | Contents |
|---|---|
| rtl/hueds_cdc.sv | reset synchronisers, clk_fb Gray counters and their synchronisers, overlap catcher |
| rtl/hueds_divider.sv | restoring divider for the trim, one quotient bit a cycle |
| rtl/hueds_lock.sv | lock detector on the running count difference |
| rtl/hueds_ctrl.sv | top: registers, sequencer, band search and pick, trim, analog controls |

After reset the sequencer calibrates by itself with the register reset values (N = 10,
double-sampling mode). It holds the bias, presets the filter, finds the band, fits the gain,
sets the pump code, releases the feedback divider with the filter at mid-range and then watches
the count difference until the loop is locked. Every analog control leaves a flop on clk_ref, so
no decode glitch reaches a preset gate or an enable. fb_reset alone leaves a flop on the falling
edge of clk_ref, half a reference period from the R0 edge that retimes it in feedback_divider
(DR13).

## Ports

| Port | Dir | Width | Function |
|---|---|---|---|
| clk_ref_i | in | 1 | 400 MHz reference, the main clock |
| clk_fb_i | in | 1 | divided clock, counted on both edges in its own domain (up to 1.35 GHz in the search) |
| overlap_i | in | 1 | asynchronous pulse from pump_logic, can be about 200 ps wide |
| rst_ni | in | 1 | asynchronous assert, released through a synchroniser in each domain |
| reg_addr_i | in | 3 | register address |
| reg_wdata_i | in | 8 | write data, taken on the rising clk_ref edge with reg_we_i high |
| reg_we_i | in | 1 | write enable |
| reg_rdata_o | out | 8 | read data, combinational from reg_addr_i |
| locked_o | out | 1 | loop locked |
| cal_fail_o | out | 1 | no band holds the target |
| band_o | out | 4 | ring band, 0 fastest, 15 slowest |
| pump_code_o | out | 6 | pump current code, 8 to 63 whenever the loop is closed |
| pump_x2_o | out | 1 | pump 1 at twice the current (conventional mode) |
| pfd_en_o | out | 4 | PFD enables, bit k for the PFD of phase k x 90 degrees |
| pump2_en_o | out | 1 | compensation pump enable |
| n_sel_o | out | 2 | 00 for N = 8, 01 for N = 10, 10 for N = 12 |
| fb_reset_o | out | 1 | holds the feedback divider, launched on the falling clk_ref edge |
| preset_en_o | out | 1 | presets vctrl and Cz |
| preset_sel_o | out | 2 | 00 for 0.5 VDD, 01 for 0.35 VDD, 10 for 0.65 VDD |

Every output is driven from a flop with an asynchronous reset, so it is known from reset on,
including when clk_fb_i never toggles.

## Sequencer

```mermaid
stateDiagram-v2
    [*] --> BIAS
    BIAS --> PRESET: 40 cycles
    PRESET --> SEARCH: 20 cycles
    PRESET --> PICK: band override
    SEARCH --> PICK: four trials
    PICK --> TRIM: target between the fit counts
    PICK --> FAIL: target outside
    TRIM --> RELEASE: divide done
    RELEASE --> ACQUIRE: PRESET_SETTLE + ENABLE_DELAY
    ACQUIRE --> LOCKED: four stable windows
    ACQUIRE --> RELEASE: four overlapped-stable windows
    ACQUIRE --> PRESET: ACQUIRE_LIMIT without lock
    LOCKED --> RELEASE: overlap, or D off D_lock by 2
    IDLE --> PRESET: start, active mode
```

Two writes act in any state. A CTRL write with start = 1 and an active mode restarts the
calibration from PRESET with the new n_sel and overrides. A CTRL write of mode 00 or 11 parks
the sequencer in IDLE, and a start with mode 00 or 11 parks it as well. A start that comes
before BIAS has run its 40 cycles once after reset does not cut the bias short: in BIAS it is
taken at the end of BIAS, and from IDLE it goes through BIAS first.

STATUS.state reads the state's encoding:

| State | Code | fb_reset_o | preset_en_o | preset_sel_o | PFDs |
|---|---|---|---|---|---|
| IDLE | 0 | 1 | 0 | 00 | off |
| BIAS | 1 | 1 | 1 | 00 | off |
| PRESET | 2 | 0 | 1 | 00 | off |
| SEARCH | 3 | 0 | 1 | 00 | off |
| PICK | 4 | 0 | 1 | 01, then 10 | off |
| TRIM | 5 | 1 | 1 | 00 | off |
| RELEASE | 6 | 1, then 0 | 1, then 0 | 00 | off |
| ACQUIRE | 7 | 0 | 0 | 00 | mode |
| LOCKED | 8 | 0 | 0 | 00 | mode |
| FAIL | 9 | 1 | 1 | 00 | off |

Codes 10 to 15 are never used. A state register that holds one of them goes to BIAS with the
timer cleared, which presets the filter and holds the divider before anything else happens.

## Start-up sequence

| Step | State | Cycles at 400 MHz |
|---|---|---|
| Reset synchroniser | BIAS | 2 |
| Bias settles, divider held, filter preset to 0.5 VDD | BIAS | 40 |
| Filter at 0.5 VDD, divider running | PRESET | 20 |
| Band search, four trials of 8 settle, 64 counted and 1 to decide | SEARCH | 292 |
| Pick, two candidates at 0.35 and 0.65 VDD, each 8 settle, 128 counted and 1 to decide | PICK | 548 |
| Trim division, 13 quotient bits with start and finish | TRIM | 14 |
| Filter back to 0.5 VDD with the divider held, release, PFD enables | RELEASE | 20 + 2 |
| Loop closed | | 938 (2.35 us) |
| Acquisition | ACQUIRE | from the loop |
| Four stable windows of 32 | ACQUIRE | at least 128 |

With the band override, SEARCH is skipped and PICK counts the one candidate in 274 cycles, so
the loop closes after 372 cycles. The lock time from reset to 30 ppm, with the acquisition,
comes from the model bench, which runs this RTL in Icarus against the loop model fitted at its
corner. On the committed fitted files the logic bench's cold starts lock to 30 ppm 2.47 to 2.57
us after the reset release at tt, 2.65 to 2.67 us at ss_hot and 2.46 us at ff_cold, every N in
both modes, and locked_o rises at cycle 1071 (make logic, model fitted to the schematic blocks).
The acquisition thus takes 0.1 to 0.3 us of the 3 us.

A count starts when the timer reaches the settle count and ends exactly W reference cycles
later. The synchronised counts trail clk_fb by 1.5 to 2.5 reference cycles, so the counted
edges begin about 6.5 cycles after a band or preset change, which is still several time constants
of the preset gates.

## Band search and pick

The search runs at 0.5 VDD over the four band bits, MSB first. For each trial band it waits 8
cycles and counts rising clk_fb edges over W_SEARCH = 64 reference cycles. In lock the count
equals the window, so a count of 64 or more means the band is still at or above the target, and
the bit is kept. The result b is the slowest band that reaches the target at mid-range, and 0
when no band does.

A binary search alone can stop on the band whose middle lies nearest the target from above, and
that band may hold the target close to one end of its range (DR1). The pick therefore counts
both clk_fb edges over G = 128 cycles at 0.35 and at 0.65 VDD for b and b + 1 (14 and 15 when b
is 15). With the target count T = 2G = 256, the room of a band is min(T - C35, C65 - T) counts,
and the candidate with more room is kept, the lower band on a tie. This is the rule of
linear.headroom_band in the model, applied to the two bands that can hold the target. The bands
faster than b hold it nearer their low end and the bands slower than b + 1 nearer their high end.
Room is kept at both ends of the range, because a band chosen near its middle can still leave
the target close to one end where the curve bends, and a later temperature change then pushes
it out (DR18). The osc bench's tracking_margin row holds the band it picks over the whole
temperature range.

With the band override the override band is the only candidate. When the kept room is negative,
the target lies outside the band's fit counts and the sequencer goes to FAIL. It raises
cal_fail_o and STATUS.cal_fail, holds the divider, presets 0.5 VDD with the PFDs off and stays
there until a start or a reset. A clk_fb that never toggles counts 0 everywhere and ends in
FAIL too.

## Gain fit and trim

The count difference of the kept band, diff = C65 - C35, carries Kvco / N, and the pump code is
a constant over it:

code = round(TRIM_CONSTANT / diff), clamped to 8..63, with TRIM_CONSTANT = 3387.

The count difference at the nominal gain is 2 G Kvco (0.3 VDD) / (f_ref N) = 2 x 128 x 8.4 GHz/V
x 0.21 V / (400 MHz x 10) = 112.9 counts, and code 30 at that difference gives 30 x 112.9 = 3387.
The RTL writes TRIM_CONSTANT from CODE_NOMINAL, the gain, N, the fit span, the reference and G,
so a change of any of them moves it. The code is the same as model/linear.py trim_code gives
for the gain between the two fit levels. A 12-bit combinational divide does not fit a 2.5 ns
cycle on ASAP7, so the rounded quotient floor((2 x 3387 + diff) / (2 diff)) comes from a
restoring divider in 13 cycles. A difference of zero skips the divider and takes code 63. GAIN
reads diff saturated at 255, and TRIM reads the code. With the pump override the override code
drives pump_code_o, and TRIM still reads the trimmed code.

The gain fit counts at 0.35 and 0.65 VDD, as planned. The ring's local gain still departs from
that mean by up to 21 to 25% over the control range (ring_slope, on signoff/pending), but the
bend is mild enough that the model's bandwidth at both edges of the window the band search can
leave stays inside 10 to 20 MHz, so the fit levels stay where they are and the preset levels of
loop_filter do not move. The trim constant was set from the model with the pumps' pulse gain,
read in the same windows as the loop bench reads it, so that the bandwidth after trim sits near
14 MHz over the corners. With the codes this logic sets, the model gives 14.6 to 15.0 MHz at tt,
12.9 to 14.1 MHz at ss_hot and 14.6 to 15.4 MHz at ff_cold at the natural lock points, and 11.4 to
15.4 MHz at the window edges (model bench in the sign-off run of 6fdfd84, model fitted to the
schematic blocks). Because the fit levels are shares of the actual supply, the code carries the
supply too, which raises it by about 5% at ss_hot (0.665 V) and lowers it at ff_cold (0.735 V).

## Release

Every closing of the loop goes through RELEASE, the first one and every retry, so the loop never
closes from the 0.35 or 0.65 VDD fit levels (R2-4):

- The PFDs are off, and vctrl and Cz are preset to 0.5 VDD for PRESET_SETTLE = 20 cycles with
  the divider held.
- preset_en_o then falls on a rising edge, and fb_reset_o falls on the next falling edge.
- The mode's enables, pump2_en_o and pump_x2_o rise ENABLE_DELAY = 2 cycles after preset_en_o
  falls, that is 1.5 cycles (3.75 ns) after fb_reset_o. The core retimes each PFD's enable on
  its own R phase.

The delay from release to the last enable is fixed, so the worst frequency error at release
cannot carry V0 more than 2.5 ns from R0 before every PFD is enabled. Band and pump code are
driven from TRIM on and do not change in RELEASE.

When the loop is opened from ACQUIRE or LOCKED, the enables fall at once and fb_reset_o rises
three cycles later (PFD_OFF_WAIT), 8.75 ns after the enables. A PFD drops its enable only on the
falling edge of its own R phase, up to 5 ns late, and the divider's reset acts at once, so the
wait keeps every PFD off before the divider stops. The preset gates hold vctrl in the meantime.

## Lock detector

The detector keeps a running difference D = (rising clk_fb edges) - (clk_ref cycles) from the
release on. D is updated every cycle from the synchronised count and is never cleared between
windows, so a slow slip adds up until it shows. It is a 12-bit count that wraps, which is safe
because D moves by at most about 110 in a window. At the end of every 32-cycle window in
ACQUIRE:

- If D moved at any time in the window, both the stable and the overlapped-stable counts are
  cleared.
- Otherwise, if an overlap pulse arrived in the window, the overlapped-stable count goes up and
  the stable count is cleared.
- Otherwise the stable count goes up and the overlapped-stable count is cleared.

Four stable windows in a row declare lock. locked_o rises and D_lock = D is kept. Four
overlapped-stable windows in a row mean the second stable state (right count, pumps overlapping,
DR6), and the sequencer goes back to RELEASE. Four equal windows can still pass with a 0.5%
frequency error, one slip in 200 cycles (R2-3). In LOCKED, D is therefore compared with D_lock
every cycle, and |D - D_lock| >= 2 is loss of lock, so that error is seen within 400 cycles. Any
overlap pulse in LOCKED is loss of lock as well. On loss of lock locked_o falls, STATUS.loss_of_lock
is set and the sequencer goes to RELEASE with band and code kept. If ACQUIRE lasts
ACQUIRE_LIMIT = 2048 cycles without lock, the sequencer recalibrates from PRESET.

## Mode switch

CTRL.mode is taken at once. A write that changes the mode between 01 and 10 in ACQUIRE or LOCKED
changes pfd_en_o, pump2_en_o and pump_x2_o together on one clk_ref edge, and band, code, filter
and lock state are kept, with no release. Each PFD then takes its new enable at its own retiming
edge. In the other states the mode is stored and used when the loop next closes.

| Mode | Name | pfd_en_o | pump2_en_o | pump_x2_o |
|---|---|---|---|---|
| 00 | off | 0000 | 0 | 0 |
| 01 | conventional | 0101 (PFDs 0 and 180) | 0 | 1 |
| 10 | double-sampling | 1111 | 1 | 0 |
| 11 | reserved, treated as off | 0000 | 0 | 0 |

The enables, pump2_en_o and pump_x2_o are driven only in ACQUIRE and LOCKED and are 0
elsewhere. A write of mode 00 or 11 parks the sequencer in IDLE: everything off, fb_reset_o = 1,
preset_en_o = 0, locked_o = 0, with no loss of lock recorded. It leaves IDLE only on a start with
an active mode.

## Clock-domain crossings

All crossings are in rtl/hueds_cdc.sv.

- Each domain has its own reset synchroniser of two flops, asserted at once by rst_ni and
  released on the domain's own edges. The clk_fb domain stays in reset while clk_fb_i stands
  still, so its counts read zero.
- Two free-running 10-bit Gray counters count clk_fb, one on rising and one on falling edges.
  10 bits hold 173 rising edges in 128 cycles at 1.35 GHz with room. Only the Gray registers
  cross, each through two flops, the first on the falling clk_ref edge and the second on the
  rising edge. One bit changes per increment, so a sample taken during an increment reads the
  old or the new count and is off by one at most.
- The first stage samples on the falling edge because in lock the clk_fb edges lie near the
  rising clk_ref edges, and half a period away the lock detector's count is clean. It leaves the
  first stage half a period (1.25 ns) to settle a metastable sample.
- Window counts are differences of the synchronised binary counts modulo 2^10.
- overlap_i can be shorter than a clk_ref period, so it clocks a toggle flop of its own, which
  two clk_ref flops synchronise and a third edge-detects into a one-cycle pulse. In the second
  stable state the overlap comes at most once per 200 MHz comparison cycle, so the toggle never
  flips twice between two clk_ref samples.

## Registers

| Addr | Name | Bits | Field | Access | Reset |
|---|---|---|---|---|---|
| 0 | CTRL | 1:0 | n_sel (00: N = 8, 01: N = 10, 10: N = 12) | rw | 01 |
| | | 3:2 | mode | rw | 10 |
| | | 4 | start, self-clearing | w, reads 0 | 0 |
| | | 5 | band_override_en | rw | 0 |
| | | 6 | pump_override_en | rw | 0 |
| | | 7 | reserved | reads 0 | 0 |
| 1 | BAND | 3:0 | band_override | rw | 0 |
| | | 7:4 | band in use (band_o) | r | 8 |
| 2 | PUMP | 5:0 | pump_override | rw | 32 |
| | | 7:6 | reserved | reads 0 | 0 |
| 3 | STATUS | 0 | locked | r | 0 |
| | | 1 | loss_of_lock, sticky | r, write 1 to clear | 0 |
| | | 2 | cal_done | r | 0 |
| | | 3 | cal_fail | r | 0 |
| | | 7:4 | state | r | 1 (BIAS) |
| 4 | TRIM | 5:0 | trimmed pump code | r | 32 |
| 5 | GAIN | 7:0 | count difference of the gain fit, saturated at 255 | r | 0 |
| 6, 7 | | 7:0 | unused | reads 0 | 0 |

Registers take writes from the third rising clk_ref edge after rst_ni is released, once the
reset synchroniser lets go; a write before that is lost.

n_sel, both override enables and both override values are taken when a calibration starts
(after BIAS, on a start write, and on an acquisition time-out), so n_sel_o changes only then.
The mode is taken at once. cal_done is set when TRIM completes, and cal_done and cal_fail are
cleared when a calibration starts. A loss of lock raised in the same cycle as a clearing write
stays set.

The following writes are refused or ignored:

- A CTRL write with n_sel = 11 is refused whole, start included, and CTRL keeps its value.
- A CTRL write with mode = 11 is stored and treated as off.
- A BAND write above 15 (read-only bits set) is refused whole.
- A PUMP write above 63 or below 8 is refused whole.
- Writes to TRIM, GAIN and addresses 6 and 7 are ignored, and so are writes to the read-only
  bits of STATUS.

## Verification

We compile the RTL clean in three tools, with no warning:

- iverilog -g2012 on rtl/files.f.
- verilator --lint-only -Wall on rtl/files.f.
- yosys with read_slang, synth -top hueds_ctrl and check -assert. No latch is inferred, and the
  generic netlist has 1772 cells, 340 of them flops.

tb/smoke_tb.sv walks the sequencer in Icarus with a behavioural ring and divider whose band
centres fall from 6 GHz by 6% a band, each band spanning +-13.5% over the control range. Once
the PFDs are on, clk_fb follows clk_ref 100 ps late or runs at a set frequency error, so it
checks the sequence and not the loop. The cases are the cold start at N = 10 (band 8, code 48,
the code that trim_code gives for this ring), the release timing, a mode switch while locked,
loss of lock on an overlap pulse and on a 0.5% error, four overlapped-stable windows, the
acquisition time-out, the bad writes, IDLE, N = 12, both overrides, and band choices where b + 1
is kept, where b is 15, where only band 0 holds the target and where no band does (cal_fail).
The closed-loop cases are run by the logic bench against the model.

The logic bench (benches/logic.py, `make logic`) runs the RTL in Icarus under cocotb, closed
around the loop model's plant (model/plant.py). At every clk_ref edge the bench reads the
logic's outputs, runs the plant for half a reference period with them, and drives the clk_fb
edges and overlap pulses that the plant made back into the logic at their own times. Each case
runs at the parameters fitted at tt, ss_hot and ff_cold (tests/cases/fitted_*.json, written by
`make fit`), 17 cases a corner:

| Case | Passes when |
|---|---|
| cold_start_n{8,10,12}_{ds,conv} | locked_o rises without cal_fail_o, the band is the headroom rule's (or one within two counts of its room), the code is the count rule's within one, the plant holds 30 ppm after the release and V sits within 100 ps of R |
| target_in_gap | with the ring scaled so that the target lies low in the gap between two band centres, where the slower band leads by most, the slower band is kept (DR1) |
| second_stable_state | from a core that releases the divider and enables the PFDs together with V0 2.73 ns late, which holds the plant with every V 1.24 ns off and overlap every 5 ns, the logic releases again and reaches true lock (DR6) |
| frequency_error_0p5pct | with the pumps off and the ring 0.5% fast after lock, locked_o falls within 400 cycles and loss_of_lock is set (R2-3) |
| loss_of_lock_restart | after a 1% error with the pumps off drops lock, the pumps come back, the logic releases again and locks, and loss_of_lock clears on a write of 1 |
| band_edge_low, band_edge_high | with a band forced whose lock point lies nearest 0.37 or 0.63 VDD, the loop locks from the 0.5 VDD release (R2-4) |
| no_band_slow, no_band_fast | with every band scaled out of reach, cal_fail_o and STATUS.cal_fail rise, lock never does and the PFDs stay off |
| mode_switch | double-sampling to conventional and back at N = 12, locked_o held for 600 cycles after each switch, band and code kept, no release, plant within 30 ppm |
| registers_overrides | both overrides taken, every register reads back as written or measured |
| bad_writes | the refused and ignored writes of the register map leave every register as it was and lock held, mode 11 turns the loop off without a loss of lock, and a start locks again |

The model holds the pumps' pulse gain only within 4 codes of a measured code, so the cases that
override the pump code stay there. The bench prints failures, cal_fail_flagged (1 when both
no-band cases raise cal_fail at every corner) and reset_unknown. The planted fault
tests/faults/lock_reference_follows.patch takes the lock reference on every cycle in lock, and
the 0.5% and loss-of-lock cases then fail.

tb/reset_tb.sv holds rst_ni low for 5 cycles, releases it between edges and then checks every
output with $isunknown on both clk_ref edges for 3000 cycles, with one copy of the logic on a
3.3 ns clk_fb and one whose clk_fb never toggles. benches/reset_test.py compiles and runs it
and returns reset_unknown, which is 0.

## Layout

The logic goes through the stock OpenROAD flow scripts for asap7 ($FLOW_HOME) by flow/run.sh,
with its settings in flow/config.mk and its constraints in flow/constraint.sdc. Yosys reads the
files of rtl/files.f with read_slang and maps them to the slow library (CORNER = WC). Placement,
clock tree, repair and the final report time the slow and the fast library together (CORNERS =
slow fast), with a 20 ps setup and hold margin for the repair. The core is square at 30%
utilisation with a placement density of 0.5. OpenROAD runs on one thread, and everything it
writes stays under build/flow (or the sign-off run's own folder).

| Clock | Port | Period | Group |
|---|---|---|---|
| clk_ref | clk_ref_i | 2500 ps | with clk_fb, see below |
| clk_fb | clk_fb_i | 800 ps | with clk_ref, see below |
| overlap | overlap_i | 5000 ps | asynchronous to both |

clk_fb is faster than the fastest divided clock the logic counts (876 ps, band 0 at 0.65 VDD,
ff_cold, N = 8). Paths between a rising-edge and a falling-edge register of one clock, such as
fb_reset_o and the first synchroniser stage, are timed as half-period paths by the clock
definitions alone. The overlap pulse clocks the toggle flop of the overlap catcher, so it has a
clock of its own in an asynchronous group, and the toggle flop is timed like any other register.

clk_ref and clk_fb are asynchronous, but they are kept out of a clock group because a group would
override the max delay on the crossing. The only paths from clk_fb to clk_ref are the Gray counts
into the first synchroniser stage, and they have a max delay of 800 ps (one clk_fb period) of data
path. All 20 of their endpoints are first-stage flops (rise_meta_q and fall_meta_q), as a
report_checks from clk_fb to clk_ref on the final database lists them. The one path the other way, rst_ni into the clk_fb reset synchroniser, is a false path. The
register bus and rst_ni have an input delay of 500 ps on clk_ref, and every output has an output
delay of 500 ps and a load of 2 fF. A derate of 0.95 early and 1.05 late applies at both corners.
There is no generated clock. check_setup in the final report lists no unconstrained endpoint,
no missing delay and no loop, and the flow bench fails when it lists anything.

### Results

All figures come from the routed logic, from the flow bench (`make flow`) on commit 3f3a79f. The
whole `.ci/run` of 54ccbef on a fresh clone printed the same slack, violations, area, cells and
power, and its layout fault left 471 violations.
The slack is the flow's own figure after detailed routing and extraction, with the derate.

| Figure | slow | fast | Flow bench |
|---|---|---|---|
| Worst setup slack | 0.137 ns | 0.304 ns | setup_slack_ns = 0.137 |
| Worst hold slack | 0.035 ns | 0.025 ns | hold_slack_ns = 0.025 |
| Violations after detailed routing | | | route_violations = 0 |
| Cells, fill and tap cells left out | | | cells = 2503 |
| Cell area, fill and tap cells left out | | | area_um2 = 318.3 |
| Power at the typical library | | | power_typical_uw = 676 |

The cells include 340 flops and 342 tie cells. The core is 954 um2 and the die 1229 um2, from the
flow's final metrics of the same run.

The power is OpenSTA's estimate with its default input activity on the constrained clocks, on
the parasitics that the flow extracted. It takes clk_fb at 1.25 GHz, while in lock clk_fb runs at
400 MHz. The bench took 8.9 minutes of CPU and 8.9 of wall time on one thread, 4.5 of them in the
detailed router.

doc/plots/logic_layout.png shows the routed block, M1 to M7, drawn by KLayout from the final GDS
by benches/plot_layout.py (`make layout-plot` after `make flow`).

The flow's `make lvs` fails as installed. Nothing here depends on it, and the layout is not
compared with the netlist.

The planted fault tests/faults/flow_route_one_pass.patch ends detailed routing after its first
pass (iteration 0), which leaves 471 violations, so the route row fails (`signoff sim
signoff/hueds.toml flow` on a patched copy of c4a62c1). The fault still goes through the whole
flow and takes 6.1 minutes, against 8.9 for the clean flow, because the route figure exists only
once the detailed router has run.
