# Replica loop without gain at the fast corner at the OTA floor

The replica loop-gain bench was run at 7 uA, the OTA's floor, as well as over its usual currents. At the fast corner
the loop gain never reached one at 7 uA, with nbn at 0.26 V, so the replica does not regulate the swing there. At 7 uA
the margin was 88 degrees at typical and 68 degrees at the slow corner, and from 16 uA to 105 uA it was at least
55 degrees at every corner.

At 7 uA the replica's half stage carries about 5 uA, and the amplifier cannot hold nbn low enough for it at the fast
corner. The cause inside the amplifier was not run down. The ring still runs there (119 MHz in the tuning bench), with its swing set
by the loads alone. This is not fixed. The bench's sweep stays at 16, 56 and 105 uA.
