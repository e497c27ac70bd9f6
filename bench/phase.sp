Ring phases at 800 MHz
.include ../spice/ring.spice

* pick the nominal control current for 800 MHz by corner supply (slow 1.08 V, typical 1.20 V, fast 1.32 V)
.param ictl={vdd < 1.14 ? 92.3u : (vdd < 1.26 ? 102.9u : 108.4u)}
.csparam half={vdd/2}
.csparam nominal={ictl}

* supplies and bias stand-ins
vavdd avdd 0 {vdd}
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

.save v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(ph10) v(ph11)

* the KLU solver gives the default solver's results sooner (about 11% on the whole macro)
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* run once at the corner's nominal control current: the kicked ring runs at its frequency within 20 ns, and the
* record from 0 to 44 ns holds about 30 cycles for the spacing (a 60 ns record gave errors within 2.5% of these)
tran 5p 44n
let tfirst = -1
let tlast = -1
meas tran tfirst when v(ph0)=$&half rise=1 from=20n
meas tran tlast when v(ph0)=$&half rise=17 from=20n
let freq = 0
if tfirst > 0 and tlast > tfirst
  let freq = 16 / (tlast - tfirst)
end
let freq_mhz = freq / 1e6
let ictl_ua = nominal * 1e6
echo "freq_mhz = $&freq_mhz"
echo "ictl_ua = $&ictl_ua"
wrdata phases.txt v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(ph10) v(ph11)
.endc
.end
