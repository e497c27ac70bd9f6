# Control current followed avdd through the OTA output

With fp and fn held at vcm, a 30 mV step on avdd moved ictl by 0.94% at the typical corner, and the oscillator moved by 276 MHz/V against the 100 MHz/V target. The ring with an ideal ictl moved far less.

The fp-side pair drain and the floor sink both sat on pctl, one PMOS Vgs below avdd, so their drain voltage followed every avdd step 1:1. Drain-induced barrier lowering in the l=0.5u pair and the l=1u floor sink turned that into current. The bias core added about 0.45% of its own, because the feeds of its cascode gates were plain mirrors whose drains also followed avdd.

The pair drain now sits under a wide NMOS cascode (w=48u l=0.5u). Its gate is stacked on a copy of the pair's source level (two followers on fp and fn), so the pair keeps about 0.1 V of drain-source voltage at every corner and fp - fn. The floor sink is a self-cascode (a four times wider foot device under it) sitting directly on ictl. In the bias block the cascode-gate feeds are cascoded too, and the NMOS cascodes are longer.
