# With the lighter ring the converters stop following above about 950 MHz at slow

After the wiring was cut, the extracted ring with an ideal control current ran at 956 MHz at 100 uA at
ss, 1.08 V, 0 C, but ph0 showed no edges to count, so a sweep that reads only ph0 gave no frequency. The stage outputs
kept swinging about 0.35 V, and the converter output settled at mid-rail after the first few nanoseconds. The
converters cannot follow the ring that fast at slow, while at typical they still follow at 1202 MHz (140 uA) and stop
by 1436 MHz (200 uA). The core phase bench runs at 800 MHz, which lies below both limits.

The scratch sweep now also measures the ring at the crossings of outp0 and outn0. The converter's own limit is not
changed, and it bounds the top of the tuning range at slow.
