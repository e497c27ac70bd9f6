# Converter chain is about three times slower than planned

The chain from the ring crossing to the phase pin takes 240 to 330 ps in the schematic, against the 80 ps planned for the slow corner.

The ring swing at speed is only 0.3 to 0.43 V, with a common mode near 0.2 V, so the PMOS comparator pair is never fully steered. Its mirror-loaded output integrates the small differential current from its low rail up to the first inverter's threshold (about 0.6 V at the slow corner), which alone takes 100 to 150 ps. A skewed mirror (2:1) and skewed inverters were tried to trip earlier, but the comparator output then no longer fell below the threshold and the pins stopped toggling.

The first cut keeps a 1:1 mirror, a 2 um input pair and 40 uA tails, which toggle up to 1.8 GHz at every corner in the stand-alone converter run. The delay target is not met. A larger ring swing or a comparator whose output rests near the inverter threshold is needed to approach it.
