# feedback_divider failures

## Divide by 10 and 12 counted 8 and 10 at 11 GHz

The first flop A had its ck pmos at the supply end of the select stack. While ck was high, c fell and the inner stack nodes shared their charge onto xa, which rose to about 0.32 V and let a rise one cycle early (clock_dev, tt, schematic). The ck pmos now sits next to xa, so the inner nodes cannot reach it while ck is high, and every N counts right up to the top of the 20 GHz search grid at all three corners.

## Divide by 12 woke up as divide by 4

Without a reset pulse the three-flop Johnson counter can start in its 2-cycle (a = 1010...), and N = 12 then ran at 4. The loop deck holds fb_reset low from time zero, so this would have shown up there. Flop A now also takes bb.ab, which sends the 010 state to 001 and leaves the normal sequence unchanged, so N = 12 starts up by itself.

## fb duty error 9 ps and skew 13 ps

The toggle latch pulls one side down quickly and lets its keeper pmos raise the other side later, so fb = not tb rose early and fell late. A 1-fin cross-coupled pair behind 4-fin output inverters was too weak to average the two sides (clock_dev, tt, schematic). The latch keepers are now 2 fins and the output pair uses 6-fin drivers with a 6-fin cross-coupled pair, which gives 0.8 ps duty error and 1.0 ps skew with 1 fF of clk_fb load on fb only.
