# Floor cascode on fp and fn broke the transfer again

To cut the floor sink's share of the supply sensitivity, its cascode was split into two halves gated by fp and fn. The
OTA transfer bench then reported monotonic = 0 at the typical and fast corners. The cascode's source follows the higher
of fp and fn, which is fn at the low end of the range, and it falls as fp - fn rises. The floor device lost current through
its output conductance faster than the pair gained it.

A self-cascode on the tail gate kept the transfer monotonic but made the supply sensitivity worse (44 MHz/V against
21 MHz/V for the OTA alone at typical). The floor's cascode now takes its gate from vcm, which is fixed, so its source
sits near the pair's sources and does not move with the inputs. The transfer is monotonic at all three corners.
