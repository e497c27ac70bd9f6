Bias and replica start-up from power-down release

.include ../spice/vco.spice
.include ../spice/ring.spice

* supplies and power-down edge
.csparam level={vdd / 2}
.csparam supply={vdd}
Vavdd avdd 0 {vdd}
Vpd pddrive 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
Rpd pddrive pd 1k

xbias avdd 0 pd nbias pbias nflat vcm vsw bias

* consumer loads on their own supplies
.subckt nload g vd
XM1 vd g 0 0 sg13_lv_nmos w=2u l=1u
.ends
.subckt pload g vs vd
XM1 vd g vs vs sg13_lv_pmos w=6u l=1u
.ends
Vnsink nsink 0 0.5
Vpsource psource 0 {vdd}
Vpsink psink 0 0.6
xn1 nbias nsink nload
xn2 nbias nsink nload
xn3 nbias nsink nload
xn4 nbias nsink nload
xn5 nbias nsink nload
xn6 nbias nsink nload
xn7 nbias nsink nload
xn8 nbias nsink nload
xn9 nbias nsink nload
xn10 nbias nsink nload
xn11 nbias nsink nload
xn12 nbias nsink nload
xn13 nbias nsink nload
xn14 nbias nsink nload
xn15 nbias nsink nload
xn16 nbias nsink nload
xp1 pbias psource psink pload
xp2 pbias psource psink pload
xp3 pbias psource psink pload
xp4 pbias psource psink pload
xp5 pbias psource psink pload
xp6 pbias psource psink pload
xp7 pbias psource psink pload
xp8 pbias psource psink pload
xp9 pbias psource psink pload
xp10 pbias psource psink pload
xp11 pbias psource psink pload
xp12 pbias psource psink pload
xp13 pbias psource psink pload
xp14 pbias psource psink pload
xp15 pbias psource psink pload
xp16 pbias psource psink pload

* one unit copy of nbias and of nflat, metered
XMcopy copy nbias 0 0 sg13_lv_nmos w=2u l=1u
Vcopy nsink copy 0
XMflatcopy flatcopy nflat 0 0 sg13_lv_nmos w=2u l=1u
Vflatcopy nsink flatcopy 0

* oscillator at the centre of its range, the replica's own load
* fp and fn follow vcm through a bench buffer, because in the core the filter, not vcm, drives the OTA's inputs
efp fpsource 0 vcm 0 1
efn fnsource 0 vcm 0 1
rfp fpsource fp 1k
rfn fnsource fn 1k
xvco avdd 0 pd fp fn vcm vsw nbias nflat pbias ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 vco
vload load 0 {vdd}
xload out0 ph0 load 0 sg13g2_buf_2
cwire ph0 0 10f

* kick the ring off its symmetric point while it comes up
Ikick 0 xvco.xring.outp0 pulse(0 20u 15n 0.1n 0.1n 0.3n 10n 5)

* gate loads on vcm and vsw, vcm's as the filter buffer's input and the cmfb references
XMvcm1 nsink vcm 0 0 sg13_lv_nmos w=40u l=0.3u ng=8
XMvcm2 nsink vcm 0 0 sg13_lv_nmos w=10u l=0.5u ng=2
XMvcm3 nsink vcm 0 0 sg13_lv_nmos w=10u l=0.5u ng=2
XMvsw1 nsink vsw 0 0 sg13_lv_nmos w=4u l=1u
XMvsw2 nsink vsw 0 0 sg13_lv_nmos w=4u l=1u

.save v(xvco.xring.nbn) v(xvco.pctl) v(ph0) v(pd) v(vcm) v(vsw) v(nbias) v(pbias) v(xbias.degen) v(xbias.start) i(Vcopy) i(Vflatcopy) i(Vavdd)

* the KLU solver gives the default solver's results sooner (about 11% on the whole macro)
.options klu

.control
set num_threads=1
tran 0.1n 400n 0 0.1n

* ring frequency over 8 periods ending near the end of init, and at the end of the run
let initfirst = 0
let initlast = 0
let finalfirst = 0
let finallast = 0
meas tran initfirst when v(ph0)=level rise=1 td=75n
meas tran initlast when v(ph0)=level rise=9 td=75n
meas tran finalfirst when v(ph0)=level rise=1 td=370n
meas tran finallast when v(ph0)=level rise=9 td=370n
let init_mhz = 0
let final_mhz = 0
let init_freq_error_pct = 100
if initlast > initfirst
  let init_mhz = 8 / (initlast - initfirst) / 1e6
