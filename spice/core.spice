* Azolock analog core

.subckt core avdd avss pd up upb dn dnb init initb force_hi force_lo ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11

* references
xbias avdd avss pd nbias pbias nflat vcm vsw bias

* pump, filter and common-mode loop
xpump avdd avss pd up upb dn dnb cmctl nflat pbias fp fn chargepump
xfilter avdd avss pd init initb force_hi force_lo vcm nbias fp fn filter
xcmfb avdd avss pd fp fn vcm nbias cmctl cmfb

* oscillator
xvco avdd avss pd fp fn vcm vsw nbias nflat pbias ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 vco

.ends core
