Converter alone, driven at the ring's swing: the top rate it follows
.include ../spice/ring.spice

.param fin=800e6
.csparam half={vdd / 2}

vavdd avdd 0 {vdd}
vavss avss 0 0
vpd pd 0 0
* converter bias stand-in, as the bias block gives it (10 uA into one 6/1 unit)
ipbias pbias avss 10u
xpbias pbias pbias avdd avdd sg13_lv_pmos w=6u l=1u ng=1

* ring stage outputs: 0 to 0.38 V about 0.2 V, the smallest swing of the three corners
binp inp 0 v = 0.2 + 0.19 * sin(2 * 3.14159265 * fin * time)
binn inn 0 v = 0.2 - 0.19 * sin(2 * 3.14159265 * fin * time)

xconverter avdd avss pd pbias inp inn php phn converter
* each pin drives its buffer and 12 fF of wire
vload load 0 {vdd}
xl0 out0 php load 0 sg13g2_buf_2
xl1 out1 phn load 0 sg13g2_buf_2
cwp php 0 12f
cwn phn 0 12f

.save v(php) v(inp) v(inn)

.control
set num_threads=1
* 12 input periods at each rate; the pins must swing past 10% and 90% of the supply in the last 4
foreach rate 800 1200 1600 2000
  let hz = $rate * 1e6
  alterparam fin = $&hz
  reset
  let stop = 12 / hz
  tran 2p $&stop
  let from = 8 / hz
  meas tran high max v(php) from=$&from
  meas tran low min v(php) from=$&from
  let swing = (high - low) / $&half / 2
  echo "swing_at_$rate = $&swing"
  destroy all
end
.endc
.end
