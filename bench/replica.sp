Replica bias loop gain
.param ictl=102.9u

* supplies and bias stand-ins
vavdd avdd 0 {vdd}
vavss avss 0 0
vpd pd 0 0
inbias avdd nbias 10u
xnbias nbias nbias avss avss sg13_lv_nmos w=2u l=1u ng=1
vvsw vswsource 0 0.5
rvsw vswsource vsw 10k

* copy of the replica cell with the loop opened between the amplifier and the replica load gate
.subckt replicaopen avdd avss pctl vsw nbias nbn nbnload
xmdiode pctl pctl avdd avdd sg13_lv_pmos w=25u l=1u ng=10
xmtail tail pctl avdd avdd sg13_lv_pmos w=17.5u l=1u ng=7
xmon replica avss tail tail sg13_lv_pmos w=4u l=0.13u ng=1
xmoff avss vsw tail tail sg13_lv_pmos w=4u l=0.13u ng=1
xmdiodeload replica replica avss avss sg13_lv_nmos w=0.45u l=0.3u ng=1
xmsourceload replica nbnload avss avss sg13_lv_nmos w=0.75u l=0.3u ng=1
xmamptail amptail nbias avss avss sg13_lv_nmos w=2u l=1u ng=1
xmampsense mirror replica amptail avss sg13_lv_nmos w=8u l=0.5u ng=2
xmampref nbn vsw amptail avss sg13_lv_nmos w=8u l=0.5u ng=2
xmmirror mirror mirror avdd avdd sg13_lv_pmos w=2u l=1u ng=1
xmmirrorout nbn mirror avdd avdd sg13_lv_pmos w=2u l=1u ng=1
xccomp nbn avss cap_cmim w=18u l=18u
xmpctloff pctl avdd avdd avdd sg13_lv_pmos w=2u l=0.13u ng=1
xmnbnoff nbn avss avss avss sg13_lv_nmos w=1u l=0.13u ng=1
.ends replicaopen

* opened loop with the six stages and the wire as the load on nbn
iictl pctl avss {ictl}
xopen avdd avss pctl vsw nbias nbn nbnload replicaopen
lbreak nbn nbnload 1G
cbreak nbnload inject 1
vinject inject 0 dc 0 ac 1
* nbn wiring of the drawn core (extracted 132 fF, 55 fF of it to pctl), all to avss here
cwirenbn nbn avss 132f
xstage0 avdd avss vsw avss pctl nbn s0p s0n stage
xstage1 avdd avss avss vsw pctl nbn s1p s1n stage
xstage2 avdd avss vsw avss pctl nbn s2p s2n stage
xstage3 avdd avss avss vsw pctl nbn s3p s3n stage
xstage4 avdd avss vsw avss pctl nbn s4p s4n stage
xstage5 avdd avss avss vsw pctl nbn s5p s5n stage

* the real cell at the same bias, to check the copy
iictlcheck pctlcheck avss {ictl}
xcheck avdd avss pd pctlcheck vsw nbias nbncheck replica
cwirecheck nbncheck avss 132f

.control
set num_threads=1
set worst = 1000
set failed = 0
* near the low end (about twice the OTA floor), the 800 MHz point and the OTA top, as in the first cut scaled with the OTA
foreach current 28u 102.9u 195u
  alterparam ictl = $current
  reset
  op
  let offset = abs(v(nbn) - v(nbncheck)) * 1e3
  echo "ictl $current: nbn $&v(nbn) V, copy differs from the cell by $&offset mV"
  if offset > 2
    set failed = 1
  end
  ac dec 40 1k 10G
  let loop = -v(nbn) / v(nbnload)
  let magnitude = abs(loop)
  let phase = 180 / pi * cph(loop)
  let unity = -1
  meas ac unity when magnitude=1 fall=1
  if unity > 0
    let margin = -1
    meas ac phaseunity find phase at=$&unity
    let margin = 180 + phaseunity
    let dcgain = db(magnitude[0])
    echo "ictl $current: dc gain $&dcgain dB, unity at $&unity Hz, margin $&margin deg"
    let previous = $worst
    if margin < previous
      set worst = "$&margin"
    end
  else
    echo "ictl $current: no unity-gain crossing"
    set failed = 1
  end
  destroy all
end
let failures = $failed
if failures = 0
  echo "pm_deg = $worst"
else
  echo "replica loop gain could not be measured; no pm_deg printed"
end
.endc
.end
