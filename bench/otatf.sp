OTA transfer from fp minus fn to ictl

* stand in for the supply and bias
Vavdd avdd 0 {vdd}
Vpd pdsource 0 0
Rpd pdsource pd 1k
Inflat avdd nflat 10.9u
XMnflat nflat nflat 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

* drive fp and fn around vcm
Vvcm vcm 0 0.6
Vdiff diff 0 0
Efp fpsource 0 value={0.6+v(diff)/2}
Efn fnsource 0 value={0.6-v(diff)/2}
Rfp fpsource fp 1k
Rfn fnsource fn 1k

* sink ictl from a replica diode stand-in
Vsense avdd diodetop 0
XMdiode ictl ictl diodetop avdd sg13_lv_pmos w=20u l=1u ng=1 m=1

xota avdd 0 pd fp fn vcm nflat ictl ota

.control
set num_threads=1
dc vdiff -0.6 0.6 0.01
let ictl = i(vsense)*1e6
let steps = ictl[1,120] - ictl[0,119]
let low = ictl[0]
let mid = ictl[60]
let high = ictl[120]
let slope = (ictl[75] - ictl[45])/0.3
let monotonic = vecmin(steps) gt 0
echo "ictl_low_ua = $&low"
echo "ictl_mid_ua = $&mid"
echo "ictl_high_ua = $&high"
echo "slope_ua_per_v = $&slope"
echo "monotonic = $&monotonic"
.endc
.end
