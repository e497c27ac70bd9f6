Power-down current of the logic and bias

* supplies, metered separately
Vdvdd dvdd 0 {dvdd}
Vavdd avdd 0 {vdd}
Vbench vbench 0 {dvdd}

* pd held high, reference still running at 100 MHz, ring stopped
.param edge=60p
Vref refsource 0 pulse(0 {dvdd} 3n {edge} {edge} {5n-edge} 10n)
Vpd pdsource 0 {dvdd}
Vclk clksource 0 0
xrefbuf ref refsource vbench 0 sg13g2_buf_1
xpdbuf pd pdsource vbench 0 sg13g2_buf_1
xclkbuf clk clksource vbench 0 sg13g2_buf_2

xsequencer dvdd 0 pd ref refg init initb rst rstb sequencer
xpfd dvdd 0 refg fb rst up upb dn dnb pfd
xdivider dvdd 0 clk rst fb divider
xbias avdd 0 pd nbias pbias nflat vcm vsw bias

* charge-pump switch loads
xupload upload up vbench 0 sg13g2_inv_1
xupbload upbload upb vbench 0 sg13g2_inv_1
xdnload dnload dn vbench 0 sg13g2_inv_1
xdnbload dnbload dnb vbench 0 sg13g2_inv_1

.save i(Vdvdd) i(Vavdd)

.control
set num_threads=1
tran 10p 250n 0 50p
linearize

* mean over the last 200 ns
let step = time[1] - time[0]
let first = floor(50n / step)
let last = length(time) - 1
let logic_ua = -mean(i(Vdvdd)[first,last]) * 1e6
let bias_ua = -mean(i(Vavdd)[first,last]) * 1e6
let total_ua = logic_ua + bias_ua
echo "logic_pd_ua = $&logic_ua"
echo "bias_pd_ua = $&bias_ua"
echo "pdlogic_ua = $&total_ua"
.endc
.end
