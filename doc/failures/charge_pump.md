# charge_pump failures

## UP current collapses at the top of the range at ss_hot

With 32-fin output stacks and cascode gates from a diode at six times the cascode density, pump 1 at code 63 with x2 (about 52 uA) lost 7.4% of its UP current at 0.65 VDD in pump_match at ss_hot. At that density the mirror sits in moderate inversion, so the density ratio put 0.16 V across the mirror and left the cascode about 55 mV of the 0.23 V that the UP stack has there. Every stack was doubled to 64 output fins (about 1 uA per fin at the largest current) and the cascode bias ratio was cut to four, which brought the worst mismatch at ss_hot to 3.4% (schematic).

## DAC current per code drifts with the code

Without cascodes the DAC bit drains sit on gp, which moves by about 80 mV from code 8 to code 63 x2, and the per-code current changed by up to 6.8% at tt (pump_match, schematic). Each bit now has its own cascode on pb1, and the bias_gen reference is a full copy of one bit, which holds the code error to 1.7% at tt and 3.0% at ss_hot. The remaining error at ss_hot is the leakage of the bits that are off, which is largest at code 8.

## Low-leakage DAC switches break convergence at ff_cold

The DAC bit switches were tried as nmos_rvt to cut the off-bit leakage at 125 C. At ff_cold the nodes between an off rvt switch and its bit device are almost without conductance, and the operating point ended in NaN node voltages. The switches are nmos_lvt again and the leakage is accepted as code error.

## Switched source nodes give the pumps a net UP charge

With R and V from identical paths and vctrl held at 0.5 VDD, pump 1 at code 15 delivered 0.68 fC of UP and 0.48 fC of DN charge per comparison at zero delay, against 0.29 fC for 7.5 uA over the 38 ps reset pulse (charge-balance run, tt, schematic). About three quarters of each comes after the pulse, because the open source switch leaves the mirror draining up_s and up_m (or charging dn_s and dn_m) through the cascode into out for the whole 1.25 ns, and the UP gate edge kicks up_s about 50 mV above VDD. The 0.19 fC difference is what the loop cancels by letting V lead R by 33 ps (loop, tt, N = 12, code 15, schematic). It is not fixed yet.

## DN switch gate driven without a buffer

The DN switch gate hangs straight on pump_logic, so dn1 peaks at 0.58 V while up1 reaches VDD. Two 4-fin inverters in front of it gave a full-swing gate but moved the net charge by less than 1% (charge-balance run, tt, schematic), since the recharge tails dominate, so they were not kept.

## Current steering lost most of the detector gain

With the mirror running all the time, an output switch at its drain and a dump switch to the opposite rail through a copy of the cascode, the net charge at zero delay fell to -0.02 fC per comparison. The charge slope fell to 0.0016 fC per ps, as if the pump gave 1.6 uA instead of 7.5 uA, and the zero crossing moved to +14 ps (detector_offset, tt, schematic). The node between the output switch and the cascode floats down between pulses, so a 40 ps pulse ends before the output current reaches 2 uA. The change was reverted. A steered pump needs its switches at the cascode drain and a buffer that holds the dump node at vctrl.

## Output switch opening before the dump switch closed

In the first steered version the UP output switch opened one inverter before its dump switch closed. The mirror had no path for a few picoseconds, and the gate edge kicked up_m to 0.75 V and sent a 37 uA spike into out (charge-balance run, tt, schematic). Driving each dump switch one inverter ahead of its output switch removed the spike.
