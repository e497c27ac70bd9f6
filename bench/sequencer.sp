Sequencer timing from power-down release

* supplies
Vdvdd dvdd 0 {dvdd}
Vbench vbench 0 {dvdd}

* stimulus: 100 MHz reference, pd falls at 50 ns and rises again at 200 ns
.param edge=60p
Vref refsource 0 pulse(0 {dvdd} 3n {edge} {edge} {5n-edge} 10n)
Vpd pdsource 0 pwl(0 {dvdd} 50n {dvdd} {50n+edge} 0 200n 0 {200n+edge} {dvdd})
xrefbuf ref refsource vbench 0 sg13g2_buf_1
xpdbuf pd pdsource vbench 0 sg13g2_buf_1

xsequencer dvdd 0 pd ref refg init initb rst rstb sequencer

* loads: PFD ref flop on refg, PFD and divider resets on rst, filter switches on init
xrefgload loadq loadqb refg vbench vbench vbench 0 sg13g2_dfrbp_1
xrstpfd loadnor vbench vbench rst vbench 0 sg13g2_a21oi_1
xrstdiv loaddiv rst vbench 0 sg13g2_inv_1
Cinit init 0 20f
Cinitb initb 0 20f
Crstb rstb 0 10f

.save v(pd) v(refg) v(init) v(rst) v(initb) v(rstb) v(dvdd)

.control
set num_threads=1
tran 5p 300n 0 20p
linearize
let threshold = mean(v(dvdd)) / 2
let n = length(time)
let pdhigh = v(pd) gt threshold
let inithigh = v(init) gt threshold
let rsthigh = v(rst) gt threshold
let refghigh = v(refg) gt threshold

* edge times on the fixed grid
let pdfall = 0
let pdrise = 0
let initrise = 0
let initfall = 0
let rstfall = 0
let refgedges = 0
let index = 1
while index < n
  if pdhigh[index] < pdhigh[index - 1]
    let pdfall = time[index]
  end
  if pdhigh[index] > pdhigh[index - 1]
    let pdrise = time[index]
  end
  if inithigh[index] > inithigh[index - 1]
    let initrise = time[index]
  end
  if inithigh[index] < inithigh[index - 1]
    let initfall = time[index]
  end
  if rsthigh[index] < rsthigh[index - 1]
    let rstfall = time[index]
  end
  if pdhigh[index] > 0
    if refghigh[index] > refghigh[index - 1]
      let refgedges = refgedges + 1
    end
  end
  let index = index + 1
end

* state before release and at the end of power-down
let before = floor(45n / (time[1] - time[0]))
let init_pd_v = v(init)[before]
let initb_pd_v = v(initb)[before]
let rst_pd_v = v(rst)[before]
let rstb_pd_v = v(rstb)[before]
let init_rise_ns = (initrise - pdfall) * 1e9
let init_fall_ns = (initfall - pdfall) * 1e9
let rst_fall_ns = (rstfall - pdfall) * 1e9
let init_cycles = (initfall - initrise) / 10n
echo "init_rise_ns = $&init_rise_ns"
echo "init_fall_ns = $&init_fall_ns"
echo "rst_fall_ns = $&rst_fall_ns"
echo "init_cycles = $&init_cycles"
echo "refg_edges_pd = $&refgedges"
echo "init_pd_v = $&init_pd_v"
echo "initb_pd_v = $&initb_pd_v"
echo "rst_pd_v = $&rst_pd_v"
echo "rstb_pd_v = $&rstb_pd_v"
.endc
.end
