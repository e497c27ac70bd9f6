# The redrawn core misses the phase spacing at slow by more than before

`signoff sim signoff/ring.toml phase --corner slow_1p08V_0C` on the redrawn core gave 9.97 degrees at 798.7 MHz and
76.6 uA, against 7.21 degrees at 141.9 uA before the redraw, while typical (0.82 degrees) and fast (0.66 degrees) now
meet the 2 degree limit. The run keeps only its summary, so which spacing carries the error was not looked at. The
converters still carry more wire on their p side (tailp 15.9 fF against 13.1 fF on tailn), and at slow they run
closer to the rate they can follow (see `converter-top-frequency.md`). Both are candidates, and neither is fixed.
