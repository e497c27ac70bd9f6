Ring supply step with an ideal control current
.include ../spice/ring.spice

* set the nominal control current for 800 MHz, as in the phase bench
.param ictl={vdd < 1.14 ? 92.3u : (vdd < 1.26 ? 102.9u : 108.4u)}
.param step=0.03
.csparam crossing={vdd / 2}
.csparam step={step}

* raise avdd by one step at 40 ns, with the bias stand-ins on avdd
vavdd avdd 0 pwl(0 {vdd} 40n {vdd} 40.1n {vdd + step})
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

.save v(ph0) v(xring.outp0) v(xring.outn0)

.control
set num_threads=1
tran 5p 75n

* measure the settled frequency before the step and from 15 ns after it
meas tran beforefirst when v(xring.outp0)=v(xring.outn0) rise=1 from=20n
meas tran beforelast when v(xring.outp0)=v(xring.outn0) rise=16 from=20n
meas tran afterfirst when v(xring.outp0)=v(xring.outn0) rise=1 from=55n
meas tran afterlast when v(xring.outp0)=v(xring.outn0) rise=16 from=55n
let before = (beforelast - beforefirst) / 15
let after = (afterlast - afterfirst) / 15
let ring_supply_mhz_per_v = (1 / after - 1 / before) / step / 1e6
let ring_freq_mhz = 1 / before / 1e6
print ring_freq_mhz
print ring_supply_mhz_per_v

* find the shortest and longest period in the 12 ns after the step
let shortest = before
let longest = before
let previous = -1
let count = 1
while count < 12
  let edge = -1
  meas tran edge when v(xring.outp0)=v(xring.outn0) rise=$&count from=40n
  if previous > 0 and edge > previous
    let period = edge - previous
    if period < shortest
      let shortest = period
    end
    if period > longest
      let longest = period
    end
  end
  let previous = edge
  let count = count + 1
end
let dip_ps = (after - shortest) * 1e12
let excess_ps = (longest - before) * 1e12
echo "ring_supply_dip_ps = $&dip_ps"
echo "ring_supply_excess_ps = $&excess_ps"

* measure the chain from the stage 0 crossing to ph0 before and after the step
meas tran ringbefore when v(xring.outp0)=v(xring.outn0) rise=3 from=20n
meas tran pinbefore when v(ph0)=crossing rise=1 from=ringbefore
meas tran ringafter when v(xring.outp0)=v(xring.outn0) rise=3 from=55n
meas tran pinafter when v(ph0)=crossing rise=1 from=ringafter
let chain_ps = (pinbefore - ringbefore) * 1e12
let chain_step_ps = ((pinafter - ringafter) - (pinbefore - ringbefore)) * 1e12
print chain_ps chain_step_ps
.endc
.end
