# charge_pump failures

## UP current collapses at the top of the range at ss_hot

With 32-fin output stacks and cascode gates from a diode at six times the cascode density, pump 1 at code 63 with x2 (about 52 uA) lost 7.4% of its UP current at 0.65 VDD in pump_match at ss_hot. At that density the mirror sits in moderate inversion, so the density ratio put 0.16 V across the mirror and left the cascode about 55 mV of the 0.23 V that the UP stack has there. Every stack was doubled to 64 output fins (about 1 uA per fin at the largest current) and the cascode bias ratio was cut to four, which brought the worst mismatch at ss_hot to 3.4% (schematic).

## DAC current per code drifts with the code

Without cascodes the DAC bit drains sit on gp, which moves by about 80 mV from code 8 to code 63 x2, and the per-code current changed by up to 6.8% at tt (pump_match, schematic). Each bit now has its own cascode on pb1, and the bias_gen reference is a full copy of one bit, which holds the code error to 1.7% at tt and 3.0% at ss_hot. The remaining error at ss_hot is the leakage of the bits that are off, which is largest at code 8.

## Low-leakage DAC switches break convergence at ff_cold

The DAC bit switches were tried as nmos_rvt to cut the off-bit leakage at 125 C. At ff_cold the nodes between an off rvt switch and its bit device are almost without conductance, and the operating point ended in NaN node voltages. The switches are nmos_lvt again and the leakage is accepted as code error.
