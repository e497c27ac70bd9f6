# Phase spacing spread of 6 to 11 degrees under mismatch

In a 9-sample mismatch run at typical, the converter pins were 5.7 to 11.3 degrees from their 30-degree spacing, against the 2-degree limit. The ring itself, measured at the differential zero crossings of the stage outputs, was 2.2 to 7.4 degrees off, and the converter delays from crossing to pin spread by 13 to 31 ps within one sample.

The timing error of every crossing is an offset divided by the ring's differential slew, which is only about 2.4 mV/ps at 800 MHz with the 0.5 V swing, so 1 mV of offset costs about 0.12 degree. Runs with the mismatch switched off in parts of the stage showed that the small NMOS loads (0.6/0.3 diode, 1/0.3 source) cause most of the ring's share. In the converter, a larger mirror and first inverter (2/0.6 mirror, 2/0.3 NMOS) left the pin spread unchanged and slowed the chain from about 260 ps to about 345 ps, so the 2/0.13 input pair is taken to be the main source.

A larger input pair or a longer source load puts their gate or channel capacitance on the ring node, and the ring slows sharply. A 4/0.2 converter pair dropped the ring from 835 to 498 MHz at 58 uA, a 6/0.18 stage pair gave 590 MHz and a 3/0.9 source load gave 630 MHz (808 MHz before, at 56 uA). The diode load costs less, because it carries little of the output's charge (0.9/0.45 cost 4%). A 1.2/0.6 diode lowered the ring's spread to 1.8 to 5.6 degrees in 6 samples, but it gave 744 MHz at 56 uA and only 1224 MHz at 96 uA at typical, below the 1400 MHz the tuning range needs, so it was not kept. One shared 4/0.13 pair with NMOS diode loads and mirrored output stages for both pins took less from the ring (958 MHz at 58 uA), but its chain was 392 ps because every internal node runs at 20 uA. The limit needs a converter with low input capacitance and low input offset together, for example one shared, larger pair for both outputs with a fast load, paid for by more ring current.
