# The redrawn core first failed the kit's DRC at the diode ties and the outp riser

The first metal1 tie from a diode's gate to its drain was a 0.2 um bar beside the generator's 0.26 um contact column,
which left notches under 0.18 um (M1.b). Without its strap, the metal2 patch that the generator puts on the gate
contact was also under the 0.144 um² minimum area (M2.d). The tie now runs as wide as the contact column and as tall
as the gate pad, and a 0.4 um square of metal2 is painted over the gate contact.

With the outp riser 3.0 um outside the lower jumper, it stood against the next stage's inp jumper (M4.b), so the
riser was moved in to 2.4 um. Its knee first had the via3 of the last outp track at a corner of a 0.2 um wire (M4.c1).
The knee is now 0.3 um wide and the lower jumper ends 0.15 um past the via.
