# Bias block still waking up when init ended

At the slow corner the bias core reached 2% of its current 161 ns after pd fell, and vcm reached 1% of its final value
after 200 ns, so the filter could not be pre-charged during init.

Three things held the core back. The start-up leg's sense node was also the kick gate, so it rose slowly through the
weak pull-up and fell slowly as the core came up, and the kick faded out long before the core was near its current. The
NMOS cascode gate (ncasc) is fed by a copy of the core current, so it stayed near 0 V for about 40 ns after the kick and
the wide devices carried no current. The vcm and vsw string (60 kohm) and the gate loads on vcm gave a time constant of
about 15 ns.

The leg now squares its sense node with two small inverters, so it stays fully on until the core is near half its
current and then drops within a few nanoseconds. While it is on, it also lifts ncasc and the share loop's gate. The
kick device is smaller (w=1u), because the larger one overshot the core by 60%. The cascode diode that sets pcasc runs
at 5 uA instead of 2.5 uA, so it settles in a few nanoseconds after the leg lets go. The string runs at 20 uA through
half the resistance. In `signoff sim signoff/azolock.toml startup` at the slow corner the core now settles to 2% in
20 ns and vcm to 1% in 61 ns after pd falls.
