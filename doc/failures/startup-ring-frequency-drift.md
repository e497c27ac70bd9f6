# Ring frequency drifts for 150 ns after it starts

In the startup bench at typical, every line that sets the ring's frequency (vsw, nflat, pctl and nbn) was within 1% of its
final value by 58 ns after pd fell. The ring itself started near 75 ns, at about 1000 MHz, and its frequency then fell
to 820 MHz at 200 ns and 817 MHz at 300 ns, with pctl and nbn constant to a few millivolts. A single kick at 45 ns, a
train of kicks from 15 ns, and an initial condition on stage 0 all gave the same drift. At the slow corner the ring only
starts near 100 ns, because nbn slews at about 12 mV/ns from the replica amplifier's tail into its compensation
capacitor and reaches its level only after 96 ns.

The figure startup.init_freq_error_pct (the ring's frequency over 8 periods from 65 ns after release, against the end of
the run) was 23.1% at typical, 72.4% at slow and 2.5% at fast, so it is not registered as a row yet. The cause of the
drift is not found. A mix of oscillation modes that decays slowly is suspected, because the drift does not follow any
bias line.
