Bias and replica start-up from power-down release

.include ../spice/vco.spice
.include ../spice/ring.spice

* supplies and power-down edge
Vavdd avdd 0 {vdd}
Vpd pddrive 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
Rpd pddrive pd 1k

xbias avdd 0 pd nbias pbias vcm vsw bias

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

* one unit copy of nbias, metered
XMcopy copy nbias 0 0 sg13_lv_nmos w=2u l=1u
Vcopy nsink copy 0

* oscillator at the centre of its range, the replica's own load
xvco avdd 0 pd vcm vcm vsw nbias pbias ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 vco
vload load 0 {vdd}
xload out0 ph0 load 0 sg13g2_buf_2
cwire ph0 0 10f

* gate loads on vcm and vsw
XMvcm1 nsink vcm 0 0 sg13_lv_nmos w=4u l=1u
XMvcm2 nsink vcm 0 0 sg13_lv_nmos w=4u l=1u
XMvsw1 nsink vsw 0 0 sg13_lv_nmos w=4u l=1u
XMvsw2 nsink vsw 0 0 sg13_lv_nmos w=4u l=1u

.save v(xvco.xring.nbn) v(pd) v(vcm) v(vsw) v(nbias) v(pbias) v(xbias.degen) v(xbias.start) i(Vcopy) i(Vavdd)

.control
set num_threads=1
tran 0.1n 400n 0 0.1n

* settle times on a fixed grid, taken from the end of the run
linearize
let n = length(time)
let last = n - 1
let release = 10.05n

let core = v(xbias.degen)
let corefinal = core[last]
let vcmfinal = v(vcm)[last]
let vswfinal = v(vsw)[last]
let copyfinal = i(Vcopy)[last]

let replica = v(xvco.xring.nbn)
let replicafinal = mean(replica[n-400,n-1])
let replicalast = 0
let corelast = 0
let vcmlast = 0
let vswlast = 0
let index = 0
while index < n
  if time[index] > release
    if abs(core[index] - corefinal) > 0.02 * abs(corefinal)
      let corelast = time[index]
    end
    if abs(replica[index] - replicafinal) > 0.02 * abs(replicafinal)
      let replicalast = time[index]
    end
    if abs(v(vcm)[index] - vcmfinal) > 0.01 * vcmfinal
      let vcmlast = time[index]
    end
    if abs(v(vsw)[index] - vswfinal) > 0.01 * vswfinal
      let vswlast = time[index]
    end
  end
  let index = index + 1
end

let bias_ns = (corelast - release) * 1e9
let replica_ns = (replicalast - release) * 1e9
let vcm_ns = (vcmlast - release) * 1e9
let vsw_ns = (vswlast - release) * 1e9
let vcm_v = vcmfinal
let vsw_v = vswfinal
let nbias_ua = copyfinal * 1e6
let supply_ua = -mean(i(Vavdd)[n-200,n-1]) * 1e6
let start_peak_v = vecmax(v(xbias.start))
let start_final_v = v(xbias.start)[last]
echo "bias_ns = $&bias_ns"
echo "replica_ns = $&replica_ns"
echo "replica_nbn_v = $&replicafinal"
echo "vcm_ns = $&vcm_ns"
echo "vsw_ns = $&vsw_ns"
echo "vcm_v = $&vcm_v"
echo "vsw_v = $&vsw_v"
echo "nbias_ua = $&nbias_ua"
echo "supply_ua = $&supply_ua"
echo "start_peak_v = $&start_peak_v"
echo "start_final_v = $&start_final_v"
.endc
.end
