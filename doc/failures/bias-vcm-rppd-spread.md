# vcm followed the rppd corner once the loads left triode

With pcasc lowered so that the bias block's PMOS loads work in saturation, vcm came out at 0.624 V at typical,
0.683 V at the slow corner and 0.573 V at the fast corner.

The level current was the same mix as nflat, which is flat with temperature and nearly flat over the corners (10.8 to
11.1 uA). Through the rppd string vcm then moved with the resistor corner. Before the change, the level current's loads
were in triode at the slow corner and happened to cut the current there by about the resistor spread.

The level current now takes about 1.6 times more of the constant-gm part and 0.82 times the share part. The
constant-gm current times a resistance falls at the wcs corner and rises at the bcs corner, which offsets the string. vcm
is 0.589 V at typical, 0.611 V at the slow corner and 0.605 V at the fast corner. nflat keeps the original mix.
