# Filter not pre-charged at the slow corner

In the release run at slow_1p08V_0C the filter nodes stayed at 0 V through the whole init window, and the loop was still
far from lock at 500 ns (worst reference-period error 67%). The run at typical locked, with fp and fn pre-charged to vcm.

The bias block settles too slowly at the slow corner. Its core current reaches 2% of its final value 156 ns after pd falls,
and vcm about 178 ns after, while init runs from about 14 ns to 74 ns after the fall. The init buffer's tail is an nbias
mirror and its input is vcm, so at the slow corner it has neither current nor a target during init. After init, the
common mode can only rise through the pump's pulses, so the filter climbs from 0 V at a few millivolts per reference cycle.

This is still open. The bias must settle within the synchroniser's 20 ns, either with a start-up leg that stays on until the
core is within a few percent or with a faster core, before the corners can close.
