# With the lighter ring the converters stop following above about 950 MHz at slow

After the wiring was cut, the extracted ring with an ideal control current ran at 956 MHz at 100 uA at
ss, 1.08 V, 0 C, but ph0 showed no edges to count, so a sweep that reads only ph0 gave no frequency. The stage outputs
kept swinging about 0.35 V, and the converter output settled at mid-rail after the first few nanoseconds. The
converters cannot follow the ring that fast at slow, while at typical they still follow at 1202 MHz (140 uA) and stop
by 1436 MHz (200 uA). The core phase bench runs at 800 MHz, which lies below both limits.

The scratch sweep now also measures the ring at the crossings of outp0 and outn0. The converter's own limit is not
changed, and it bounds the top of the tuning range at slow.

A wider first pull-up was tried on the redrawn core with the same scratch sweep, counting ph0. At 0.8 um the
converters followed to 1034 MHz (120 uA) at slow but stopped above 972 MHz at fast (112 uA), and at 1.2 um they followed
to 1101 MHz (160 uA) at slow but stopped at 112 uA at fast, where the 0.4 um pull-up follows to 1331 MHz (170 uA). The
pull-up sets the first inverter's trip point inside the comparator's reduced swing, so no one width serves both
corners. Wider converter tails (36 and 48 um against 24 um) did not move the slow limit, and neither did a wider
pull-down beside the 0.8 um pull-up (1.5 and 2 um, 0.3 um long), which keeps the trip point low. At 0.6 um the
converters follow to 956 MHz (100 uA) at slow, 1331 MHz (170 uA) at fast and 1368 MHz (175 uA) at typical, so 0.6 um
is drawn. Above about 1 GHz at slow the pins still stop, so the forced top at slow shows no frequency, and the
converter's comparator stays an open item.
