* Twelve-phase ring

.subckt ring avdd avss pd pctl vsw nbias pbias ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11

* replica bias
xreplica avdd avss pd pctl vsw nbias nbn replica

* six stages, closed crossed so outp of stage k rises at k x 30 degrees
xstage0 avdd avss outn5 outp5 pctl nbn outp0 outn0 stage
xstage1 avdd avss outp0 outn0 pctl nbn outp1 outn1 stage
xstage2 avdd avss outp1 outn1 pctl nbn outp2 outn2 stage
xstage3 avdd avss outp2 outn2 pctl nbn outp3 outn3 stage
xstage4 avdd avss outp3 outn3 pctl nbn outp4 outn4 stage
xstage5 avdd avss outp4 outn4 pctl nbn outp5 outn5 stage

* converters, ph(k) and its complement ph(k+6)
xconverter0 avdd avss pd pbias outp0 outn0 ph0 ph6 converter
xconverter1 avdd avss pd pbias outp1 outn1 ph1 ph7 converter
xconverter2 avdd avss pd pbias outp2 outn2 ph2 ph8 converter
xconverter3 avdd avss pd pbias outp3 outn3 ph3 ph9 converter
xconverter4 avdd avss pd pbias outp4 outn4 ph4 ph10 converter
xconverter5 avdd avss pd pbias outp5 outn5 ph5 ph11 converter

.ends ring
