# Charge pump sinks lose current at the bottom of the range

A plain sg13_lv_nmos sink mirrored from nbias (w=2u l=1u) carried 9.5 uA at 0.35 V and 10.45 uA at 0.6 V at ss, 1.08 V, 0 C. Even at l=4u the sink moved 12% between 0.35 V and 0.85 V. With the pump's fp and fn at opposite ends of the range, the up and dn currents differed by about 9%.

The cause is the low output resistance of the kit's NMOS at every length, which makes the sink current follow the filter voltage.

Each sink is now a self-biased cascode. The reference stack (a cascode diode over a foot device, both gates on one node) puts the foot near 0.13 V, so the sink stays in saturation down to about 0.25 V. The sources are long PMOS devices (l=4u) fed from their own diode. The pump bench shows up and dn matched within 1.3% at typical and 3% at ss over the 0.35 V to 0.85 V range.
