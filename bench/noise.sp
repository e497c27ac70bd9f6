Stage noise and a thermal cycle jitter estimate
.include ../spice/ring.spice

.param ictl=102.9u

* supplies and bias stand-ins
vavdd avdd 0 {vdd}
vavss avss 0 0
vpd pd 0 0
inbias avdd nbias 10u
xnbias nbias nbias avss avss sg13_lv_nmos w=2u l=1u ng=1
ipbias pbias avss 10u
xpbias pbias pbias avdd avdd sg13_lv_pmos w=6u l=1u ng=1
vvsw vswsource 0 0.5
rvsw vswsource vsw 10k

* replica bias at the 800 MHz point
iictl pctl avss {ictl}
xreplica avdd avss pd pctl vsw nbias nbn replica

* stage closed on itself through its inverting connection, to find the crossing level
xcross avdd avss crossn crossp pctl nbn crossp crossn stage

* stage under test, inputs held at the crossing and loaded as in the ring
vcross cross 0 0.2
vdrive inp cross dc 0 ac 1
xdut avdd avss inp cross pctl nbn outp outn stage
xnext avdd avss outp outn pctl nbn nextp nextn stage
xconverter avdd avss pd pbias outp outn php phn converter
* wiring of a drawn stage output (extracted: 14.7 fF to ground and quiet nets, 4.0 fF from outp to outn)
cwirep outp avss 14.7f
cwiren outn avss 14.7f
cwirepn outp outn 4.0f
cwirephp php avss 13f
cwirephn phn avss 13f

* full ring, for the slew at the crossing
iictlring pctlring avss {ictl}
xring avdd avss pd pctlring vsw nbias pbias ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ring
.ic v(xring.outp0)=0.5 v(xring.outn0)=0

* poly resistor for the noise check
itest 0 rtop dc 1u ac 1
xrtest rtop 0 avss rppd w=1u l=10u b=0

.control
set num_threads=1

* check that rppd makes thermal noise
* The expected figure takes 25 C at every corner, which is within 12% from 0 to 100 C.
op
let resistance = v(rtop) / 1u
let expected = sqrt(4 * 1.380649e-23 * 298.15 * resistance * (1meg - 1k))
set expectednoise = "$&expected"
echo "rppd noise check: $&resistance ohm"
noise v(rtop) itest dec 10 1k 1meg
let ratio = noise2.onoise_total / $expectednoise
set noiseratio = "$&ratio"
echo "rppd noise check: $noiseratio of its thermal noise"

* set the held inputs to the crossing level
op
let level = v(crossp)
echo "crossing level $&level V"
alter vcross dc = $&level

* integrate the differential output noise of the stage
noise v(outp,outn) vdrive dec 20 1k 100G
let vnoise = noise4.onoise_total
set stagenoise = "$&vnoise"
echo "stage output noise $stagenoise V rms"

* take the differential slew at the ring crossing
save v(xring.outp0) v(xring.outn0)
tran 5p 25n
let tcross = -1
let slewcross = 0
meas tran tcross when v(xring.outp0)=v(xring.outn0) rise=5 from=10n
if tcross > 0
  let differential = v(xring.outp0) - v(xring.outn0)
  let rate = deriv(differential)
  meas tran slewcross find rate at=$&tcross
end
echo "slew at the crossing $&slewcross V/s"

* estimate the cycle jitter from twelve independent crossings a period
let checkratio = $noiseratio
if checkratio > 0.8 and checkratio < 1.25 and slewcross > 0
  let jitter = sqrt(12) * $stagenoise / slewcross * 1e12
  echo "estimate, not a periodic noise analysis:"
  echo "cycle_jitter_rms_ps = $&jitter"
else
  echo "noise check or slew failed; no jitter estimate printed"
end
.endc
.end
