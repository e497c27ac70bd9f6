# Ring frequency fell with avdd at the slow corner

In the ring supply bench at the slow corner, a 30 mV step on avdd moved the ring by -101 MHz/V at 800 MHz, against
+111 MHz/V at typical. The ring's high level at speed was only 0.27 to 0.33 V there, well under vsw, so the swing was
set by the headroom of the stage tails and not by the replica. A higher avdd gave the tails more room, the swing grew
and the frequency fell.

The stage tails were widened from 10 to 14 fingers, with the pctl diode at 10 fingers in place of 7 and the replica
tail at 7, so the mirror ratio stays near 1.4 and the current density falls by 30%. The same bench then gave
-30 MHz/V at the slow corner. pctl now carries about 1.5 pF against 1.1 pF, and its pole with the diode moved from 48 MHz
to 41 MHz at typical.
