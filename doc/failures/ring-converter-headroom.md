# Pins stopped toggling at the slow corner at high control current

At the slow corner with ictl at 96 uA, the ring ran but ph0 did not toggle. The ring swing had fallen to 0.34 V near 1.3 GHz, and the converter with a 1 um input pair could not steer enough current to cross the first inverter's threshold in half a period.

The converter input pair was widened to 2 um and the pin driver was made lighter (1.5 um PMOS, 0.5 um NMOS), so the first inverter sees less load. The pins now toggle at 1439 MHz at the slow corner. The wider pair adds gate load on the ring, which was recovered by raising the tail mirror ratio from 10/8 to 10/7.
