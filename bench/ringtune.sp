Ring tuning against the control current
.include ../spice/ring.spice

.param ictl=102.9u dvstep=0
.csparam half={vdd/2}

* supplies and bias stand-ins
vavdd avdd 0 pwl(0 {vdd} 40n {vdd} 40.1n {vdd+dvstep})
vavss avss 0 0
vpd pd 0 0
iictl pctl avss {ictl}
inbias avdd nbias 10u
xnbias nbias nbias avss avss sg13_lv_nmos w=2u l=1u ng=1
ipbias pbias avss 10u
xpbias pbias pbias avdd avdd sg13_lv_pmos w=6u l=1u ng=1
vvsw vswsource 0 0.5
rvsw vswsource vsw 10k

* ring under test
xring avdd avss pd pctl vsw nbias pbias ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ring

* phase pin loads
vload vload 0 {vdd}
xload0 load0 ph0 vload 0 sg13g2_buf_2
xload1 load1 ph1 vload 0 sg13g2_buf_2
xload2 load2 ph2 vload 0 sg13g2_buf_2
xload3 load3 ph3 vload 0 sg13g2_buf_2
xload4 load4 ph4 vload 0 sg13g2_buf_2
xload5 load5 ph5 vload 0 sg13g2_buf_2
xload6 load6 ph6 vload 0 sg13g2_buf_2
xload7 load7 ph7 vload 0 sg13g2_buf_2
xload8 load8 ph8 vload 0 sg13g2_buf_2
xload9 load9 ph9 vload 0 sg13g2_buf_2
xload10 load10 ph10 vload 0 sg13g2_buf_2
xload11 load11 ph11 vload 0 sg13g2_buf_2
cwire0 ph0 0 10f
cwire1 ph1 0 10f
cwire2 ph2 0 10f
cwire3 ph3 0 10f
cwire4 ph4 0 10f
cwire5 ph5 0 10f
cwire6 ph6 0 10f
cwire7 ph7 0 10f
cwire8 ph8 0 10f
cwire9 ph9 0 10f
cwire10 ph10 0 10f
cwire11 ph11 0 10f

* kick the symmetric ring
.ic v(xring.outp0)=0.5 v(xring.outn0)=0

.save v(ph0) v(xring.nbn) v(xring.pctl) v(xring.outp0) v(xring.outn0) i(vavdd)

.control
set num_threads=1

* sweep the control current
foreach microamps 14 45 102.9 140 190 240
  let current = $microamps * 1e-6
  alterparam ictl = $&current
  reset
  let tstop = 20n + 7.5n * 56 / $microamps
  tran 5p $&tstop
  let tfirst = -1
  let tlast = -1
  meas tran tfirst when v(ph0)=$&half rise=1 from=15n
  meas tran tlast when v(ph0)=$&half rise=5 from=15n
  let freq = 0
  if tfirst > 0 and tlast > tfirst
    let freq = 4 / (tlast - tfirst) / 1e6
  end
  echo "freq_mhz_at_ua$microamps = $&freq"
end

* step avdd by 30 mV at 40 ns
alterparam ictl = 102.9u
alterparam dvstep = 30m
reset
tran 5p 70n
let tbefore = -1
let tbeforeend = -1
let tafter = -1
let tafterend = -1
meas tran tbefore when v(ph0)=$&half rise=1 from=20n
meas tran tbeforeend when v(ph0)=$&half rise=13 from=20n
meas tran tafter when v(ph0)=$&half rise=1 from=50n
meas tran tafterend when v(ph0)=$&half rise=13 from=50n
let sensitivity = 0
if tbefore > 0 and tbeforeend > tbefore and tafter > 0 and tafterend > tafter
  let fbefore = 12 / (tbeforeend - tbefore)
  let fafter = 12 / (tafterend - tafter)
  let sensitivity = (fafter - fbefore) / 30m / 1e6
end
echo "supply_mhz_per_v = $&sensitivity"

* converter chain delay before and after the step
let ringbefore = -1
let pinbefore = -1
let ringafter = -1
let pinafter = -1
meas tran ringbefore when v(xring.outp0)=v(xring.outn0) rise=3 from=20n
meas tran pinbefore when v(ph0)=$&half rise=1 from=$&ringbefore
meas tran ringafter when v(xring.outp0)=v(xring.outn0) rise=3 from=50n
meas tran pinafter when v(ph0)=$&half rise=1 from=$&ringafter
let chain = 0
let chainstep = 0
if ringbefore > 0 and pinbefore > ringbefore and ringafter > 0 and pinafter > ringafter
  let chain = (pinbefore - ringbefore) * 1e12
  let chainstep = ((pinafter - ringafter) - (pinbefore - ringbefore)) / (pinbefore - ringbefore) * 100
end
echo "chain_ps = $&chain"
echo "chain_step_pct = $&chainstep"
.endc
.end
