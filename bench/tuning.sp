Azolock tuning range

.include ../spice/vco.spice
.include ../spice/ring.spice

.param control=0 forced=0 forcehigh=0
.csparam level={vdd / 2}

vavdd avdd 0 {vdd}
vavss avss 0 0
* release pd after the operating point, which converges only with the bias off at the slow corner
vpd pd 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
xbias avdd avss pd nbias pbias nflat vcm vsw bias

* fp - fn around vcm through 1 kohm; forced, fp and fn sit on opposite rails as the filter's force switches leave them
efp fp_centre 0 vcm 0 1
vfp fp_offset fp_centre {control / 2}
efn fn_centre 0 vcm 0 1
vfn fn_offset fn_centre {-control / 2}
vfphigh fp_rail 0 {forcehigh * vdd}
vfnhigh fn_rail 0 {(1 - forcehigh) * vdd}
rfp fp_offset fp {1k + forced * 1e12}
rfn fn_offset fn {1k + forced * 1e12}
rfprail fp_rail fp {1e12 - forced * (1e12 - 1k)}
rfnrail fn_rail fn {1e12 - forced * (1e12 - 1k)}

xvco avdd avss pd fp fn vcm vsw nbias nflat pbias ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 vco

* phase loads
vload load 0 {vdd}
xl0 out0 ph0 load 0 sg13g2_buf_2
cw0 ph0 0 10f

* kick the ring off its symmetric point while it comes up
Ikick 0 xvco.xring.outp0 pulse(0 20u 15n 0.1n 0.1n 0.3n 10n 20)

.save v(ph0)

.control
set num_threads=1

* sweep fp - fn at the points the rows need, 4 periods after the wake-up has settled; the forced ends below close
* the monotonic check at both ends of the range
* Shell variables carry the state, because each tran starts a new plot that hides the last one's vectors.
set previous = 0
set monotonic = 1
set point = 0
set centre = 0
set lowest = 0
foreach control -0.3 0 0.3
  alterparam control = $control
  reset
  tran 20p 320n
  let first = 0
  let last = 0
  meas tran first when v(ph0)=level rise=1 td=250n
  meas tran last when v(ph0)=level rise=5 td=250n
  let frequency = 0
  if last > first
    let frequency = 4 / (last - first) / 1e6
  end
  echo "sweep_mhz = $&frequency at $control V"
  if $point = 0
    set lowest = "$&frequency"
  end
  if $point = 1
    set centre = "$&frequency"
  end
  if frequency <= $previous
    set monotonic = 0
  end
  set previous = "$&frequency"
  let next = $point + 1
  set point = "$&next"
end
echo "centre_mhz = $centre"

* force each end
alterparam forced = 1
alterparam forcehigh = 0
reset
tran 20p 320n
let first = 0
let last = 0
meas tran first when v(ph0)=level rise=1 td=250n
meas tran last when v(ph0)=level rise=5 td=250n
* a ring stopped at the bottom end must fail tuning_low, not pass it
let fmin = 99999
if last > first
  let fmin = 4 / (last - first) / 1e6
end
echo "fmin_mhz = $&fmin"
if fmin >= $lowest
  set monotonic = 0
end

alterparam forcehigh = 1
reset
tran 20p 320n
let first = 0
let last = 0
meas tran first when v(ph0)=level rise=1 td=250n
meas tran last when v(ph0)=level rise=5 td=250n
let fmax = 0
if last > first
  let fmax = 4 / (last - first) / 1e6
end
echo "fmax_mhz = $&fmax"
if fmax <= $previous
  set monotonic = 0
end
echo "monotonic = $monotonic"
.endc

.end
