# The converters' bias was low and slow at the slow corner

With the faster converter drawn, the tuning bench at slow still lost ph0 at fp - fn = +0.3 V, although the extracted
ring with an ideal control current and the bench's stand-in bias (10 uA into one 6/1 PMOS) kept ph0 running at every
control current up to 900 uA. A copy of that tuning run, saving the converter's nodes, showed the ring running at
1045 MHz with the converter's comparator output never falling far enough, and pbias at 0.523 V, which gives 6.4 uA per
unit device at ss and 0 C instead of 10 uA. The startup bench, which now prints pbias's settling time and final value,
gave 313 ns to settle within 1% of its gate drive and 0.520 V at 400 ns at slow.

Two causes. pbias was a unit diode fed by a 1:1 copy of the bias core, whose current falls at 0 C. And the twelve
comparator tails (36/1 each, about 430 um2 of gate and 4 pF) hung on that one diode, whose transconductance at
6.4 uA sets a time constant of over 100 ns, far from the 12 MHz that the architecture asks of every bias line.

Fix: pbias is fed by four copies of nflat (8/1, two fingers, so 40 uA that is flat over temperature) through the same
cascode, into a four-unit diode (24/1). Each unit device still carries 10 uA at typical, so the stand-in of the leaf
benches still holds.
