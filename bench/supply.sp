Oscillator supply sensitivity

.include ../spice/vco.spice
.include ../spice/ring.spice

.param step=0.03 steptime=100n
.csparam level={vdd / 2}
.csparam step={step}

* avdd raised by one step half-way through the run
vavdd avdd 0 pwl(0 {vdd} {steptime} {vdd} {steptime + 1n} {vdd + step})
vpd pd 0 0

xbias avdd 0 pd nbias pbias nflat vcm vsw bias

* fp and fn held at vcm through 1 kohm
efp fpsource 0 vcm 0 1
efn fnsource 0 vcm 0 1
rfp fpsource fp 1k
rfn fnsource fn 1k

xvco avdd 0 pd fp fn vcm vsw nbias nflat pbias ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 vco

* second ring on the same avdd, fed by an ideal control current set from the operating point
iideal pctlideal 0 50u
xringideal avdd 0 pd pctlideal vsw nbias pbias ih0 ih1 ih2 ih3 ih4 ih5 ih6 ih7 ih8 ih9 ih10 ih11 ring

* phase loads
vload load 0 {vdd}
xload out0 ph0 load 0 sg13g2_buf_2
cwire ph0 0 10f
xloadideal outideal ih0 load 0 sg13g2_buf_2
cwireideal ih0 0 10f

* kick both rings off their symmetric point
.ic v(xvco.xring.outp0)=0.5 v(xvco.xring.outn0)=0 v(xringideal.outp0)=0.5 v(xringideal.outn0)=0

.save v(ph0) v(ih0) v(avdd) v(vcm) v(nbias) v(pctl) @n.xvco.xota.xmnpairp.nsg13_lv_nmos[ids] @n.xvco.xota.xmnfloorcas.nsg13_lv_nmos[ids]

.control
set num_threads=1

* copy the oscillator's control current into the ideal source
op
* the control current is what the OTA sinks from the replica diode: its pair drain and its floor
let ictlnominal = abs(@n.xvco.xota.xmnpairp.nsg13_lv_nmos[ids] + @n.xvco.xota.xmnfloorcas.nsg13_lv_nmos[ids])
set ictlnominal = "$&ictlnominal"
alter iideal dc = $ictlnominal
tran 10p 230n

* frequency over 20 periods before and well after the step
meas tran beforefirst when v(ph0)=level rise=1 td=40n
meas tran beforelast when v(ph0)=level rise=21 td=40n
meas tran afterfirst when v(ph0)=level rise=1 td=160n
meas tran afterlast when v(ph0)=level rise=21 td=160n
let before_mhz = 20 / (beforelast - beforefirst) / 1e6
let after_mhz = 20 / (afterlast - afterfirst) / 1e6
let sensitivity = (after_mhz - before_mhz) / step

* the ring alone, with its control current held
meas tran idealbeforefirst when v(ih0)=level rise=1 td=40n
meas tran idealbeforelast when v(ih0)=level rise=21 td=40n
meas tran idealafterfirst when v(ih0)=level rise=1 td=160n
meas tran idealafterlast when v(ih0)=level rise=21 td=160n
let ideal_before_mhz = 20 / (idealbeforelast - idealbeforefirst) / 1e6
let ideal_after_mhz = 20 / (idealafterlast - idealafterfirst) / 1e6
let ring_mhz_per_v = (ideal_after_mhz - ideal_before_mhz) / ideal_before_mhz * 800 / step

* current through the replica diode over the same windows
let diode = @n.xvco.xota.xmnpairp.nsg13_lv_nmos[ids] + @n.xvco.xota.xmnfloorcas.nsg13_lv_nmos[ids]
meas tran ictlbefore avg diode from=beforefirst to=beforelast
meas tran ictlafter avg diode from=afterfirst to=afterlast
let ictl_before_ua = abs(ictlbefore) * 1e6
let ictl_after_ua = abs(ictlafter) * 1e6
let ictl_step = 100 * (ictl_after_ua / ictl_before_ua - 1)
let bias_mhz_per_v = (ictl_after_ua / ictl_before_ua - 1) * 800 / step
let ictl_nominal_ua = $ictlnominal * 1e6

echo "freq_before_mhz = $&before_mhz"
echo "freq_after_mhz = $&after_mhz"
echo "sensitivity_mhz_per_v = $&sensitivity"
echo "ictl_before_ua = $&ictl_before_ua"
echo "ictl_after_ua = $&ictl_after_ua"
echo "ictl_step_pct = $&ictl_step"
echo "bias_mhz_per_v = $&bias_mhz_per_v"
echo "ictl_nominal_ua = $&ictl_nominal_ua"
echo "ideal_before_mhz = $&ideal_before_mhz"
echo "ideal_after_mhz = $&ideal_after_mhz"
echo "ring_mhz_per_v = $&ring_mhz_per_v"
.endc

.end
