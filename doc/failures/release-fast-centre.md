# Oscillator centre far above 800 MHz at the fast corner

In the release run at fast_1p32V_100C the ring started near 1.2 to 1.4 GHz after init, and the loop settled with fp minus
fn near -0.37 V, where the OTA is almost fully steered. The worst reference-period error from 400 to 500 ns was 1.2%,
because the loop gain is low that close to the end of the range.

The OTA's tails, its floor sink and the charge pump are mirrors of nbias, which is the constant-gm current. That current is
about 20 uA at the fast corner against 10 uA at typical, because it rises with temperature as well as with the process. The
control current at fp = fn, and with it the ring's frequency, follows it. The ring itself gives 789 MHz at 56 uA at the fast
corner, so the ring is not the cause.

This is still open. The OTA's tails and floor want a current that is flat with temperature, like the one that sets vcm and
vsw, so that fp = fn stays near 800 MHz at every corner.
