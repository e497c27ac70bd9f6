Oscillator supply sensitivity

.include ../spice/vco.spice
.include ../spice/ring.spice

.param step=0.03 steptime=100n
.csparam level={vdd / 2}
.csparam step={step}

* avdd raised by one step half-way through the run
vavdd avdd 0 pwl(0 {vdd} {steptime} {vdd} {steptime + 1n} {vdd + step})
vpd pd 0 0

xbias avdd 0 pd nbias pbias vcm vsw bias

* fp and fn held at vcm through 1 kohm
efp fpsource 0 vcm 0 1
efn fnsource 0 vcm 0 1
rfp fpsource fp 1k
rfn fnsource fn 1k

xvco avdd 0 pd fp fn vsw nbias pbias ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 vco

* phase load
vload load 0 {vdd}
xload out0 ph0 load 0 sg13g2_buf_2
cwire ph0 0 10f

* kick the ring off its symmetric point
.ic v(xvco.xring.outp0)=0.5 v(xvco.xring.outn0)=0

.save v(ph0) v(avdd) v(vcm) v(nbias) v(pctl) @n.xvco.xring.xreplica.xmdiode.nsg13_lv_pmos[ids]

.control
set num_threads=1
tran 10p 230n

* frequency over 20 periods before and well after the step
meas tran beforefirst when v(ph0)=level rise=1 td=40n
meas tran beforelast when v(ph0)=level rise=21 td=40n
meas tran afterfirst when v(ph0)=level rise=1 td=160n
meas tran afterlast when v(ph0)=level rise=21 td=160n
let before_mhz = 20 / (beforelast - beforefirst) / 1e6
let after_mhz = 20 / (afterlast - afterfirst) / 1e6
let sensitivity = (after_mhz - before_mhz) / step

* current through the replica diode over the same windows
let diode = -@n.xvco.xring.xreplica.xmdiode.nsg13_lv_pmos[ids]
meas tran ictlbefore avg diode from=beforefirst to=beforelast
meas tran ictlafter avg diode from=afterfirst to=afterlast
let ictl_before_ua = abs(ictlbefore) * 1e6
let ictl_after_ua = abs(ictlafter) * 1e6
let ictl_step = 100 * (ictl_after_ua / ictl_before_ua - 1)

echo "freq_before_mhz = $&before_mhz"
echo "freq_after_mhz = $&after_mhz"
echo "sensitivity_mhz_per_v = $&sensitivity"
echo "ictl_before_ua = $&ictl_before_ua"
echo "ictl_after_ua = $&ictl_after_ua"
echo "ictl_step_pct = $&ictl_step"
.endc

.end
