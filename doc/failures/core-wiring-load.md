# The drawn core carries far more wire than the schematic estimate

The schematic benches carry an estimated 4 fF of wire on each ring node and 3 fF on each phase pin. Magic's extraction
of the drawn core gives about 24 to 26 fF from each stage output to ground and quiet nets, plus about 8 fF between outp
and outn of the same stage, which counts twice because the two swing in antiphase. About 17 fF of it lies in the stage
itself (interleaved loads and pair, the channels and the full-height output jumpers), about 6 to 7 fF in the
converter inputs and 7 fF in the next stage's inputs. A first drawing with complementary jumpers and tracks side by
side had 30 fF between outp and outn, and the empty tracks and wider jumper spacing took that down to 3 to 8 fF.

As a result the extracted ring needs about twice the control current of the schematic for 800 MHz: 122.9 uA at
typ_1p20V_25C and 141.9 uA at slow_1p08V_0C in the core phase bench, against 56 uA as the schematic's starting point.
The core was then redrawn for less wire on the ring nodes. Diode gates are tied to their drains in metal1, the rows
end beside the output jumpers, the input jumpers stop at the pair's gate channel, both pairs have their gates toward
their inputs, complementary tracks and jumpers stand further apart, and supply and tail tracks lie next to their rows.
The extraction now gives 17.2 to 18.0 fF on each stage output, 3.9 to 4.1 fF of it between outp and outn, and the
core phase bench needs 84.1 uA for 800 MHz at typ_1p20V_25C. That is still about four times the estimate, mostly in
the rows themselves and in the converter inputs. The tuning range, the supply current and the replica loop were sized
with the 4 fF estimate and have not been checked against the redrawn core.
