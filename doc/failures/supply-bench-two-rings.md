# Supply bench found no operating point at the slow corner

The supply bench holds a second ring, fed by an ideal current at the oscillator's control current, so that it can print
the ring's own sensitivity beside the control current's. At slow_1p08V_0C neither the operating point nor the
transient's operating point converged with both rings in the deck (gmin stepping, source stepping and the transient
ramp all failed). With the second ring removed the same deck converged. A 10 Mohm shunt on the ideal current, a current
that follows avdd below 0.4 V, and larger iteration limits did not help.

This is still open. The typical and fast corners converge and print both figures.
