* Azolock controlled oscillator

.subckt vco avdd avss pd fp fn vcm vsw nbias nflat pbias ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11

* control current, sunk straight from the replica diode
xota avdd avss pd fp fn vcm nflat pctl ota

* replica bias, ring and converters
xring avdd avss pd pctl vsw nbias pbias ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ring

.ends vco
