# Release at the slow corner runs to the top of the range

With the faster bias wake-up, the release run at slow_1p08V_0C pre-charged the filter (fp and fn at 0.607 V against a
vcm of 0.611 V, 60 ns after pd fell), but the loop then ran the wrong way. The reference-period frequency was about
1170 MHz just after rst fell and rose to 1481 MHz by 500 ns, with fp - fn still rising. The worst error from 400 to
500 ns was 85.5%.

At the slow corner the ring gives about 1000 MHz at fp = fn (tuning bench), because it runs about 25% faster than at
typical for the same control current. A loop that runs up while the ring is already too fast suggests that the clock
path from ph0 to the divider misses edges above about 1.1 GHz at this corner. That was not checked with a bench.

This is still open. The ring's frequency per control current at the slow corner must come down to the typical value, so
that fp = fn gives about 800 MHz there as well.
