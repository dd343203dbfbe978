# loop_filter failures

## Preset slower than 50 ns at ss_hot

With 24-fin level switches, the preset from 0.35 to 0.65 VDD took 56.7 ns to bring Cz within 1 mV of its level at ss_hot (transient of bias_gen and loop_filter, schematic). The level switches were doubled to 48 fins and the R bypass to 16 fins, and the same step now takes 40.8 ns at ss_hot. The off leakage into Cz stays under 1 nA at 125 C.

## Preset transition fails at 50 ps steps

The switch-over from vp35 to vp65 stopped with "timestep too small" at tt when the step limit was 50 ps. With a 10 ps limit (5 ps at ff_cold) the run completes. The loop runs at 2 ps steps and is not affected.
