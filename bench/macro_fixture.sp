* Azolock macro fixture

.include ../spice/azolock.spice
.include ../spice/core.spice
.include ../spice/vco.spice
.include ../spice/ring.spice

* supplies through 1 ohm with an optional square ripple on avdd, grounds joined outside the macro
vavdd avdd_source 0 pulse({vdd - ripple / 2} {vdd + ripple / 2} 0 1n 1n 24n 50n)
ravdd avdd_source avdd 1
vdvdd dvdd_source 0 {dvdd}
rdvdd dvdd_source dvdd 1
vavss avss 0 0
vdvss dvss 0 0

* reference and power-down through cell drivers of their own
vref ref_ideal 0 pulse(0 {dvdd} {refdelay} 60p 60p 4.94n 10n)
vpd pd_ideal 0 pwl(0 {pdhigh * dvdd} {pdrelease} {pdhigh * dvdd} {pdrelease + 100p} 0)
vdrive drive 0 {dvdd}
xrefdrive ref_ideal ref drive 0 driver
xpddrive pd_ideal pd drive 0 driver
.subckt driver a y vdd vss
x1 y a vdd vss sg13g2_buf_2
.ends

* the test controller holds the force switches open with test_en low; its synchronisers load fb and rst
xdut avdd avss dvdd dvss ref pd dvss dvss ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 fb rst azolock
xfbload fbsync fb dvdd dvss sg13g2_buf_1
xrstload rstsync rst dvdd dvss sg13g2_buf_1

* phase loads: one buffer each on its own supply, and wire
vload load 0 {vdd}
xl0 out0 ph0 load 0 sg13g2_buf_2
xl1 out1 ph1 load 0 sg13g2_buf_2
xl2 out2 ph2 load 0 sg13g2_buf_2
xl3 out3 ph3 load 0 sg13g2_buf_2
xl4 out4 ph4 load 0 sg13g2_buf_2
xl5 out5 ph5 load 0 sg13g2_buf_2
xl6 out6 ph6 load 0 sg13g2_buf_2
xl7 out7 ph7 load 0 sg13g2_buf_2
xl8 out8 ph8 load 0 sg13g2_buf_2
xl9 out9 ph9 load 0 sg13g2_buf_2
xl10 out10 ph10 load 0 sg13g2_buf_2
xl11 out11 ph11 load 0 sg13g2_buf_2
cw0 ph0 0 10f
cw1 ph1 0 10f
cw2 ph2 0 10f
cw3 ph3 0 10f
cw4 ph4 0 10f
cw5 ph5 0 10f
cw6 ph6 0 10f
cw7 ph7 0 10f
cw8 ph8 0 10f
cw9 ph9 0 10f
cw10 ph10 0 10f
cw11 ph11 0 10f
