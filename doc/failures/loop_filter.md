# loop_filter failures

## Preset slower than 50 ns at ss_hot

With 24-fin level switches, the preset from 0.35 to 0.65 VDD took 56.7 ns to bring Cz within 1 mV of its level at ss_hot (transient of bias_gen and loop_filter, schematic). The level switches were doubled to 48 fins, and the same step now takes 40.8 ns at ss_hot. The drift of Cz after release stays under 0.5 nA equivalent at every corner.

## R bypass above 500 Ohm

With 16 fins a side the R bypass gate measured about 0.83 kOhm at 0.65 VDD at ss_hot (operating point with 10 uA forced into vctrl, schematic). It now has 32 fins a side and measures about 0.43 kOhm there, while the level switches onto Cz measure 0.39 kOhm at most.

## Preset transition fails at 50 ps steps

The switch-over from vp35 to vp65 stopped with "timestep too small" at tt when the step limit was 50 ps. With a 10 ps limit (5 ps at ff_cold) the run completes. The loop runs at 2 ps steps and is not affected.
