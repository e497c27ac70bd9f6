v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Differential charge pump} -100 -680 0 0 0.6 0.6 {}
T {The four steered branches cancel on the dummy node to within the source-sink mismatch,
so a weak hold is enough.} -100 -620 0 0 0.25 0.25 {}
T {Take the sink reference from the source diode, not from pbias,
so the CM trim stays centred at every corner.} 660 600 0 0 0.25 0.25 {}
T {25 uA at typical, the reference
unit runs above its diode Vds} 175 -395 0 1 0.2 0.2 {}
T {wide for little drop
at the top of the range} 100 -255 0 1 0.2 0.2 {}
T {steers Icp to the dummy
node while up is low} 410 -195 0 1 0.2 0.2 {}
T {sink switch} 100 30 0 1 0.2 0.2 {}
T {steers the sink to the dummy
node while dn is low} 410 -45 0 1 0.2 0.2 {}
T {cascode for output resistance} 165 160 0 1 0.2 0.2 {}
T {15 uA fixed part} 60 290 0 1 0.2 0.2 {}
T {about 10 uA from
cmctl at balance} 410 345 0 1 0.2 0.2 {}
T {one pbias unit,
off in power-down} 610 -335 0 0 0.2 0.2 {}
T {60 kohm, 0.6 V at
10 uA like vcm} 590 195 0 1 0.2 0.2 {}
T {25 uA at typical} 1025 -395 0 0 0.2 0.2 {}
T {steers Icp to the dummy
node while dn is low} 790 -195 0 0 0.2 0.2 {}
T {source switch} 1100 -255 0 0 0.2 0.2 {}
T {steers the sink to the dummy
node while up is low} 790 -45 0 0 0.2 0.2 {}
T {sink switch} 1100 30 0 0 0.2 0.2 {}
T {cascode for output resistance} 1035 160 0 0 0.2 0.2 {}
T {about 10 uA from
cmctl at balance} 790 345 0 0 0.2 0.2 {}
T {15 uA fixed part} 1140 290 0 0 0.2 0.2 {}
T {long diode so the sources hold Icp
near the top of the range} 30 595 0 1 0.2 0.2 {}
T {copy of the source diode, 10 uA} 490 610 0 0 0.2 0.2 {}
T {10 uA from an 11 uA nflat unit,
so Icp times R stays flat} 130 825 0 0 0.2 0.2 {}
T {self-biased cascode,
foot near 0.13 V} 490 700 0 0 0.2 0.2 {}
T {reference foot device, 10 uA} 490 820 0 0 0.2 0.2 {}
N -100 -480 880 -480 {lab=avdd}
N 0 420 980 420 {lab=avss}
N 0 520 400 520 {lab=avdd}
N -100 900 400 900 {lab=avss}
N 260 -380 280 -380 {lab=psource}
N 320 -480 320 -410 {lab=avdd}
N 320 -410 320 -380 {lab=avdd}
N 320 -350 320 -300 {lab=sourcep}
N 220 -300 420 -300 {lab=sourcep}
N 220 -300 220 -270 {lab=sourcep}
N 420 -300 420 -270 {lab=sourcep}
N 160 -240 180 -240 {lab=upb}
N 220 -240 228 -240 {lab=avdd}
N 228 -285 228 -240 {lab=avdd}
N 228 -285 250 -285 {lab=avdd}
N 460 -240 480 -240 {lab=up}
N 412 -240 420 -240 {lab=avdd}
N 412 -285 412 -240 {lab=avdd}
N 390 -285 412 -285 {lab=avdd}
N 220 -210 220 10 {lab=fp}
N -100 -100 220 -100 {lab=fp}
N 420 -210 420 10 {lab=dummy}
N 160 40 180 40 {lab=dn}
N 220 40 228 40 {lab=avss}
N 228 40 228 85 {lab=avss}
N 228 85 250 85 {lab=avss}
N 460 40 480 40 {lab=dnb}
N 412 40 420 40 {lab=avss}
N 412 40 412 85 {lab=avss}
N 390 85 412 85 {lab=avss}
N 220 70 220 100 {lab=sinkp}
N 420 70 420 100 {lab=sinkp}
N 220 100 420 100 {lab=sinkp}
N 320 100 320 140 {lab=sinkp}
N 260 170 280 170 {lab=ncascode}
N 320 170 328 170 {lab=avss}
N 328 170 328 215 {lab=avss}
N 328 215 350 215 {lab=avss}
N 320 200 320 240 {lab=footp}
N 220 240 420 240 {lab=footp}
N 220 240 220 270 {lab=footp}
N 420 240 420 270 {lab=footp}
N 160 300 180 300 {lab=ncascode}
N 460 300 480 300 {lab=cmctl}
N 220 300 220 330 {lab=avss}
N 220 330 220 420 {lab=avss}
N 420 300 420 330 {lab=avss}
N 420 330 420 420 {lab=avss}
N 540 -380 560 -380 {lab=pbias}
N 600 -480 600 -410 {lab=avdd}
N 600 -410 600 -380 {lab=avdd}
N 600 -350 600 -100 {lab=dummy}
N 420 -100 600 -100 {lab=dummy}
N 600 -100 780 -100 {lab=dummy}
N 600 -100 600 220 {lab=dummy}
N 600 280 600 420 {lab=avss}
N 920 -380 940 -380 {lab=psource}
N 880 -480 880 -410 {lab=avdd}
N 880 -410 880 -380 {lab=avdd}
N 880 -350 880 -300 {lab=sourcen}
N 780 -300 980 -300 {lab=sourcen}
N 780 -300 780 -270 {lab=sourcen}
N 980 -300 980 -270 {lab=sourcen}
N 720 -240 740 -240 {lab=dn}
N 780 -240 788 -240 {lab=avdd}
N 788 -285 788 -240 {lab=avdd}
N 788 -285 810 -285 {lab=avdd}
N 1020 -240 1040 -240 {lab=dnb}
N 972 -240 980 -240 {lab=avdd}
N 972 -285 972 -240 {lab=avdd}
N 950 -285 972 -285 {lab=avdd}
N 780 -210 780 10 {lab=dummy}
N 980 -210 980 10 {lab=fn}
N 980 -100 1300 -100 {lab=fn}
N 720 40 740 40 {lab=upb}
N 780 40 788 40 {lab=avss}
N 788 40 788 85 {lab=avss}
N 788 85 810 85 {lab=avss}
N 1020 40 1040 40 {lab=up}
N 972 40 980 40 {lab=avss}
N 972 40 972 85 {lab=avss}
N 950 85 972 85 {lab=avss}
N 780 70 780 100 {lab=sinkn}
N 980 70 980 100 {lab=sinkn}
N 780 100 980 100 {lab=sinkn}
N 880 100 880 140 {lab=sinkn}
N 920 170 940 170 {lab=ncascode}
N 872 170 880 170 {lab=avss}
N 872 170 872 215 {lab=avss}
N 850 215 872 215 {lab=avss}
N 880 200 880 240 {lab=footn}
N 780 240 980 240 {lab=footn}
N 780 240 780 270 {lab=footn}
N 980 240 980 270 {lab=footn}
N 720 300 740 300 {lab=cmctl}
N 1020 300 1040 300 {lab=ncascode}
N 780 300 780 330 {lab=avss}
N 780 330 780 420 {lab=avss}
N 980 300 980 330 {lab=avss}
N 980 330 980 420 {lab=avss}
N 120 520 120 590 {lab=avdd}
N 120 590 120 620 {lab=avdd}
N 120 650 120 750 {lab=psource}
N 160 620 160 680 {lab=psource}
N 120 680 160 680 {lab=psource}
N 160 620 360 620 {lab=psource}
N 260 570 260 620 {lab=psource}
N -100 780 80 780 {lab=nflat}
N 120 780 120 810 {lab=avss}
N 120 810 120 900 {lab=avss}
N 400 520 400 590 {lab=avdd}
N 400 590 400 620 {lab=avdd}
N 400 650 400 690 {lab=ncascode}
N 310 670 400 670 {lab=ncascode}
N 310 670 310 820 {lab=ncascode}
N 310 720 360 720 {lab=ncascode}
N 310 820 360 820 {lab=ncascode}
N 400 670 460 670 {lab=ncascode}
N 400 720 408 720 {lab=avss}
N 408 720 408 765 {lab=avss}
N 408 765 430 765 {lab=avss}
N 400 750 400 790 {lab=nfoot}
N 400 820 400 850 {lab=avss}
N 400 850 400 900 {lab=avss}
C {iopin.sym} -100 -480 0 1 {name=p1 lab=avdd}
C {iopin.sym} -100 900 0 1 {name=p2 lab=avss}
C {ipin.sym} -100 -420 0 0 {name=p3 lab=pd}
C {ipin.sym} -100 -380 0 0 {name=p4 lab=up}
C {ipin.sym} -100 -340 0 0 {name=p5 lab=upb}
C {ipin.sym} -100 -300 0 0 {name=p6 lab=dn}
C {ipin.sym} -100 -260 0 0 {name=p7 lab=dnb}
C {ipin.sym} -100 -220 0 0 {name=p8 lab=cmctl}
C {ipin.sym} -100 780 0 0 {name=p9 lab=nflat}
C {ipin.sym} -100 -180 0 0 {name=p10 lab=pbias}
C {iopin.sym} -100 -100 0 1 {name=p11 lab=fp}
C {iopin.sym} 1300 -100 0 0 {name=p12 lab=fn}
C {lab_pin.sym} 0 420 0 0 {name=l1 lab=avss}
C {lab_pin.sym} 0 520 0 0 {name=l2 lab=avdd}
C {lab_pin.sym} 260 -380 0 0 {name=l3 lab=psource}
C {lab_pin.sym} 160 -240 0 0 {name=l4 lab=upb}
C {lab_pin.sym} 250 -285 0 1 {name=l5 lab=avdd}
C {lab_pin.sym} 480 -240 0 1 {name=l6 lab=up}
C {lab_pin.sym} 390 -285 0 0 {name=l7 lab=avdd}
C {lab_pin.sym} 160 40 0 0 {name=l8 lab=dn}
C {lab_pin.sym} 250 85 0 1 {name=l9 lab=avss}
C {lab_pin.sym} 480 40 0 1 {name=l10 lab=dnb}
C {lab_pin.sym} 390 85 0 0 {name=l11 lab=avss}
C {lab_pin.sym} 260 170 0 0 {name=l12 lab=ncascode}
C {lab_pin.sym} 350 215 0 1 {name=l13 lab=avss}
C {lab_pin.sym} 160 300 0 0 {name=l14 lab=ncascode}
C {lab_pin.sym} 480 300 0 1 {name=l15 lab=cmctl}
C {lab_pin.sym} 540 -380 0 0 {name=l16 lab=pbias}
C {lab_pin.sym} 940 -380 0 1 {name=l17 lab=psource}
C {lab_pin.sym} 720 -240 0 0 {name=l18 lab=dn}
C {lab_pin.sym} 810 -285 0 1 {name=l19 lab=avdd}
C {lab_pin.sym} 1040 -240 0 1 {name=l20 lab=dnb}
C {lab_pin.sym} 950 -285 0 0 {name=l21 lab=avdd}
C {lab_pin.sym} 720 40 0 0 {name=l22 lab=upb}
C {lab_pin.sym} 810 85 0 1 {name=l23 lab=avss}
C {lab_pin.sym} 1040 40 0 1 {name=l24 lab=up}
C {lab_pin.sym} 950 85 0 0 {name=l25 lab=avss}
C {lab_pin.sym} 940 170 0 1 {name=l26 lab=ncascode}
C {lab_pin.sym} 850 215 0 0 {name=l27 lab=avss}
C {lab_pin.sym} 720 300 0 0 {name=l28 lab=cmctl}
C {lab_pin.sym} 1040 300 0 1 {name=l29 lab=ncascode}
C {lab_pin.sym} 260 570 0 1 {name=l30 lab=psource}
C {lab_pin.sym} 460 670 0 1 {name=l31 lab=ncascode}
C {lab_pin.sym} 430 765 0 1 {name=l32 lab=avss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 780 0 0 {name=mnsourceref l=1u w=1.83u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 620 0 1 {name=mpsourcediode l=4u w=24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 620 0 0 {name=mpsinkref l=4u w=24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 720 0 0 {name=mncascoderef l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 820 0 0 {name=mnfootref l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -380 0 0 {name=mpsourcep l=4u w=56u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -240 0 0 {name=mpupp l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -240 0 1 {name=mpupdummyp l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=mnfootp l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 300 0 1 {name=mntrimp l=1u w=1.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 170 0 0 {name=mncascodep l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 40 0 0 {name=mndnp l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 40 0 1 {name=mndndummyp l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -380 0 1 {name=mpsourcen l=4u w=56u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -240 0 1 {name=mpdnn l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -240 0 0 {name=mpdndummyn l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 1 {name=mnfootn l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 300 0 0 {name=mntrimn l=1u w=1.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 170 0 1 {name=mncascoden l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 40 0 1 {name=mnupn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 40 0 0 {name=mnupdummyn l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -380 0 0 {name=mpdummy l=1u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 600 250 0 0 {name=rdummy w=0.5u l=115u model=rppd body=avss spiceprefix=X b=0 m=1 value=59.2k}
C {lab_wire.sym} 300 -300 0 0 {name=w1 lab=sourcep}
C {lab_wire.sym} 860 -300 0 0 {name=w2 lab=sourcen}
C {lab_wire.sym} 320 125 0 0 {name=w3 lab=sinkp}
C {lab_wire.sym} 880 125 0 0 {name=w4 lab=sinkn}
C {lab_wire.sym} 260 240 0 0 {name=w5 lab=footp}
C {lab_wire.sym} 960 240 0 0 {name=w6 lab=footn}
C {lab_wire.sym} 520 -100 0 0 {name=w7 lab=dummy}
C {lab_wire.sym} 400 775 0 0 {name=w8 lab=nfoot}
