Divider ratio at the top of the ring's range

* supplies
Vdvdd dvdd 0 {dvdd}
Vbench vbench 0 {dvdd}

* clock by corner: 1.4 GHz slow, 1.6 GHz typical, 2.3 GHz fast
.param fclk = {dvdd > 1.3 ? 2.3e9 : (dvdd < 1.1 ? 1.4e9 : 1.6e9)}
.param period = {1/fclk} edge=50p
Vclk clksource 0 pulse(0 {dvdd} 2n {edge} {edge} {period/2-edge} {period})
Vrst rstsource 0 pwl(0 {dvdd} 1n {dvdd} {1n+edge} 0)

* ph0 buffer and reset driver
xclkbuf clk clksource vbench 0 sg13g2_buf_2
xrstbuf rst rstsource vbench 0 sg13g2_buf_1

xdivider dvdd 0 clk rst fb divider

* PFD clock pin as load
xload loadq loadqb fb vbench rst vbench 0 sg13g2_dfrbp_1
Cfb fb 0 5f

.save v(clk) v(fb) v(dvdd)

.control
set num_threads=1
tran 2p 32n 0 5p
linearize
let threshold = mean(v(dvdd)) / 2
let n = length(time)

* rising edges of clk and fb after reset, on the fixed grid
let clkhigh = v(clk) gt threshold
let fbhigh = v(fb) gt threshold
let clkedges = 0
let fbedges = 0
let fbfirst = 0
let fblast = 0
let clkatfirst = 0
let clkatlast = 0
let index = 1
while index < n
  if clkhigh[index] > clkhigh[index - 1]
    let clkedges = clkedges + 1
  end
  if fbhigh[index] > fbhigh[index - 1]
    let fbedges = fbedges + 1
    if fbedges = 1
      let clkatfirst = clkedges
    end
    let clkatlast = clkedges
  end
  let index = index + 1
end

* clock edges per fb period between the first and last fb edges
let ratio = 0
if fbedges > 1
  let ratio = (clkatlast - clkatfirst) / (fbedges - 1)
end
let fclk_ghz = clkedges / (time[n - 1] - 2n) / 1e9
echo "clk_ghz = $&fclk_ghz"
echo "fb_edges = $&fbedges"
echo "divide_ratio = $&ratio"
.endc
.end
