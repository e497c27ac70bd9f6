# Ring stopped at the slow corner with longer source loads

To cut the stage's offset, the source loads were made 2 um by 0.6 um per side (four times the area of 1 um by 0.3 um,
with the same W/L), with the stage tail at 12 fingers against 8 pctl diode fingers. At typical the ring gave 807 MHz at
56 uA. At the slow corner it stood still at 55 uA, with both outputs of stage 0 at about 0.10 V. Source loads of
1.5 um by 0.45 um, or 2 um by 0.6 um beside a 0.9 um by 0.45 um diode, ran at 55 uA and stopped at 105 uA. With the
first-cut loads and the same tails, the ring ran at 1592 MHz at 105 uA there.

The longer loads leave the stage with too little gain at the crossing at the slow corner, as in the failure with the
strong source load. The first-cut loads are kept, and the spread they cause is counted in the ring sizing note.
