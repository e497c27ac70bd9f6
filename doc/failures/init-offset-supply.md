# Pre-charge level rises with avdd

After init the filter nodes sit 10 mV below vcm at ss, 1.08 V, 1 mV above at typical and 12 mV above at ff, 1.32 V. A typical run at 1.32 V gives 7 mV, so most of the error follows the supply (about 55 mV per volt), not the process.

The vcm input's drain sits at avdd minus one PMOS Vgs, while each leg's NMOS drain is at vcm, and each leg's PMOS output has avdd minus vcm across it while the mirror diode has only its Vgs. A 1.3 kohm resistor moves the input's drain down to centre the error at typical, but it cannot follow the supply.

This is still open. A cascode on the mirror outputs, or a level that tracks avdd in place of the resistor, are the next things to try. The offset is common mode only, so the CMFB removes it once the pump runs.
