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

## Fix: a faster comparator and a keeper between the two sides (2026-12-24)

A converter alone, driven by a 0.2 V-centred sine of 0.19 V amplitude and loaded with the extracted wire of its
comparator output (5.5 fF), first inverter (3.8 fF) and mirror (4 fF), reproduced the fault at ss, 1.08 V, 0 C: the
comparator output ran as a triangle from 0.08 to 0.78 V, the first inverter tripped near 0.3 V, so bufp was high for a
third of each period, and at 1.4 GHz the pin no longer fell. The triangle's amplitude, not its centre, was the limit:
a weak resistive feedback around the first inverter, which pins the triangle's centre to the trip point, did not help
(0.15 um NMOS of 0.3 to 4 um length, gated by a local pd inverter), because the comparator's source and sink paths have
different delays. What helped, with the alone bench at ss and ff:

| Change | Pin at ss, 1.6 GHz | Pin at ff, 2 GHz |
|---|---|---|
| first cut (24 um tails, 1/0.3 first pull-down, 1.5/0.5 second inverter) | stops at 1.4 GHz | follows |
| 0.5/0.13 first pull-down, 2/1 second inverter | stops at 1.2 GHz (trip too high) | |
| 36 um tails, 1/0.13 mirror, cross-coupled keeper | duty 0.78 | duty 0.47 |
| 36 um tails, 0.8/0.13 pull-up, 0.5/0.13 pull-down, 2/0.8 second inverter, keeper | duty 0.49 | duty 0.39 |

The last row is drawn: each tail is 36 um (60 uA, six pbias units), the first inverter is 0.8/0.13 over 0.5/0.13, the
second 2/0.13 over 0.8/0.13, the mirror keeps 1/0.3 for matching, and a keeper of two minimum inverters (0.3/0.13 over
0.15/0.13) cross-couples bufp and bufn, so the later side follows the crossing of outp and outn. On the extracted ring
with an ideal control current (scratch sweep, not committed) ph0 now follows the ring to its top at ss (1094 MHz at
200 uA, and 1039 MHz at 900 uA, where the tail runs out of range) and to 1441 MHz at 200 uA at ff, where the previous
converter stopped at 200 uA at ff and above 100 uA at ss. The core phase bench (`signoff sim signoff/ring.toml phase`,
extracted core) gives 1.29, 1.38 and 0.98 degrees at slow, typical and fast, at 80.5, 88.6 and 92.0 uA for 800 MHz.
bench/converter.sp keeps the alone run as a design bench (schematic, without the internal wire).
