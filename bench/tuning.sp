Azolock tuning circuit

.include ../spice/vco.spice
.include ../spice/ring.spice

.csparam level={vdd / 2}

vavdd avdd 0 {vdd}
vavss avss 0 0
* release pd after the operating point, which converges only with the bias off at the slow corner (a warm start
* holds pd low instead, with the bias block's outputs set to their settled levels for the operating point)
vpd pd 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
xbias avdd avss pd nbias pbias nflat vcm vsw bias

* fp - fn (control), the force switches closed (forced) and the rail that fp goes to when forced (forcehigh): the
* tuning, model, release and test-code benches set these three sources for their runs
vcontrol control 0 0
vforced forced 0 0
vforcehigh forcehigh 0 0

* fp and fn through 1 kohm from vcm +- control / 2, or, forced, from opposite rails as the filter's force switches
* leave them
bfp fp_drive 0 v = (1 - v(forced)) * (v(vcm) + v(control) / 2) + v(forced) * v(forcehigh) * {vdd}
bfn fn_drive 0 v = (1 - v(forced)) * (v(vcm) - v(control) / 2) + v(forced) * (1 - v(forcehigh)) * {vdd}
rfp fp_drive fp 1k
rfn fn_drive fn 1k

xvco avdd avss pd fp fn vcm vsw nbias nflat pbias ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 vco

* phase loads
vload load 0 {vdd}
xl0 out0 ph0 load 0 sg13g2_buf_2
cw0 ph0 0 10f

* kick the ring off its symmetric point while it comes up (once, in a warm start)
Ikick 0 xvco.xring.outp0 pulse(0 20u 15n 0.1n 0.1n 0.3n 10n 20)

.save v(ph0)

.end
