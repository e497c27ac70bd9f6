v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Replica bias} -560 -540 0 0 0.6 0.6 {}
T {Capacitor sizes are written in metres so that the symbol can show the capacitance.} -560 -480 0 0 0.25 0.25 {}
T {pd inverter} -280 -300 0 0 0.2 0.2 {}
T {pd inverter} -280 -190 0 0 0.2 0.2 {}
T {pulls pctl to avdd
so every tail stops} -90 -255 0 0 0.2 0.2 {}
T {carries ictl, fingers
match the stage tails} 70 -200 0 1 0.2 0.2 {}
T {half a stage tail} 330 -255 0 0 0.2 0.2 {}
T {on-side input
held fully on} 210 -60 0 0 0.2 0.2 {}
T {off side at the high level,
as in a stage} 500 -80 0 0 0.2 0.2 {}
T {half a stage diode load} 210 140 0 0 0.2 0.2 {}
T {half a stage
source load} 470 120 0 0 0.2 0.2 {}
T {amplifier load} 770 -255 0 1 0.2 0.2 {}
T {matched to mmirror} 990 -255 0 0 0.2 0.2 {}
T {weak inversion, gm set
by the tail current} 790 30 0 0 0.2 0.2 {}
T {matched to mampsense} 1040 120 0 0 0.2 0.2 {}
T {10 uA from nbias} 895 290 0 0 0.2 0.2 {}
T {dominant pole for phase margin} 1000 0 0 0 0.2 0.2 {}
T {holds nbn at avss} 1350 20 0 0 0.2 0.2 {}
N -560 -400 980 -400 {lab=avdd}
N -560 400 420 400 {lab=avss}
N -560 -245 -430 -245 {lab=pd}
N -430 -300 -430 -190 {lab=pd}
N -430 -300 -400 -300 {lab=pd}
N -430 -190 -400 -190 {lab=pd}
N -360 -400 -360 -330 {lab=avdd}
N -360 -330 -360 -300 {lab=avdd}
N -360 -270 -360 -220 {lab=pdb}
N -360 -190 -360 -160 {lab=avss}
N -360 -160 -360 -140 {lab=avss}
N -360 -245 -180 -245 {lab=pdb}
N -180 -300 -180 -245 {lab=pdb}
N -180 -300 -140 -300 {lab=pdb}
N -100 -400 -100 -330 {lab=avdd}
N -100 -330 -100 -300 {lab=avdd}
N -100 -270 -100 -20 {lab=pctl}
N -560 -20 80 -20 {lab=pctl}
N 80 -400 80 -330 {lab=avdd}
N 80 -330 80 -300 {lab=avdd}
N 80 -270 80 -20 {lab=pctl}
N 120 -300 120 -240 {lab=pctl}
N 80 -240 120 -240 {lab=pctl}
N 120 -300 280 -300 {lab=pctl}
N 320 -400 320 -330 {lab=avdd}
N 320 -330 320 -300 {lab=avdd}
N 320 -270 320 -170 {lab=tail}
N 200 -170 440 -170 {lab=tail}
N 200 -170 200 -130 {lab=tail}
N 200 -130 200 -100 {lab=tail}
N 440 -170 440 -130 {lab=tail}
N 440 -130 440 -100 {lab=tail}
N 140 -100 160 -100 {lab=avss}
N 480 -100 500 -100 {lab=vsw}
N 440 -70 440 -40 {lab=avss}
N 200 -70 200 70 {lab=replica}
N 110 100 160 100 {lab=replica}
N 110 40 110 100 {lab=replica}
N 110 40 200 40 {lab=replica}
N 200 10 420 10 {lab=replica}
N 420 10 420 70 {lab=replica}
N 200 100 200 130 {lab=avss}
N 200 130 200 400 {lab=avss}
N 420 100 420 130 {lab=avss}
N 420 130 420 400 {lab=avss}
N 460 100 560 100 {lab=nbn}
N 560 100 560 330 {lab=nbn}
N 560 330 1180 330 {lab=nbn}
N 1180 -100 1180 330 {lab=nbn}
N 420 10 640 10 {lab=replica}
N 640 10 640 100 {lab=replica}
N 640 100 740 100 {lab=replica}
N 780 -400 780 -330 {lab=avdd}
N 780 -330 780 -300 {lab=avdd}
N 780 -270 780 70 {lab=mirror}
N 820 -300 820 -230 {lab=mirror}
N 780 -230 820 -230 {lab=mirror}
N 820 -300 940 -300 {lab=mirror}
N 980 -400 980 -330 {lab=avdd}
N 980 -330 980 -300 {lab=avdd}
N 980 -270 980 70 {lab=nbn}
N 780 130 780 170 {lab=amptail}
N 980 130 980 170 {lab=amptail}
N 780 170 980 170 {lab=amptail}
N 880 170 880 220 {lab=amptail}
N 820 250 840 250 {lab=nbias}
N 1020 100 1040 100 {lab=vsw}
N 880 250 880 280 {lab=avss}
N 880 280 880 300 {lab=avss}
N 980 -100 1080 -100 {lab=nbn}
N 1080 -100 1180 -100 {lab=nbn}
N 1080 -40 1080 -20 {lab=avss}
N 1180 -100 1300 -100 {lab=nbn}
N 1300 -100 1460 -100 {lab=nbn}
N 1300 -100 1300 -30 {lab=nbn}
N 1340 0 1360 0 {lab=pd}
N 1300 0 1300 30 {lab=avss}
N 1300 30 1300 60 {lab=avss}
C {iopin.sym} -560 -400 0 1 {name=p1 lab=avdd}
C {iopin.sym} -560 400 0 1 {name=p2 lab=avss}
C {ipin.sym} -560 -245 0 0 {name=p3 lab=pd}
C {iopin.sym} -560 -20 0 1 {name=p4 lab=pctl}
C {ipin.sym} -560 100 0 0 {name=p5 lab=vsw}
C {ipin.sym} -560 140 0 0 {name=p6 lab=nbias}
C {opin.sym} 1460 -100 0 0 {name=p7 lab=nbn}
C {lab_pin.sym} -360 -140 0 0 {name=l1 lab=avss}
C {lab_pin.sym} 140 -100 0 0 {name=l2 lab=avss}
C {lab_pin.sym} 500 -100 0 1 {name=l3 lab=vsw}
C {lab_pin.sym} 440 -40 0 1 {name=l4 lab=avss}
C {lab_pin.sym} 820 250 0 0 {name=l5 lab=nbias}
C {lab_pin.sym} 1040 100 0 1 {name=l6 lab=vsw}
C {lab_pin.sym} 880 300 0 0 {name=l7 lab=avss}
C {lab_pin.sym} 1080 -20 0 1 {name=l8 lab=avss}
C {lab_pin.sym} 1360 0 0 1 {name=l9 lab=pd}
C {lab_pin.sym} 1300 60 0 1 {name=l10 lab=avss}
C {lab_pin.sym} 780 100 0 1 {name=l11 lab=avss}
C {lab_pin.sym} 980 100 0 0 {name=l12 lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 1 {name=mdiode l=1u w=25u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=mtail l=1u w=17.5u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -100 0 0 {name=mon l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -100 0 1 {name=moff l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 100 0 0 {name=mdiodeload l=0.3u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 100 0 1 {name=msourceload l=0.3u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 250 0 0 {name=mamptail l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 100 0 0 {name=mampsense l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 1 {name=mampref l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 1 {name=mmirror l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -300 0 0 {name=mmirrorout l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1080 -70 0 1 {name=ccomp model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 -300 0 0 {name=mpdinvp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 -190 0 0 {name=mpdinvn l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 -300 0 0 {name=mpctloff l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 0 0 1 {name=mnbnoff l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} -200 -245 0 0 {name=w1 lab=pdb}
C {lab_wire.sym} 300 -170 0 0 {name=w2 lab=tail}
C {lab_wire.sym} 320 10 0 0 {name=w3 lab=replica}
C {lab_wire.sym} 920 -300 0 0 {name=w4 lab=mirror}
C {lab_wire.sym} 860 170 0 0 {name=w5 lab=amptail}
