# out_buffer failures

## Duty error of 2.9% at ss_hot

A three-stage inverting buffer (2, 6 and 20/18 fins) moved the duty of its 4.8 GHz input by 2.4% at ss_hot, because the odd stage leaves one rise-fall difference uncancelled and the pmos loses more strength than the nmos at 125 C (clock_dev, ss_hot, schematic). The buffer now has four stages, so the rise and fall differences cancel in pairs, and its last pmos is 30 fins against 28 for the nmos.
