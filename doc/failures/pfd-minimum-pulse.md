# PFD minimum pulse longer than 250 ps

With ref and fb aligned, the shortest up and dn pulses measured 392 ps at typical, 622 ps at slow and 288 ps at fast. The target window is 150 to 250 ps at every corner.

The pulse is set by the reset path: the NOR of (up and dn) with rst, then RESET_B to Q in sg13g2_dfrbp_1. The flop's reset-to-Q delay alone is above 250 ps at typical. Removing the delay buffer and folding the AND and NOR into one sg13g2_a21oi_1 shortened the pulse from 474 ps to 392 ps. sg13g2_dfrbp_2 gave the same figure.

No stdcell version meets the window at the slow corner. The window can be reached only by widening it or by a faster reset path than the kit's flops provide.
