# The redrawn core misses the phase spacing at slow by more than before

`signoff sim signoff/ring.toml phase --corner slow_1p08V_0C` on the redrawn core gave 9.97 degrees at 798.7 MHz and
76.6 uA, against 7.21 degrees at 141.9 uA before the redraw, while typical (0.82 degrees) and fast (0.66 degrees) now
meet the 2 degree limit. The run keeps only its summary, so which spacing carries the error was not looked at. The
converters still carry more wire on their p side (tailp 15.9 fF against 13.1 fF on tailn), and at slow they run
closer to the rate they can follow (see `converter-top-frequency.md`). Both are candidates, and neither is fixed.

The phase bench on the models configuration then showed the pattern: ph6 to ph11 came about 35 ps early against ph0
to ph5 (10.5 degrees at slow). Widening the converters' first pull-up from 0.4 to 0.6 um, which lifts the rate they
follow at slow from about 850 to about 950 MHz, brought the slow spacing to 1.79 degrees in the phase bench and 1.73
degrees in the core phase bench (`signoff sim`, 2026-12-23), so the converters running near their limit was the cause.
