v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Loop filter common-mode feedback} -100 -480 0 0 0.6 0.6 {}
T {Each pair must stay linear for fp or fn 0.3 V away from vcm,
or the CM gain collapses at the ends of the range.} -100 -430 0 0 0.25 0.25 {}
T {weak inversion,
gate sensing} 75 -65 0 1 0.2 0.2 {}
T {matches mnsensep} 410 20 0 0 0.2 0.2 {}
T {weak inversion,
gate sensing} 715 -65 0 1 0.2 0.2 {}
T {matches mnsensen} 1050 20 0 0 0.2 0.2 {}
T {50 kohm} 215 150 0 0 0.2 0.2 {}
T {50 kohm} 855 150 0 0 0.2 0.2 {}
T {half an nbias unit} 130 340 0 0 0.2 0.2 {}
T {half an nbias unit} 350 340 0 1 0.2 0.2 {}
T {half an nbias unit} 770 340 0 0 0.2 0.2 {}
T {half an nbias unit} 990 340 0 1 0.2 0.2 {}
T {diode, keeps the pairs symmetric} 620 -255 0 1 0.2 0.2 {}
T {diode, 10 uA at balance} 1090 -195 0 1 0.2 0.2 {}
T {half copy, 5 uA at balance} 1350 -195 0 0 0.2 0.2 {}
T {diode that the pump
trim devices mirror} 1350 145 0 0 0.2 0.2 {}
T {holds the trim off
in power-down} 1600 145 0 0 0.2 0.2 {}
N -100 -340 1340 -340 {lab=avdd}
N -100 420 1580 420 {lab=avss}
N -100 0 80 0 {lab=fp}
N -100 200 700 200 {lab=fn}
N 700 0 700 200 {lab=fn}
N 700 0 720 0 {lab=fn}
N 120 0 128 0 {lab=avss}
N 128 0 128 45 {lab=avss}
N 128 45 150 45 {lab=avss}
N 352 0 360 0 {lab=avss}
N 352 0 352 45 {lab=avss}
N 330 45 352 45 {lab=avss}
N 760 0 768 0 {lab=avss}
N 768 0 768 45 {lab=avss}
N 768 45 790 45 {lab=avss}
N 992 0 1000 0 {lab=avss}
N 992 0 992 45 {lab=avss}
N 970 45 992 45 {lab=avss}
N 400 0 420 0 {lab=vcm}
N 1040 0 1060 0 {lab=vcm}
N 120 30 120 270 {lab=tailp}
N 360 30 360 270 {lab=tailpref}
N 760 30 760 270 {lab=tailn}
N 1000 30 1000 270 {lab=tailnref}
N 120 120 210 120 {lab=tailp}
N 270 120 360 120 {lab=tailpref}
N 760 120 850 120 {lab=tailn}
N 910 120 1000 120 {lab=tailnref}
N 60 300 80 300 {lab=nbias}
N 400 300 420 300 {lab=nbias}
N 700 300 720 300 {lab=nbias}
N 1040 300 1060 300 {lab=nbias}
N 120 300 120 330 {lab=avss}
N 120 330 120 420 {lab=avss}
N 360 300 360 330 {lab=avss}
N 360 330 360 420 {lab=avss}
N 760 300 760 330 {lab=avss}
N 760 330 760 420 {lab=avss}
N 1000 300 1000 330 {lab=avss}
N 1000 330 1000 420 {lab=avss}
N 120 -80 120 -30 {lab=sense}
N 760 -80 760 -30 {lab=sense}
N 120 -80 1100 -80 {lab=sense}
N 360 -110 360 -30 {lab=reference}
N 1000 -110 1000 -30 {lab=reference}
N 360 -110 1000 -110 {lab=reference}
N 680 -210 680 -110 {lab=reference}
N 640 -240 640 -180 {lab=reference}
N 640 -180 680 -180 {lab=reference}
N 680 -340 680 -270 {lab=avdd}
N 680 -270 680 -240 {lab=avdd}
N 1100 -210 1100 -80 {lab=sense}
N 1140 -240 1140 -180 {lab=sense}
N 1100 -180 1140 -180 {lab=sense}
N 1100 -340 1100 -270 {lab=avdd}
N 1100 -270 1100 -240 {lab=avdd}
N 1140 -240 1300 -240 {lab=sense}
N 1340 -340 1340 -270 {lab=avdd}
N 1340 -270 1340 -240 {lab=avdd}
N 1340 -210 1340 70 {lab=cmctl}
N 1270 100 1300 100 {lab=cmctl}
N 1270 40 1270 100 {lab=cmctl}
N 1270 40 1340 40 {lab=cmctl}
N 1340 -40 1580 -40 {lab=cmctl}
N 1580 -40 1580 70 {lab=cmctl}
N 1580 -40 1700 -40 {lab=cmctl}
N 1620 100 1640 100 {lab=pd}
N 1340 100 1340 130 {lab=avss}
N 1340 130 1340 420 {lab=avss}
N 1580 100 1580 130 {lab=avss}
N 1580 130 1580 420 {lab=avss}
C {iopin.sym} -100 -340 0 1 {name=p1 lab=avdd}
C {iopin.sym} -100 420 0 1 {name=p2 lab=avss}
C {ipin.sym} -100 -140 0 0 {name=p3 lab=pd}
C {ipin.sym} -100 0 0 0 {name=p4 lab=fp}
C {ipin.sym} -100 200 0 0 {name=p5 lab=fn}
C {ipin.sym} -100 -220 0 0 {name=p6 lab=vcm}
C {ipin.sym} -100 -180 0 0 {name=p7 lab=nbias}
C {opin.sym} 1700 -40 0 0 {name=p8 lab=cmctl}
C {lab_pin.sym} 150 45 0 1 {name=l1 lab=avss}
C {lab_pin.sym} 330 45 0 0 {name=l2 lab=avss}
C {lab_pin.sym} 790 45 0 1 {name=l3 lab=avss}
C {lab_pin.sym} 970 45 0 0 {name=l4 lab=avss}
C {lab_pin.sym} 420 0 0 1 {name=l5 lab=vcm}
C {lab_pin.sym} 1060 0 0 1 {name=l6 lab=vcm}
C {lab_pin.sym} 60 300 0 0 {name=l7 lab=nbias}
C {lab_pin.sym} 420 300 0 1 {name=l8 lab=nbias}
C {lab_pin.sym} 700 300 0 0 {name=l9 lab=nbias}
C {lab_pin.sym} 1060 300 0 1 {name=l10 lab=nbias}
C {lab_pin.sym} 1640 100 0 1 {name=l11 lab=pd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 300 0 0 {name=mntailp l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 300 0 1 {name=mntailpref l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 300 0 0 {name=mntailn l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 300 0 1 {name=mntailnref l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 240 120 3 0 {name=rdegenp w=0.5u l=96u model=rppd body=avss spiceprefix=X b=0 m=1 value=49.5k}
C {sg13g2_pr/rppd.sym} 880 120 3 0 {name=rdegenn w=0.5u l=96u model=rppd body=avss spiceprefix=X b=0 m=1 value=49.5k}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=mnsensep l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 0 0 1 {name=mnrefp l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 0 0 0 {name=mnsensen l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 0 0 1 {name=mnrefn l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -240 0 0 {name=mpreference l=1u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -240 0 1 {name=mpsense l=1u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -240 0 0 {name=mpcopy l=1u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 100 0 0 {name=mncmctl l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 1 {name=mnpowerdown l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 220 -80 0 0 {name=w1 lab=sense}
C {lab_wire.sym} 500 -110 0 0 {name=w2 lab=reference}
C {lab_wire.sym} 200 120 0 0 {name=w3 lab=tailp}
C {lab_wire.sym} 272 120 0 1 {name=w4 lab=tailpref}
C {lab_wire.sym} 840 120 0 0 {name=w5 lab=tailn}
C {lab_wire.sym} 912 120 0 1 {name=w6 lab=tailnref}
