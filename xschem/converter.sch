v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ring to CMOS converter} -200 -520 0 0 0.6 0.6 {}
T {comparator for php} 130 -460 0 0 0.3 0.3 {}
T {comparator for phn} 130 95 0 0 0.3 0.3 {}
T {80 uA, eight pbias units: the comparator
slews its output past the inverter at the
ring's forced top at slow} 400 -300 0 0 0.2 0.2 {}
T {wide for gain on the
small ring swing} 155 -205 0 1 0.2 0.2 {}
T {matched to minp1} 530 -165 0 0 0.2 0.2 {}
T {mirror load, sets the
balance near the
inverter threshold} 250 0 0 0 0.2 0.2 {}
T {matched to mmirp1} 450 20 0 0 0.2 0.2 {}
T {defined low in power-down} 650 20 0 0 0.2 0.2 {}
T {as wide as the pull-down: trips
below the comparator's 0.85 V top
at 1.32 V, pulls up in time at 1.08 V} 810 -275 0 0 0.2 0.2 {}
T {short pull-down; with the
pull-up it sets the trip point} 810 -20 0 0 0.2 0.2 {}
T {drives the pin buffer and
10 fF of wire at 2 GHz} 1010 -275 0 0 0.2 0.2 {}
T {pull-down sized for the pin's
fall into the divider at slow} 1010 -20 0 0 0.2 0.2 {}
T {80 uA, eight pbias units: the comparator
slews its output past the inverter at the
ring's forced top at slow} 400 260 0 0 0.2 0.2 {}
T {swapped inputs} 155 355 0 1 0.2 0.2 {}
T {matched to minn1} 530 395 0 0 0.2 0.2 {}
T {mirror load, sets the
balance near the
inverter threshold} 250 560 0 0 0.2 0.2 {}
T {matched to mmirn1} 450 580 0 0 0.2 0.2 {}
T {defined low in power-down} 650 580 0 0 0.2 0.2 {}
T {as wide as the pull-down: trips
below the comparator's 0.85 V top
at 1.32 V, pulls up in time at 1.08 V} 810 285 0 0 0.2 0.2 {}
T {short pull-down; with the
pull-up it sets the trip point} 810 540 0 0 0.2 0.2 {}
T {drives the pin buffer and
10 fF of wire at 2 GHz} 1010 285 0 0 0.2 0.2 {}
T {pull-down sized for the pin's
fall into the divider at slow} 1010 540 0 0 0.2 0.2 {}
N -200 -400 1000 -400 {lab=avdd}
N 120 60 1000 60 {lab=avss}
N 120 160 1000 160 {lab=avdd}
N -200 620 1000 620 {lab=avss}
N -200 -150 160 -150 {lab=inp}
N -200 -250 520 -250 {lab=inn}
N 520 -250 520 -150 {lab=inn}
N 480 -150 520 -150 {lab=inn}
N -100 -250 -100 410 {lab=inn}
N -100 410 160 410 {lab=inn}
N -40 -150 -40 310 {lab=inp}
N -40 310 520 310 {lab=inp}
N 520 310 520 410 {lab=inp}
N 480 410 520 410 {lab=inp}
N 260 -300 280 -300 {lab=pbias}
N 320 -400 320 -330 {lab=avdd}
N 320 -330 320 -300 {lab=avdd}
N 320 -270 320 -220 {lab=tailp}
N 200 -220 440 -220 {lab=tailp}
N 200 -220 200 -180 {lab=tailp}
N 200 -180 200 -150 {lab=tailp}
N 440 -220 440 -180 {lab=tailp}
N 440 -180 440 -150 {lab=tailp}
N 200 -120 200 -50 {lab=mirp}
N 300 -80 300 -20 {lab=mirp}
N 200 -80 300 -80 {lab=mirp}
N 240 -20 400 -20 {lab=mirp}
N 200 -20 200 10 {lab=avss}
N 200 10 200 60 {lab=avss}
N 440 -120 440 -50 {lab=outp}
N 440 -20 440 10 {lab=avss}
N 440 10 440 60 {lab=avss}
N 440 -100 640 -100 {lab=outp}
N 640 -100 730 -100 {lab=outp}
N 640 -100 640 -50 {lab=outp}
N 580 -20 600 -20 {lab=pd}
N 640 -20 640 10 {lab=avss}
N 640 10 640 60 {lab=avss}
N 730 -200 730 -60 {lab=outp}
N 730 -200 760 -200 {lab=outp}
N 730 -60 760 -60 {lab=outp}
N 800 -400 800 -230 {lab=avdd}
N 800 -230 800 -200 {lab=avdd}
N 800 -170 800 -90 {lab=bufp}
N 800 -60 800 -30 {lab=avss}
N 800 -30 800 60 {lab=avss}
N 800 -130 930 -130 {lab=bufp}
N 930 -200 930 -60 {lab=bufp}
N 930 -200 960 -200 {lab=bufp}
N 930 -60 960 -60 {lab=bufp}
N 1000 -400 1000 -230 {lab=avdd}
N 1000 -230 1000 -200 {lab=avdd}
N 1000 -170 1000 -90 {lab=php}
N 1000 -60 1000 -30 {lab=avss}
N 1000 -30 1000 60 {lab=avss}
N 1000 -130 1200 -130 {lab=php}
N 260 260 280 260 {lab=pbias}
N 320 160 320 230 {lab=avdd}
N 320 230 320 260 {lab=avdd}
N 320 290 320 340 {lab=tailn}
N 200 340 440 340 {lab=tailn}
N 200 340 200 380 {lab=tailn}
N 200 380 200 410 {lab=tailn}
N 440 340 440 380 {lab=tailn}
N 440 380 440 410 {lab=tailn}
N 200 440 200 510 {lab=mirn}
N 300 480 300 540 {lab=mirn}
N 200 480 300 480 {lab=mirn}
N 240 540 400 540 {lab=mirn}
N 200 540 200 570 {lab=avss}
N 200 570 200 620 {lab=avss}
N 440 440 440 510 {lab=outn}
N 440 540 440 570 {lab=avss}
N 440 570 440 620 {lab=avss}
N 440 460 640 460 {lab=outn}
N 640 460 730 460 {lab=outn}
N 640 460 640 510 {lab=outn}
N 580 540 600 540 {lab=pd}
N 640 540 640 570 {lab=avss}
N 640 570 640 620 {lab=avss}
N 730 360 730 500 {lab=outn}
N 730 360 760 360 {lab=outn}
N 730 500 760 500 {lab=outn}
N 800 160 800 330 {lab=avdd}
N 800 330 800 360 {lab=avdd}
N 800 390 800 470 {lab=bufn}
N 800 500 800 530 {lab=avss}
N 800 530 800 620 {lab=avss}
N 800 430 930 430 {lab=bufn}
N 930 360 930 500 {lab=bufn}
N 930 360 960 360 {lab=bufn}
N 930 500 960 500 {lab=bufn}
N 1000 160 1000 330 {lab=avdd}
N 1000 330 1000 360 {lab=avdd}
N 1000 390 1000 470 {lab=phn}
N 1000 500 1000 530 {lab=avss}
N 1000 530 1000 620 {lab=avss}
N 1000 430 1200 430 {lab=phn}
C {iopin.sym} -200 -400 0 1 {name=p1 lab=avdd}
C {iopin.sym} -200 620 0 1 {name=p2 lab=avss}
C {ipin.sym} -200 -340 0 0 {name=p3 lab=pd}
C {ipin.sym} -200 -300 0 0 {name=p4 lab=pbias}
C {ipin.sym} -200 -150 0 0 {name=p5 lab=inp}
C {ipin.sym} -200 -250 0 0 {name=p6 lab=inn}
C {opin.sym} 1200 -130 0 0 {name=p7 lab=php}
C {opin.sym} 1200 430 0 0 {name=p8 lab=phn}
C {lab_pin.sym} 120 60 0 0 {name=l1 lab=avss}
C {lab_pin.sym} 120 160 0 0 {name=l2 lab=avdd}
C {lab_pin.sym} 260 -300 0 0 {name=l3 lab=pbias}
C {lab_pin.sym} 580 -20 0 0 {name=l4 lab=pd}
C {lab_pin.sym} 260 260 0 0 {name=l5 lab=pbias}
C {lab_pin.sym} 580 540 0 0 {name=l6 lab=pd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=mtailp l=1u w=48u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -150 0 0 {name=minp1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -150 0 1 {name=minp2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 -20 0 1 {name=mmirp1 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -20 0 0 {name=mmirp2 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -20 0 0 {name=mpdp l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -200 0 0 {name=minvp1p l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -60 0 0 {name=minvp1n l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -200 0 0 {name=minvp2p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -60 0 0 {name=minvp2n l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 260 0 0 {name=mtailn l=1u w=48u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 410 0 0 {name=minn1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 410 0 1 {name=minn2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 540 0 1 {name=mmirn1 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 540 0 0 {name=mmirn2 l=0.3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 540 0 0 {name=mpdn l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 360 0 0 {name=minvn1p l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 500 0 0 {name=minvn1n l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 360 0 0 {name=minvn2p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 500 0 0 {name=minvn2n l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 260 -220 0 0 {name=w1 lab=tailp}
C {lab_wire.sym} 380 -20 0 0 {name=w2 lab=mirp}
C {lab_wire.sym} 540 -100 0 0 {name=w3 lab=outp}
C {lab_wire.sym} 900 -130 0 0 {name=w4 lab=bufp}
C {lab_wire.sym} 260 340 0 0 {name=w5 lab=tailn}
C {lab_wire.sym} 380 540 0 0 {name=w6 lab=mirn}
C {lab_wire.sym} 540 460 0 0 {name=w7 lab=outn}
C {lab_wire.sym} 900 430 0 0 {name=w8 lab=bufn}
