Oscillator period under avdd ripple, one block at a time

.include ../spice/ring.spice

.param control=0 ripplebias=1 rippleota=1 ripplering=1 ripple=0.03
.csparam level={vdd / 2}

* one avdd a block, each through 1 ohm, the square on those selected
vbiassupply biassource 0 pulse({vdd} {vdd + ripple * ripplebias} 50n 1n 1n 24n 50n)
votasupply otasource 0 pulse({vdd} {vdd + ripple * rippleota} 50n 1n 1n 24n 50n)
vringsupply ringsource 0 pulse({vdd} {vdd + ripple * ripplering} 50n 1n 1n 24n 50n)
rbiassupply biassource avddbias 1
rotasupply otasource avddota 1
rringsupply ringsource avddring 1
vpd pd 0 0

xbias avddbias 0 pd nbias pbias nflat vcm vsw bias

* fp - fn held around vcm through 1 kohm
efp fp_centre 0 vcm 0 1
vfp fp_offset fp_centre {control / 2}
efn fn_centre 0 vcm 0 1
vfn fn_offset fn_centre {-control / 2}
rfp fp_offset fp 1k
rfn fn_offset fn 1k

* the oscillator's two blocks on their own supplies
xota avddota 0 pd fp fn vcm nflat pctl ota
xring avddring 0 pd pctl vsw nbias pbias ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ring

* phase load
vload load 0 {vdd}
xload out0 ph0 load 0 sg13g2_buf_2
cwire ph0 0 10f

.ic v(xring.outp0)=0.5 v(xring.outn0)=0

.save v(xring.outp0) v(xring.outn0)

.control
set num_threads=1

* every block, bias and OTA, ring with replica and converters, none
foreach case 1 2 3 4
  if $case = 1
    set name = all
    alterparam ripplebias = 1
    alterparam rippleota = 1
    alterparam ripplering = 1
  end
  if $case = 2
    set name = control
    alterparam ripplebias = 1
    alterparam rippleota = 1
    alterparam ripplering = 0
  end
  if $case = 3
    set name = ring
    alterparam ripplebias = 0
    alterparam rippleota = 0
    alterparam ripplering = 1
  end
  if $case = 4
    set name = none
    alterparam ripplebias = 0
    alterparam rippleota = 0
    alterparam ripplering = 0
  end
  reset
  tran 5p 205n

  * every period at stage 0's crossing from 50 ns to 200 ns
  let cross = v(xring.outp0) - v(xring.outn0)
  let previous = 0
  let shortest = 1
  let longest = 0
  let count = 0
  let edge = 1
  let done = 0
  while done = 0
    let crossing = 0
    meas tran crossing when cross=0 rise=$&edge td=50n
    if crossing > 200n
      let done = 1
    end
    if crossing <= previous
      let done = 1
    end
    if done = 0
      if previous > 0
        let period = crossing - previous
        let count = count + 1
        if period < shortest
          let shortest = period
        end
        if period > longest
          let longest = period
        end
      end
      let previous = crossing
      let edge = edge + 1
    end
  end
  let pp_ps = (longest - shortest) * 1e12
  let mean_mhz = 0
  if count > 0
    let mean_mhz = 1 / ((longest + shortest) / 2) / 1e6
  end
  echo "period_pp_ps_$name = $&pp_ps"
  echo "periods_$name = $&count"
  echo "freq_mhz_$name = $&mean_mhz"
end
.endc

.end
