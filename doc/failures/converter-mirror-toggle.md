# Pins stopped toggling at the slow corner with a larger converter mirror

The converter mirror was made 2 um by 0.6 um (four times the area of 1 um by 0.3 um), because its offset leads the
converters' share of the phase spread. At typical the chain from the ring crossing to ph0 grew from 260 ps to 330 ps.
At the slow corner with ictl at 105 uA the ring ran at about 1.6 GHz with a 0.32 V swing, but ph0 did not toggle.

The mirror's gate capacitance slows the comparator's internal node, so on the small slow-corner swing the output no
longer crosses the first inverter's threshold within half a period. The first-cut mirror is kept. A 1.4 um by 0.42 um
mirror left the pin spread unchanged over 20 instances, so a larger mirror alone does not pay.
