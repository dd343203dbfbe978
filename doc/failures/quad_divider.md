# quad_divider failures

## Operating point fails with two latches in the deck

The release deck at tt stopped before the transient because gmin stepping, source stepping and the transient operating point all failed. A latch pair has several valid DC states, and Newton wandered between them. The clock benches now ramp the supply from zero over 200 ps, so the operating point is the trivial all-zero state and the latches settle into a state during the ramp. The reference dividers reach their normal sequence within the first 5 ns.

## Recovered gmin warnings stop the runner

At ss_hot, ngspice prints "Warning: singular matrix" during dynamic gmin stepping even when the step completes, and model/ngspice.py treats any "singular matrix" line as fatal. The supply ramp above avoids gmin stepping altogether, so no warning is printed.
