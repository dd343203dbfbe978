# quad_divider failures

## Operating point fails with two latches in the deck

The release deck at tt stopped before the transient because gmin stepping, source stepping and the transient operating point all failed. A latch pair has several valid DC states, and Newton wandered between them. The clock benches now ramp the supply from zero over 200 ps, so the operating point is the trivial all-zero state and the latches settle into a state during the ramp. The reference divider is in its normal sequence before the measurement window opens at 3.75 ns.

## Recovered gmin warnings stop the runner

At ss_hot, ngspice prints "Warning: singular matrix" during dynamic gmin stepping even when the step completes, and model/ngspice.py treats any "singular matrix" line as fatal. The supply ramp above avoids gmin stepping altogether, so no warning is printed.

## delvtrand guard nearly tripped at full gate drive

The mismatch bench first checked that delvtrand=0.05 moves the drain current of a 1-fin device by over 10% with the gate at VDD. It moved it by only 10.6% (quad_skew, tt, schematic), because the device is deep in strong inversion there, so the guard would have failed at some corner for the wrong reason. The check now biases the gate at VDD/2, where the same offset moves the current by over 50% (quad_skew, ss_hot, schematic). Note that a positive delvtrand raises the current of both device types in this model.

## Feedback spacings of 13 ps in 8 of 30 seeds at ss_hot

The first mismatch run at ss_hot gave 22 ps for the feedback divider while the reference divider gave 3.9 ps (quad_skew, ss_hot, schematic). In the bad seeds the first V0 edge sat at 1.35 ns, right after the window opened at 1.2 ns, and the feedback path was still in its first period after power-up, so the spacing was measured on a start-up edge. The window now opens at 3 ns. That run has not yet been repeated.
