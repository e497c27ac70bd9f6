v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Control-current OTA} -500 -420 0 0 0.6 0.6 {}
T {local inverse of pd} -340 230 0 0 0.2 0.2 {}
T {passes nflat
while powered} -90 205 0 0 0.2 0.2 {}
T {grounds the tail gates
in power-down} 90 370 0 0 0.2 0.2 {}
T {86 uA at typical, long for output
resistance at the low drain level;
1.79 times the first cut for the
drawn ring's wiring and wider loads} 330 345 0 0 0.2 0.2 {}
T {matches mntailp} 670 375 0 1 0.2 0.2 {}
T {1.9 kohm, full steering at 0.3 V
with the larger tails} 440 150 0 0 0.2 0.2 {}
T {weak inversion so the sources
stay near 0.2 V at ss} 275 -65 0 1 0.2 0.2 {}
T {matches mnpairp} 725 -65 0 0 0.2 0.2 {}
T {same diode as the replica's,
equal drain levels} 740 -200 0 0 0.2 0.2 {}
T {cascode at the pair's density,
its drain follows avdd} 1180 60 0 0 0.2 0.2 {}
T {gate on vcm, not on fp or fn, so the
floor stays put and the transfer
stays monotonic at the low end} 1180 170 0 0 0.2 0.2 {}
T {14 uA, 0.15 of one tail,
same density as the tails} 1180 290 0 0 0.2 0.2 {}
N -500 -320 680 -320 {lab=avdd}
N -500 440 1100 440 {lab=avss}
N -500 280 -340 280 {lab=pd}
N -260 280 -180 280 {lab=pdb}
N -180 280 -180 330 {lab=pdb}
N -180 330 -140 330 {lab=pdb}
N -500 400 -100 400 {lab=nflat}
N -100 360 -100 400 {lab=nflat}
N -100 330 -92 330 {lab=avss}
N -92 330 -92 375 {lab=avss}
N -92 375 -70 375 {lab=avss}
N -100 250 -100 300 {lab=tailgate}
N -130 250 -100 250 {lab=tailgate}
N -100 250 240 250 {lab=tailgate}
N 240 250 240 300 {lab=tailgate}
N 240 300 280 300 {lab=tailgate}
N 80 250 80 300 {lab=tailgate}
N 20 330 40 330 {lab=pd}
N 80 330 80 360 {lab=avss}
N 80 360 80 440 {lab=avss}
N -500 0 280 0 {lab=fp}
N -500 190 760 190 {lab=fn}
N 760 0 760 190 {lab=fn}
N 720 0 760 0 {lab=fn}
N 320 0 328 0 {lab=avss}
N 328 0 328 45 {lab=avss}
N 328 45 350 45 {lab=avss}
N 672 0 680 0 {lab=avss}
N 672 0 672 45 {lab=avss}
N 650 45 672 45 {lab=avss}
N 320 30 320 270 {lab=sourcep}
N 680 30 680 270 {lab=sourcen}
N 320 120 490 120 {lab=sourcep}
N 550 120 680 120 {lab=sourcen}
N 320 300 320 330 {lab=avss}
N 320 330 320 440 {lab=avss}
N 680 300 680 330 {lab=avss}
N 680 330 680 440 {lab=avss}
N 720 300 740 300 {lab=tailgate}
N 320 -100 320 -30 {lab=ictl}
N 320 -100 1100 -100 {lab=ictl}
N 1100 -100 1300 -100 {lab=ictl}
N 680 -170 680 -30 {lab=drainn}
N 720 -200 720 -140 {lab=drainn}
N 680 -140 720 -140 {lab=drainn}
N 680 -320 680 -230 {lab=avdd}
N 680 -230 680 -200 {lab=avdd}
N 1100 -100 1100 70 {lab=ictl}
N 1040 100 1060 100 {lab=vcm}
N 1100 100 1108 100 {lab=avss}
N 1108 100 1108 145 {lab=avss}
N 1108 145 1130 145 {lab=avss}
N 1100 130 1100 270 {lab=floorfoot}
N 1040 300 1060 300 {lab=tailgate}
N 1100 300 1100 330 {lab=avss}
N 1100 330 1100 440 {lab=avss}
N -500 100 -440 100 {lab=vcm}
C {iopin.sym} -500 -320 0 1 {name=p1 lab=avdd}
C {iopin.sym} -500 440 0 1 {name=p2 lab=avss}
C {ipin.sym} -500 280 0 0 {name=p3 lab=pd}
C {ipin.sym} -500 0 0 0 {name=p4 lab=fp}
C {ipin.sym} -500 190 0 0 {name=p5 lab=fn}
C {ipin.sym} -500 100 0 0 {name=p6 lab=vcm}
C {ipin.sym} -500 400 0 0 {name=p7 lab=nflat}
C {opin.sym} 1300 -100 0 0 {name=p8 lab=ictl}
C {lab_pin.sym} -70 375 0 1 {name=l1 lab=avss}
C {lab_pin.sym} 20 330 0 0 {name=l2 lab=pd}
C {lab_pin.sym} 350 45 0 1 {name=l3 lab=avss}
C {lab_pin.sym} 650 45 0 0 {name=l4 lab=avss}
C {lab_pin.sym} -130 250 0 0 {name=l7 lab=tailgate}
C {lab_pin.sym} 740 300 0 1 {name=l5 lab=tailgate}
C {lab_pin.sym} 1040 100 0 0 {name=l6 lab=vcm}
C {lab_pin.sym} 1040 300 0 0 {name=l8 lab=tailgate}
C {lab_pin.sym} 1130 145 0 1 {name=l9 lab=avss}
C {lab_pin.sym} -440 100 0 1 {name=l10 lab=vcm}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -300 280 0 0 {name=xpdinvert VDD=avdd VSS=avss prefix=sg13g2_}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 330 0 0 {name=mnpass l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 330 0 0 {name=mnclamp l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=mntailp l=2u w=26.2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 300 0 1 {name=mntailn l=2u w=26.2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 520 120 3 0 {name=rdegen w=1.6u l=11.5u model=rppd body=avss spiceprefix=X b=0 m=1 value=1.89k}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=mnpairp l=0.5u w=73.5u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 1 {name=mnpairn l=0.5u w=73.5u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -200 0 1 {name=mpload l=1u w=25u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 100 0 0 {name=mnfloorcas l=0.5u w=10.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 300 0 0 {name=mnfloor l=2u w=3.96u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} -190 280 0 0 {name=w1 lab=pdb}
C {lab_wire.sym} 460 120 0 0 {name=w2 lab=sourcep}
C {lab_wire.sym} 552 120 0 1 {name=w3 lab=sourcen}
C {lab_wire.sym} 680 -60 0 0 {name=w4 lab=drainn}
C {lab_wire.sym} 1100 220 0 0 {name=w5 lab=floorfoot}
