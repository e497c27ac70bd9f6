# Floor sink under the output cascode broke monotonic tuning

With the floor sink placed under the same cascode as the fp-side pair, the OTA transfer bench reported monotonic = 0 at the typical corner. ictl fell from 18.35 uA to about 18.1 uA as fp - fn rose from -0.6 V towards -0.3 V, where the fp-side device is still off.

The cascode gate is stacked on the larger of fp and fn less a Vgs. On the low side of the sweep that is fn, which falls as fp - fn rises, so the shared drain node fell with it and the floor sink lost current through its own output conductance.

The floor sink now sits directly on ictl as a self-cascode (w=3.6u l=1u over a w=14.4u l=1u foot, both on the tail gate). Only the pair is under the cascode, and the transfer is monotonic at all three corners.
