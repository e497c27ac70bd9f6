PFD pulse widths with ref leading, lagging and aligned

* supplies
Vdvdd dvdd 0 {dvdd}
Vbench vbench 0 {dvdd}

* stimulus: five cycles each of ref leading by 1 ns, lagging by 1 ns, and aligned
.param period=10n edge=60p
Vref refsource 0 pulse(0 {dvdd} 3n {edge} {edge} {period/2-edge} {period})
Vfb fbsource 0 pwl(0 0
+ 4n 0 {4n+edge} {dvdd} {9n-edge} {dvdd} 9n 0
+ 14n 0 {14n+edge} {dvdd} {19n-edge} {dvdd} 19n 0
+ 24n 0 {24n+edge} {dvdd} {29n-edge} {dvdd} 29n 0
+ 34n 0 {34n+edge} {dvdd} {39n-edge} {dvdd} 39n 0
+ 44n 0 {44n+edge} {dvdd} {49n-edge} {dvdd} 49n 0
+ 52n 0 {52n+edge} {dvdd} {57n-edge} {dvdd} 57n 0
+ 62n 0 {62n+edge} {dvdd} {67n-edge} {dvdd} 67n 0
+ 72n 0 {72n+edge} {dvdd} {77n-edge} {dvdd} 77n 0
+ 82n 0 {82n+edge} {dvdd} {87n-edge} {dvdd} 87n 0
+ 92n 0 {92n+edge} {dvdd} {97n-edge} {dvdd} 97n 0
+ 103n 0 {103n+edge} {dvdd} {108n-edge} {dvdd} 108n 0
+ 113n 0 {113n+edge} {dvdd} {118n-edge} {dvdd} 118n 0
+ 123n 0 {123n+edge} {dvdd} {128n-edge} {dvdd} 128n 0
+ 133n 0 {133n+edge} {dvdd} {138n-edge} {dvdd} 138n 0
+ 143n 0 {143n+edge} {dvdd} {148n-edge} {dvdd} 148n 0)
Vrst rstsource 0 pwl(0 {dvdd} 1n {dvdd} {1n+edge} 0)

* drivers on the bench supply
xrefbuf ref refsource vbench 0 sg13g2_buf_1
xfbbuf fb fbsource vbench 0 sg13g2_buf_1
xrstbuf rst rstsource vbench 0 sg13g2_buf_1

xpfd dvdd 0 ref fb rst up upb dn dnb pfd

* charge-pump switch loads
xupload upload up vbench 0 sg13g2_inv_1
xupbload upbload upb vbench 0 sg13g2_inv_1
xdnload dnload dn vbench 0 sg13g2_inv_1
xdnbload dnbload dnb vbench 0 sg13g2_inv_1
Cup up 0 5f
Cupb upb 0 5f
Cdn dn 0 5f
Cdnb dnb 0 5f

.save v(up) v(dn) v(ref) v(fb) v(dvdd)

.control
set num_threads=1
tran 2p 152n 0 10p
linearize
let step = time[1] - time[0]
let threshold = mean(v(dvdd)) / 2
let uphigh = v(up) gt threshold
let dnhigh = v(dn) gt threshold
let cycle = 10n

* width of each pulse, cycle by cycle, on the fixed grid
let upwidth = vector(15)
let dnwidth = vector(15)
let index = 0
while index < 15
  let first = floor((index * cycle + 1.5n) / step)
  let last = floor(((index + 1) * cycle + 1.5n) / step) - 1
  let upwidth[index] = mean(uphigh[first,last]) * (last - first + 1) * step * 1e12
  let dnwidth[index] = mean(dnhigh[first,last]) * (last - first + 1) * step * 1e12
  let index = index + 1
end

* skip the first cycle of each case
let lead_up_ps = mean(upwidth[1,4])
let lead_dn_ps = mean(dnwidth[1,4])
let lag_up_ps = mean(upwidth[6,9])
let lag_dn_ps = mean(dnwidth[6,9])
let aligned_up_ps = mean(upwidth[11,14])
let aligned_dn_ps = mean(dnwidth[11,14])
let aligned_min_ps = vecmin(upwidth[11,14])
if vecmin(dnwidth[11,14]) < aligned_min_ps
  let aligned_min_ps = vecmin(dnwidth[11,14])
end
echo "lead_up_ps = $&lead_up_ps"
echo "lead_dn_ps = $&lead_dn_ps"
echo "lag_up_ps = $&lag_up_ps"
echo "lag_dn_ps = $&lag_dn_ps"
echo "aligned_up_ps = $&aligned_up_ps"
echo "aligned_dn_ps = $&aligned_dn_ps"
echo "pulse_min_ps = $&aligned_min_ps"

* net pump time: ref leading must give up, lagging dn, aligned neither
let lead_net_ps = lead_up_ps - lead_dn_ps
let lag_net_ps = lag_dn_ps - lag_up_ps
let aligned_net_ps = abs(aligned_up_ps - aligned_dn_ps)
echo "lead_net_ps = $&lead_net_ps"
echo "lag_net_ps = $&lag_net_ps"
echo "aligned_net_ps = $&aligned_net_ps"
.endc
.end
