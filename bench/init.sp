Loop filter pre-charge from 0 V and from the states that the force switches leave

* three copies of the filter with its loads, each on its own stand-ins: one from 0 V, one as force_hi leaves it
* (fp and its plate at avdd, fn and its plate at avss) and one as force_lo leaves it
Vavdd avdd 0 {vdd}

* raise init at 1 ns with 80 ps edges; the sequencer holds it for six reference cycles, 60 ns
Vinit initsource 0 pulse(0 {vdd} 1n 80p 80p 100n 200n)
Vinitb initbsource 0 pulse({vdd} 0 1n 80p 80p 100n 200n)
Vlow lowsource 0 0
Vhigh highsource 0 {vdd}

.subckt precharge avdd initsource initbsource lowsource highsource fp fn vcm
* stand in for the supply and bias
Inbias avdd nbias 10u
XMnbias nbias nbias 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
Inflat avdd nflat 10.9u
XMnflat nflat nflat 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
Ipbias pbias 0 10u
XMpbias pbias pbias avdd avdd sg13_lv_pmos w=6u l=1u ng=1 m=1
Ivcm avdd vcm 10u
Rvcm vcm 0 60k
* the sequencer's lines through 1 kohm
Rpd lowsource pd 1k
Rforcehigh lowsource forcehigh 1k
Rforcelow lowsource forcelow 1k
Rinit initsource init 1k
Rinitb initbsource initb 1k
* idle the pump, as the PFD is held in reset during init
Rup lowsource up 1k
Rdn lowsource dn 1k
Rupb highsource upb 1k
Rdnb highsource dnb 1k
* load the filter with the pump, the cmfb and the OTA on a replica diode stand-in
xpump avdd 0 pd up upb dn dnb cmctl nflat pbias fp fn chargepump
xfilter avdd 0 pd init initb forcehigh forcelow vcm nbias fp fn filter
xcmfb avdd 0 pd fp fn vcm nbias cmctl cmfb
xota avdd 0 pd fp fn vcm nflat ictl ota
XMdiode ictl ictl avdd avdd sg13_lv_pmos w=20u l=1u ng=1 m=1
.ends

xzero avdd initsource initbsource lowsource highsource fp fn vcm precharge
xhigh avdd initsource initbsource lowsource highsource fphigh fnhigh vcmhigh precharge
xlow avdd initsource initbsource lowsource highsource fplow fnlow vcmlow precharge

.ic v(fp)=0 v(fn)=0 v(xzero.xfilter.platep)=0 v(xzero.xfilter.platen)=0
.ic v(fphigh)={vdd} v(fnhigh)=0 v(xhigh.xfilter.platep)={vdd} v(xhigh.xfilter.platen)=0
.ic v(fplow)=0 v(fnlow)={vdd} v(xlow.xfilter.platep)=0 v(xlow.xfilter.platen)={vdd}

.control
set num_threads=1
save v(fp) v(fn) v(xzero.xfilter.platep) v(xzero.xfilter.platen) v(vcm)
save v(fphigh) v(fnhigh) v(xhigh.xfilter.platep) v(xhigh.xfilter.platen) v(vcmhigh)
save v(fplow) v(fnlow) v(xlow.xfilter.platep) v(xlow.xfilter.platen) v(vcmlow)
* init rises at 1 ns, so the run ends 59 ns into the init window
tran 0.05n 60n
* from 0 V: settling to within 10 mV, against the settled vcm, because the buffer turning on kicks the vcm node itself
let target = v(vcm)[length(v(vcm))-1]
let error = abs(v(fp)-target)
let error = error + (abs(v(fn)-target) gt error)*(abs(v(fn)-target)-error)
let error = error + (abs(v(xzero.xfilter.platep)-target) gt error)*(abs(v(xzero.xfilter.platep)-target)-error)
let error = error + (abs(v(xzero.xfilter.platen)-target) gt error)*(abs(v(xzero.xfilter.platen)-target)-error)
let outside = error gt 0.01
let settle = (vecmax(time*outside)-1n)*1e9
let residual = error[length(error)-1]*1e3
echo "init_ns = $&settle"
echo "init_residual_mv = $&residual"
* from each forced state: the worst node against its settled vcm, and the worst difference of fp and fn or of the
* plates, at the end of the window
let last = length(time)-1
let targethigh = v(vcmhigh)[last]
let targetlow = v(vcmlow)[last]
let nodes = vector(8)
let nodes[0] = abs(v(fphigh)[last]-targethigh)
let nodes[1] = abs(v(fnhigh)[last]-targethigh)
let nodes[2] = abs(v(xhigh.xfilter.platep)[last]-targethigh)
let nodes[3] = abs(v(xhigh.xfilter.platen)[last]-targethigh)
let nodes[4] = abs(v(fplow)[last]-targetlow)
let nodes[5] = abs(v(fnlow)[last]-targetlow)
let nodes[6] = abs(v(xlow.xfilter.platep)[last]-targetlow)
let nodes[7] = abs(v(xlow.xfilter.platen)[last]-targetlow)
let pairs = vector(4)
let pairs[0] = abs(v(fphigh)[last]-v(fnhigh)[last])
let pairs[1] = abs(v(xhigh.xfilter.platep)[last]-v(xhigh.xfilter.platen)[last])
let pairs[2] = abs(v(fplow)[last]-v(fnlow)[last])
let pairs[3] = abs(v(xlow.xfilter.platep)[last]-v(xlow.xfilter.platen)[last])
let forced = vecmax(nodes)*1e3
let apart = vecmax(pairs)*1e3
echo "forced_residual_mv = $&forced"
echo "forced_apart_mv = $&apart"
.endc
.end
