Azolock tuning range

.include ../spice/core.spice
.include ../spice/vco.spice
.include ../spice/ring.spice

.param coreoff=1 sweepoff=0 forcehigh=0 forcelow=0 control=0
.csparam level={vdd / 2}

vavdd avdd 0 {vdd}
vavss avss 0 0

* core with its pump idle, forced to either end
vcorepd corepd 0 {coreoff * vdd}
vforcehigh force_hi 0 {forcehigh * vdd}
vforcelow force_lo 0 {forcelow * vdd}
vlow low 0 0
vhigh high 0 {vdd}
xcore avdd avss corepd low high low high low high force_hi force_lo
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 core

* oscillator with fp - fn from the bench through 1 kohm, for the sweep
vsweeppd sweeppd 0 {sweepoff * vdd}
xsweepbias avdd avss sweeppd nbias pbias vcm vsw bias
vfp fp_source 0 {0.6 + control / 2}
vfn fn_source 0 {0.6 - control / 2}
rfp fp_source fp 1k
rfn fn_source fn 1k
xsweep avdd avss sweeppd fp fn vsw nbias pbias
+ sph0 sph1 sph2 sph3 sph4 sph5 sph6 sph7 sph8 sph9 sph10 sph11 vco

* phase loads
vload load 0 {vdd}
xl0 out0 ph0 load 0 sg13g2_buf_2
xs0 sout0 sph0 load 0 sg13g2_buf_2
cw0 ph0 0 10f
cws0 sph0 0 10f

* kick both rings off their symmetric point
.ic v(xcore.xvco.xring.outp0)=0.5 v(xcore.xvco.xring.outn0)=0 v(xsweep.xring.outp0)=0.5 v(xsweep.xring.outn0)=0

.save v(ph0) v(sph0)

.control
set num_threads=1


* sweep fp - fn with the core powered down
let previous = 0
let monotonic = 1
foreach control -0.6 -0.45 -0.3 -0.15 0 0.15 0.3 0.45 0.6
  alterparam control = $control
  reset
  tran 20p 130n
  meas tran first when v(sph0)=level rise=8
  meas tran last when v(sph0)=level rise=18
  let frequency = 10 / (last - first) / 1e6
  echo "sweep_mhz = $&frequency at $control V"
  if frequency <= previous
    let monotonic = 0
  end
  let previous = frequency
end
echo "monotonic = $&monotonic"

* force the filter to each end with the sweep oscillator powered down
alterparam coreoff = 0
alterparam sweepoff = 1
alterparam forcelow = 1
reset
tran 20p 130n
meas tran first when v(ph0)=level rise=8
meas tran last when v(ph0)=level rise=18
let fmin = 10 / (last - first) / 1e6
echo "fmin_mhz = $&fmin"

alterparam forcelow = 0
alterparam forcehigh = 1
reset
tran 20p 130n
meas tran first when v(ph0)=level rise=8
meas tran last when v(ph0)=level rise=18
let fmax = 10 / (last - first) / 1e6
echo "fmax_mhz = $&fmax"
.endc

.end
