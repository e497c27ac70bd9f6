Loop filter pre-charge from 0 V

* stand in for the supply and bias
Vavdd avdd 0 {vdd}
Inbias avdd nbias 10u
XMnbias nbias nbias 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
Inflat avdd nflat 10.9u
XMnflat nflat nflat 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
Ipbias pbias 0 10u
XMpbias pbias pbias avdd avdd sg13_lv_pmos w=6u l=1u ng=1 m=1
Ivcm avdd vcm 10u
Rvcm vcm 0 60k

* raise init at 1 ns with 80 ps edges through 1 kohm
Vlow lowsource 0 0
Rpd lowsource pd 1k
Rforcehigh lowsource forcehigh 1k
Rforcelow lowsource forcelow 1k
Vinit initsource 0 pulse(0 {vdd} 1n 80p 80p 100n 200n)
Rinit initsource init 1k
Vinitb initbsource 0 pulse({vdd} 0 1n 80p 80p 100n 200n)
Rinitb initbsource initb 1k

* idle the pump, as the PFD is held in reset during init
Rup lowsource up 1k
Rdn lowsource dn 1k
Vhigh highsource 0 {vdd}
Rupb highsource upb 1k
Rdnb highsource dnb 1k

* load the filter with the pump, the cmfb and the OTA on a replica diode stand-in
xpump avdd 0 pd up upb dn dnb cmctl nflat pbias fp fn chargepump
xfilter avdd 0 pd init initb forcehigh forcelow vcm nbias fp fn filter
xcmfb avdd 0 pd fp fn vcm nbias cmctl cmfb
xota avdd 0 pd fp fn vcm nflat ictl ota
XMdiode ictl ictl avdd avdd sg13_lv_pmos w=20u l=1u ng=1 m=1

* start every filter node at 0 V
.ic v(fp)=0 v(fn)=0 v(xfilter.platep)=0 v(xfilter.platen)=0

.control
set num_threads=1
save v(fp) v(fn) v(xfilter.platep) v(xfilter.platen) v(vcm)
tran 0.05n 60n
* measure against the settled vcm, because the buffer turning on kicks the vcm node itself
let target = v(vcm)[length(v(vcm))-1]
let error = abs(v(fp)-target)
let error = error + (abs(v(fn)-target) gt error)*(abs(v(fn)-target)-error)
let error = error + (abs(v(xfilter.platep)-target) gt error)*(abs(v(xfilter.platep)-target)-error)
let error = error + (abs(v(xfilter.platen)-target) gt error)*(abs(v(xfilter.platen)-target)-error)
let outside = error gt 0.01
let settle = (vecmax(time*outside)-1n)*1e9
let residual = error[length(error)-1]*1e3
echo "init_ns = $&settle"
echo "init_residual_mv = $&residual"
.endc
.end
