# Pump common mode drifted across corners

With the sources referred to nbias through a long PMOS diode and the sinks referred to pbias, the common mode that the CMFB settled on moved from 0.52 V to 0.56 V across corners, and Icp read 27 uA at typical.

The nbias unit that feeds the source diode runs at a drain level of avdd minus one PMOS Vgs, well above its own diode's Vds, so it gives 7% more current at typical and 12% more at ff. The sinks did not see that error, so the CM trim had to make up the difference.

The sink reference is now a copy of the source diode, so sources and sinks share one error, and the trim device was resized to centre the common mode. The source devices were scaled to give 25 uA at typical. Icp is 23.1, 25.0 and 26.7 uA at ss, typical and ff, and the common mode sits within 30 mV of vcm at every corner.
