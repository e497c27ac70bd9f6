# Buffer turn-on pulls vcm down

When the vcm buffer turns on, the gate charge of its vcm input device is drawn from vcm, which is a high-impedance node (10 uA into 60 kohm). With a w=20u l=0.5u input the vcm node fell by 100 mV, and with the 150 uA tail it fell by about 150 mV at ss, recovering over 20 ns. The filter nodes followed it, so init took longer.

The input device is now short and wide (w=40u l=0.3u), so its inversion charge is small. The init bench measures the filter against the settled vcm, not the dipping one. A decoupling capacitor on vcm in the bias block would reduce the dip further.
