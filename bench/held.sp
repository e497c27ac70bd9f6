Azolock held lock under supply ripple

.param ripple=0.03 refdelay=1u pdhigh=1 pdrelease=1u
.param searchoff=0 control=0 vcmlocked=0.6 controllocked=0
.csparam level={dvdd / 2}
.csparam ringlevel={vdd / 2}
.include macro_fixture.sp

* oscillator with fp - fn from the bench around its own vcm, for the open-loop search
vsearchpd searchpd 0 {searchoff * vdd}
xsearchbias avdd avss searchpd snbias spbias svcm svsw bias
efp fp_source 0 svcm 0 1
vfp fp_offset fp_source {control / 2}
efn fn_source 0 svcm 0 1
vfn fn_offset fn_source {-control / 2}
rfp fp_offset sfp 1k
rfn fn_offset sfn 1k
xsearch avdd avss searchpd sfp sfn svsw snbias spbias
+ sph0 sph1 sph2 sph3 sph4 sph5 sph6 sph7 sph8 sph9 sph10 sph11 vco
xsearchload sout0 sph0 load 0 sg13g2_buf_2

* start the filter at its locked voltage with the sequence already done, and kick both rings
.ic v(xdut.xcore.fp)={vcmlocked + controllocked / 2} v(xdut.xcore.fn)={vcmlocked - controllocked / 2}
.ic v(xdut.xcore.xfilter.platep)={vcmlocked + controllocked / 2} v(xdut.xcore.xfilter.platen)={vcmlocked - controllocked / 2}
.ic v(xdut.xcore.xvco.xring.outp0)=0.5 v(xdut.xcore.xvco.xring.outn0)=0
.ic v(xsearch.xring.outp0)=0.5 v(xsearch.xring.outn0)=0

.save v(ref) v(ph0) v(sph0) v(svcm) v(xdut.fb) v(xdut.refg) v(ref_ideal) v(xdut.xcore.xvco.xring.outp0) i(vavdd) i(vdvdd)

.control
set num_threads=1

* search fp - fn for 800 MHz with the macro powered down
let target = 800
let low = 0
let high = 0.1
alterparam control = 0
reset
tran 20p 60n
meas tran first when v(sph0)=ringlevel rise=8
meas tran last when v(sph0)=ringlevel rise=28
let flow = 20 / (last - first) / 1e6
alterparam control = 0.1
reset
tran 20p 60n
meas tran first when v(sph0)=ringlevel rise=8
meas tran last when v(sph0)=ringlevel rise=28
let fhigh = 20 / (last - first) / 1e6
let step = 0
while step < 4
  let next = high + (target - fhigh) * (high - low) / (fhigh - flow)
  let low = high
  let flow = fhigh
  let high = next
  alterparam control = $&next
  reset
  tran 20p 60n
  meas tran first when v(sph0)=ringlevel rise=8
  meas tran last when v(sph0)=ringlevel rise=28
  let fhigh = 20 / (last - first) / 1e6
  let step = step + 1
end
meas tran vcmfound avg v(svcm) from=40n to=60n
echo "search_mhz = $&fhigh"
echo "search_control_v = $&high"

* find the first divider edge with the reference quiet, and the reference's delay to the gate
alterparam controllocked = $&high
alterparam vcmlocked = $&vcmfound
alterparam searchoff = 1
alterparam pdhigh = 0
alterparam refdelay = 1u
reset
tran 20p 15n
meas tran firstfeedback when v(xdut.fb)=level rise=1
alterparam refdelay = 2n
reset
tran 20p 15n
meas tran idealedge when v(ref_ideal)=level rise=1
meas tran gatededge when v(xdut.refg)=level rise=1
let aligned = firstfeedback - (gatededge - idealedge)
echo "aligned_ns = $&aligned"

* hold lock for 300 ns under the ripple
alterparam refdelay = $&aligned
reset
tran 5p 300n
meas tran avdd_current avg i(vavdd) from=0 to=300n
meas tran dvdd_current avg i(vdvdd) from=0 to=300n
let supply = -(avdd_current + dvdd_current) * 1e3
echo "supply_ma = $&supply"
set wr_singlescale
set wr_vecnames
wrdata held.txt v(ref) v(ph0) v(xdut.xcore.xvco.xring.outp0)
.endc

.end
