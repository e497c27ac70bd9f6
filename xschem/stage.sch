v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ring delay stage} -600 -440 0 0 0.6 0.6 {}
T {14 of the 10 pctl diode fingers,
2.5 um each for headroom at
1.08 V and 100 C, long L for
supply rejection} 110 -255 0 0 0.2 0.2 {}
T {switches the tail fully on a
0.5 V swing; wide, so that the
gain at the crossing stays above
one when nbn nears avdd at 1.32 V} -150 -20 0 0 0.2 0.2 {}
T {matched to mpinp} 150 -20 0 1 0.2 0.2 {}
T {matched to msourcep} -350 200 0 0 0.2 0.2 {}
T {matched to mdiodep} -150 200 0 0 0.2 0.2 {}
T {small so the swing holds
at the fast low end} 150 200 0 1 0.2 0.2 {}
T {strong enough to sink the
top's current at 100 C before
nbn reaches the rail} 350 200 0 1 0.2 0.2 {}
N -600 -320 0 -320 {lab=avdd}
N -600 260 360 260 {lab=avss}
N -600 -220 -40 -220 {lab=pctl}
N 0 -320 0 -250 {lab=avdd}
N 0 -250 0 -220 {lab=avdd}
N 0 -190 0 -140 {lab=tail}
N -160 -140 160 -140 {lab=tail}
N -160 -140 -160 -90 {lab=tail}
N -160 -90 -160 -60 {lab=tail}
N 160 -140 160 -90 {lab=tail}
N 160 -90 160 -60 {lab=tail}
N -600 -60 -200 -60 {lab=inp}
N -600 -180 260 -180 {lab=inn}
N 260 -180 260 -60 {lab=inn}
N 200 -60 260 -60 {lab=inn}
N -160 -30 -160 120 {lab=outn}
N 160 -30 160 120 {lab=outp}
N -250 150 -200 150 {lab=outn}
N -250 90 -250 150 {lab=outn}
N -250 90 -160 90 {lab=outn}
N 200 150 250 150 {lab=outp}
N 250 90 250 150 {lab=outp}
N 160 90 250 90 {lab=outp}
N -360 60 -360 120 {lab=outn}
N -360 60 -160 60 {lab=outn}
N 360 60 360 120 {lab=outp}
N 160 60 360 60 {lab=outp}
N -420 150 -400 150 {lab=nbn}
N 400 150 420 150 {lab=nbn}
N -360 150 -360 180 {lab=avss}
N -360 180 -360 260 {lab=avss}
N -160 150 -160 180 {lab=avss}
N -160 180 -160 260 {lab=avss}
N 160 150 160 180 {lab=avss}
N 160 180 160 260 {lab=avss}
N 360 150 360 180 {lab=avss}
N 360 180 360 260 {lab=avss}
N 160 -10 600 -10 {lab=outp}
N -160 30 600 30 {lab=outn}
C {iopin.sym} -600 -320 0 1 {name=p1 lab=avdd}
C {iopin.sym} -600 260 0 1 {name=p2 lab=avss}
C {ipin.sym} -600 -60 0 0 {name=p3 lab=inp}
C {ipin.sym} -600 -180 0 0 {name=p4 lab=inn}
C {ipin.sym} -600 -220 0 0 {name=p5 lab=pctl}
C {ipin.sym} -600 -260 0 0 {name=p6 lab=nbn}
C {opin.sym} 600 -10 0 0 {name=p7 lab=outp}
C {opin.sym} 600 30 0 0 {name=p8 lab=outn}
C {lab_pin.sym} -420 150 0 0 {name=l1 lab=nbn}
C {lab_pin.sym} 420 150 0 1 {name=l2 lab=nbn}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -220 0 0 {name=mtail l=1u w=35u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -180 -60 0 0 {name=mpinp l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -60 0 1 {name=mpinn l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 150 0 1 {name=mdiodep l=0.3u w=0.9u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 150 0 1 {name=msourcep l=0.3u w=1.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 150 0 0 {name=mdioden l=0.3u w=0.9u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 150 0 0 {name=msourcen l=0.3u w=1.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} -60 -140 0 0 {name=w1 lab=tail}
