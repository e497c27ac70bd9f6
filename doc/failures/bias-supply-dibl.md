# Bias core current moved with avdd

The first constant-gm core (w=2u l=1u devices, no cascodes) moved its current by 12% between avdd of 1.08 V and 1.32 V at the typical corner, and vcm moved with it by 44 mV.

The wide K = 4 devices ran in weak inversion with only about 80 mV across the degeneration resistor. Drain-induced barrier lowering changed their threshold by a few millivolts as the drain followed avdd, and the core turns that into a large current change.

The core devices were lengthened to l=2u and both non-diode sides were cascoded. The NMOS cascode gate sits on a diode of the core's density plus an rppd drop, so it tracks ncore over temperature. The current now moves about 3% over the same supply range.
