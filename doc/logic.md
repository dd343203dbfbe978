# Control logic

The control logic (rtl/hueds_ctrl.sv) is not built yet. It will hold the start-up sequencer,
the band search, the gain fit and trim, lock and loss-of-lock detection and the register
block, on clk_ref, with clk_fb counted in its own domain. Until it exists, the loop benches
drive its outputs as DC levels at the pins of hueds_core.

## Rules it must keep

These rules come from cases worked through the plan. Each will be a case of the logic bench.

- The lock detector carries the difference between the clk_fb count and the reference count
  across windows without clearing it. Lock is dropped when that running difference moves by
  two, so a 0.5% frequency error (one slip in 200 cycles) is seen within 400 cycles.
- Lock is declared after four windows of 32 cycles in which the running difference does not
  move and no overlap pulse arrives.
- vctrl and the Cz node are preset to 0.5 VDD before every release of the feedback divider,
  retries included, so that the loop never closes from the 0.35 or 0.65 VDD gain-fit points.
- The delay from the release of fb_reset to the enable of the last PFD is fixed, and short
  enough that the worst frequency error at release cannot carry V0 more than 2.5 ns from
  R0 before every PFD is enabled.
- An overlap pulse is treated as loss of lock. The logic disables the PFDs, presets the
  filter and closes the loop again.
- The band search keeps the band that holds the target with the most room to either end of the
  control range, not the band whose middle lies nearest the target. A band chosen nearest its
  middle can leave the target close to one end, and a later temperature change then pushes it
  out. The model's rule is linear.headroom_band, and the osc bench's tracking_margin row holds
  the band it picks over the whole temperature range.

## Gain fit and trim

The gain fit counts clk_fb at 0.35 and 0.65 VDD, as planned. The ring's local gain still departs
from that mean by up to 21 to 25% over the control range (ring_slope, on signoff/pending), but
the bend is mild enough that the model's bandwidth at both edges of the window the band search
can leave stays inside 10 to 20 MHz, so the fit levels
stay where they are and the preset levels of
loop_filter do not move. The trim constant is code 30 at a count difference that stands for
8.4 GHz/V at N = 10 (model/linear.py, CODE_NOMINAL and KVCO_NOMINAL). It was set from the model
with the pumps' pulse gain, read in the same windows as the loop bench reads it, so that the
bandwidth after trim sits near 14 MHz over the corners: 14.6 to 15.0 MHz at tt, 12.2 to 13.5 MHz at
ss_hot and 15.5 to 16.1 MHz at ff_cold at the natural lock points, and 10.8 to 16.1 MHz at the
window edges (make fit on ed4aa01, model fitted to the schematic blocks).