end
if finallast > finalfirst
  let final_mhz = 8 / (finallast - finalfirst) / 1e6
end
if init_mhz > 0
  if final_mhz > 0
    let init_freq_error_pct = 100 * abs(init_mhz / final_mhz - 1)
  end
end
let init_end_ns = (initlast - 10.05n) * 1e9

* keep the figures as strings, because linearize starts a new plot
set init_end_ns = "$&init_end_ns"
set init_mhz = "$&init_mhz"
set final_mhz = "$&final_mhz"
set init_freq_error_pct = "$&init_freq_error_pct"

* settle times on a fixed grid, taken from the end of the run
linearize
let n = length(time)
let last = n - 1
let release = 10.05n

let core = v(xbias.degen)
let corefinal = core[last]
let copyfinal = i(Vcopy)[last]
let replica = v(xvco.xring.nbn)
let replicafinal = mean(replica[n-400,n-1])
let pctl = v(xvco.pctl)
let pctlfinal = mean(pctl[n-400,n-1])
let flat = i(Vflatcopy)
let flatfinal = flat[last]
let vcmfinal = v(vcm)[last]
let vswfinal = v(vsw)[last]
* pbias sets the converters' current; its final value is compared as a voltage below avdd
let pbiasfinal = v(pbias)[last]

let corelast = 0
let replicalast = 0
let nbnlast = 0
let pctllast = 0
let flatlast = 0
let vcmlast = 0
let vswlast = 0
let pbiaslast = 0
let index = 0
while index < n
  if time[index] > release
    if abs(core[index] - corefinal) > 0.02 * abs(corefinal)
      let corelast = time[index]
    end
    if abs(replica[index] - replicafinal) > 0.02 * abs(replicafinal)
      let replicalast = time[index]
    end
    if abs(replica[index] - replicafinal) > 0.01 * abs(replicafinal)
      let nbnlast = time[index]
    end
    if abs(pctl[index] - pctlfinal) > 0.01 * abs(pctlfinal)
      let pctllast = time[index]
    end
    if abs(flat[index] - flatfinal) > 0.01 * abs(flatfinal)
      let flatlast = time[index]
    end
    if abs(v(vcm)[index] - vcmfinal) > 0.01 * vcmfinal
      let vcmlast = time[index]
    end
    if abs(v(vsw)[index] - vswfinal) > 0.01 * vswfinal
      let vswlast = time[index]
    end
    if abs(v(pbias)[index] - pbiasfinal) > 0.01 * ($&supply - pbiasfinal)
      let pbiaslast = time[index]
    end
  end
  let index = index + 1
end

let bias_ns = (corelast - release) * 1e9
let replica_ns = (replicalast - release) * 1e9
let nbn_ns = (nbnlast - release) * 1e9
let pctl_ns = (pctllast - release) * 1e9
let nflat_ns = (flatlast - release) * 1e9
let vcm_ns = (vcmlast - release) * 1e9
let vsw_ns = (vswlast - release) * 1e9
let pbias_ns = (pbiaslast - release) * 1e9
let pbias_v = pbiasfinal
let vcm_v = vcmfinal
let vsw_v = vswfinal
let nbias_ua = copyfinal * 1e6
let nflat_ua = flatfinal * 1e6
let supply_ua = -mean(i(Vavdd)[n-200,n-1]) * 1e6
let start_peak_v = vecmax(v(xbias.start))
let start_final_v = v(xbias.start)[last]
echo "bias_ns = $&bias_ns"
echo "replica_ns = $&replica_ns"
echo "replica_nbn_v = $&replicafinal"
echo "vcm_ns = $&vcm_ns"
echo "vsw_ns = $&vsw_ns"
echo "pbias_ns = $&pbias_ns"
echo "pbias_v = $&pbias_v"
echo "nflat_ns = $&nflat_ns"
echo "pctl_ns = $&pctl_ns"
echo "nbn_ns = $&nbn_ns"
echo "vcm_v = $&vcm_v"
echo "vsw_v = $&vsw_v"
echo "nbias_ua = $&nbias_ua"
echo "nflat_ua = $&nflat_ua"
echo "supply_ua = $&supply_ua"
echo "start_peak_v = $&start_peak_v"
echo "start_final_v = $&start_final_v"
echo "init_end_ns = $init_end_ns"
echo "init_mhz = $init_mhz"
echo "final_mhz = $final_mhz"
echo "init_freq_error_pct = $init_freq_error_pct"
.endc
.end
