# The drawn core carries far more wire than the schematic estimate

The schematic benches carry an estimated 4 fF of wire on each ring node and 3 fF on each phase pin. Magic's extraction
of the drawn core gives about 24 to 26 fF from each stage output to ground and quiet nets, plus about 8 fF between outp
and outn of the same stage, which counts twice because the two swing in antiphase. About 17 fF of it lies in the stage
itself (interleaved loads and pair, the channels and the full-height output jumpers), about 6 to 7 fF in the
converter inputs and 7 fF in the next stage's inputs. A first drawing with complementary jumpers and tracks side by
side had 30 fF between outp and outn, and the empty tracks and wider jumper spacing took that down to 3 to 8 fF.

As a result the extracted ring needs about twice the control current of the schematic for 800 MHz: 122.9 uA at
typ_1p20V_25C and 141.9 uA at slow_1p08V_0C in the core phase bench, against 56 uA as the schematic's starting point.
This is not fixed yet. It bears on the tuning range, the supply current and the replica loop, which were sized with
the 4 fF estimate.
