Common-mode feedback loop of the loop filter

* stand in for the supply and bias
Vavdd avdd 0 {vdd}
Inbias avdd nbias 10u
XMnbias nbias nbias 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
Ipbias pbias 0 10u
XMpbias pbias pbias avdd avdd sg13_lv_pmos w=6u l=1u ng=1 m=1
Ivcm avdd vcm 10u
Rvcm vcm 0 60k

* hold both pump switches on through 1 kohm
Vlow lowsource 0 0
Vhigh highsource 0 {vdd}
Rpd lowsource pd 1k
Rinit lowsource init 1k
Rinitb highsource initb 1k
Rforcehigh lowsource forcehigh 1k
Rforcelow lowsource forcelow 1k
Rup highsource up 1k
Rupb lowsource upb 1k
Rdn highsource dn 1k
Rdnb lowsource dnb 1k

* break the loop at cmctl for .ac
Lbreak cmout cmin 1G
Cinject cmin injection 1
Vinject injection 0 dc 0 ac 1
* hold fp to fn for the operating point through a resistor, which the common mode does not see (a 1 GH inductor
* here stopped the transient at its first step beside the pre-charge's equalising switches)
Rdifferential fp fn 1k
xpump avdd 0 pd up upb dn dnb cmin nbias pbias fp fn chargepump
xfilter avdd 0 pd init initb forcehigh forcelow vcm nbias fp fn filter
xcmfb avdd 0 pd fp fn vcm nbias cmout cmfb

* close a second copy for the transient, common mode started 0.15 V low
xpumpclosed avdd 0 pd up upb dn dnb cmclosed nbias pbias fpclosed fnclosed chargepump
xfilterclosed avdd 0 pd init initb forcehigh forcelow vcm nbias fpclosed fnclosed filter
xcmfbclosed avdd 0 pd fpclosed fnclosed vcm nbias cmclosed cmfb
.ic v(fpclosed)=0.45 v(fnclosed)=0.45

.control
set num_threads=1

* find the loop gain and phase margin
ac dec 40 10 10g
let loopgain = -v(cmout)/v(cmin)
let magnitude = mag(loopgain)
let phase = cph(loopgain)*180/pi
let above = magnitude gt 1
let points = length(above)
let count = mean(above)*points
let pm = -1
let fu = 0
let dcgain = 20*log10(magnitude[0])
if count ge 1
  if count le points-1
    let low = count-1
    let high = count
    let m1 = magnitude[$&low]
    let m2 = magnitude[$&high]
    let p1 = phase[$&low]
    let p2 = phase[$&high]
    let f1 = frequency[$&low]
    let f2 = frequency[$&high]
    let fraction = ln(m1)/(ln(m1)-ln(m2))
    let fu = real(exp(ln(f1)+fraction*(ln(f2)-ln(f1))))/1e6
    let pm = real(180+p1+fraction*(p2-p1))
    * a loop gain that crosses unity more than once is reported as a failure
    let last = points-1
    let stragglers = vecmax(above[$&high,$&last])
    if stragglers gt 0
      let pm = -1
    end
  end
end
echo "dc_gain_db = $&dcgain"
echo "unity_mhz = $&fu"
echo "pm_deg = $&pm"

* time the common-mode settling
save v(fpclosed) v(fnclosed)
tran 0.1n 400n
let cm = (v(fpclosed)+v(fnclosed))/2
let final = cm[length(cm)-1]
let late = abs(cm-final) gt 0.01
let settle = vecmax(time*late)*1e9
let level = final
echo "cm_final = $&level"
echo "cm_settle_ns = $&settle"
.endc
.end
