# Cascoded bias feeds delayed vcm past init

The second attempt on supply rejection cascoded the feeds of the bias core's cascode gates and lengthened its cascodes.
The oscillator's static sensitivity to avdd fell from 276 to 145 MHz/V at typical. In the release run at typical, vcm
then stayed below 0.04 V until about 80 ns after pd fell and reached 0.51 V only at 100 ns, after init had ended at
74 ns. The filter was not pre-charged, the loop started from 0 V, and the worst reference-period error from 400 to
500 ns was 7.1% against 0.5%. At the slow corner the same change pushed the replica's start-up to 216 ns against
the 200 ns row, because vsw settled only after 235 ns.

The new feed cascodes take their gates from the same cascode levels that they feed, so the core needs another loop to
come up before its outputs move, and the start-up leg does not kick that loop.

The change was taken back in full, together with the OTA's output cascode, because the held run did not improve with it
(0.83% against 0.81% before) and release_lock at typical must hold. The cascoded OTA is kept in the history as the
supply-rejection attempt, and a faster bias start-up must come before it returns.
