# Ring stopped at the slow corner with a strong source load

With a source load of 2 um per side (against a 0.6 um diode), the ring sat still at the slow corner with ictl at 96 uA. Both outputs rested at 93 mV, the balanced point of the stage.

The replica drove nbn to 0.73 V to carry the large tail current, so at the crossing each source load was deep in triode. Its conductance matched the gm of the input pair, and the small-signal loop gain of the ring fell below one.

The source load was halved to 1 um per side (0.5 um in the replica). nbn now sits higher, each load stays in saturation over more of the swing, and the ring runs at 96 uA at the slow corner (1439 MHz in the schematic tuning run).
