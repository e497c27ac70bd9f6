v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Differential loop filter with pre-charge} -300 -600 0 0 0.6 0.6 {}
T {Each filter node is the output of its own follower leg, because at ss a switch in series with the buffer
barely conducts near vcm. Leg currents follow the node capacitance (C2 on fp and fn, little on the plates).} -300 -540 0 0 0.25 0.25 {}
T {Park the tail at avdd outside init. Left floating, it would join fp, fn and the plates
through the legs' subthreshold current.} -300 -470 0 0 0.25 0.25 {}
T {Capacitor sizes are written in metres so that the symbol can show the capacitance.} -300 -410 0 0 0.25 0.25 {}
T {on only during init
and never in power-down} -160 450 0 0 0.2 0.2 {}
T {legs then leak only common mode
into the filter} 130 -100 0 0 0.2 0.2 {}
T {holds every leg off
outside init} 370 -160 0 0 0.2 0.2 {}
T {mirror diode, 75 uA at balance,
long for a small offset} 590 -160 0 0 0.2 0.2 {}
T {1.3 kohm, puts the vcm input
drain near vcm like the legs} 690 -95 0 0 0.2 0.2 {}
T {short and wide, so turning on
draws little charge from vcm} 670 130 0 0 0.2 0.2 {}
T {20 nbias units, about 150 uA
at the low drain level of ss} 670 350 0 0 0.2 0.2 {}
T {source switch, so nbias sees
no gate charge at init} 670 470 0 0 0.2 0.2 {}
T {gate drive for the pmos} 780 -250 0 0 0.2 0.2 {}
T {fp to avdd,
overrides the pump} 1030 -160 0 0 0.2 0.2 {}
T {fp to avss} 1030 220 0 0 0.2 0.2 {}
T {C2, 2 pF} 892 55 0 1 0.2 0.2 {}
T {60 uA while slewing} 1290 -160 0 0 0.2 0.2 {}
T {30 uA at balance} 1290 220 0 0 0.2 0.2 {}
T {3 kohm, half of R} 1415 35 0 0 0.2 0.2 {}
T {15 uA while slewing} 1690 -160 0 0 0.2 0.2 {}
T {7.5 uA at balance} 1690 220 0 0 0.2 0.2 {}
T {C1, 20 pF} 1900 -45 0 0 0.2 0.2 {}
T {15 uA while slewing} 2030 -160 0 1 0.2 0.2 {}
T {7.5 uA at balance} 2030 220 0 1 0.2 0.2 {}
T {3 kohm, half of R} 2215 35 0 0 0.2 0.2 {}
T {60 uA while slewing} 2430 -160 0 1 0.2 0.2 {}
T {30 uA at balance} 2430 220 0 1 0.2 0.2 {}
T {C2, 2 pF} 2828 55 0 0 0.2 0.2 {}
T {fn to avdd} 2690 -160 0 1 0.2 0.2 {}
T {fn to avss} 2690 220 0 1 0.2 0.2 {}
T {gate drive for the pmos} 2940 -250 0 1 0.2 0.2 {}
T {equalise fp with fn during init: after a
forced run the legs alone leave them 0.9 V apart} 1180 330 0 0 0.2 0.2 {}
T {conducts near avss; 0.2 um
for low leakage when off} 1180 510 0 0 0.2 0.2 {}
T {conducts near
avdd} 1420 510 0 0 0.2 0.2 {}
T {equalise the plates: C1 holds most of the
forced charge, so this gate is 7.5 times wider} 1780 330 0 0 0.2 0.2 {}
T {drive for the
pmos switches} 760 510 0 0 0.2 0.2 {}
N -300 -320 2700 -320 {lab=avdd}
N -300 580 580 580 {lab=avss}
N -300 380 -160 380 {lab=pd}
N -300 420 -160 420 {lab=initb}
N -40 400 0 400 {lab=enable}
N 60 -200 80 -200 {lab=enable}
N 120 -320 120 -230 {lab=avdd}
N 120 -230 120 -200 {lab=avdd}
N 120 -170 120 260 {lab=tail}
N 300 -200 320 -200 {lab=enable}
N 360 -320 360 -230 {lab=avdd}
N 360 -230 360 -200 {lab=avdd}
N 360 -170 360 -130 {lab=mirror}
N 300 -130 360 -130 {lab=mirror}
N 360 -130 580 -130 {lab=mirror}
N 540 -200 540 -130 {lab=mirror}
N 580 -320 580 -230 {lab=avdd}
N 580 -230 580 -200 {lab=avdd}
N 580 -170 580 -130 {lab=mirror}
N 580 -130 580 -100 {lab=mirror}
N 580 -40 580 120 {lab=vcmdrain}
N 520 150 540 150 {lab=vcm}
N 580 150 588 150 {lab=avss}
N 588 150 588 205 {lab=avss}
N 588 205 610 205 {lab=avss}
N 580 180 580 260 {lab=tail}
N 580 260 580 330 {lab=tail}
N 520 360 540 360 {lab=nbias}
N 580 360 588 360 {lab=avss}
N 588 360 588 415 {lab=avss}
N 588 415 610 415 {lab=avss}
N 580 390 580 450 {lab=foot}
N 520 480 540 480 {lab=enable}
N 580 480 580 510 {lab=avss}
N 580 510 580 580 {lab=avss}
N 120 260 2440 260 {lab=tail}
N -300 0 900 0 {lab=fp}
N 900 0 1020 0 {lab=fp}
N 900 60 900 80 {lab=avss}
N 780 -200 800 -200 {lab=force_hi}
N 880 -200 980 -200 {lab=force_hib}
N 1020 -320 1020 -230 {lab=avdd}
N 1020 -230 1020 -200 {lab=avdd}
N 1020 -170 1020 120 {lab=fp}
N 960 150 980 150 {lab=force_lo}
N 1020 150 1020 180 {lab=avss}
N 1020 180 1020 210 {lab=avss}
N 1020 0 1280 0 {lab=fp}
N 1220 -200 1240 -200 {lab=mirror}
N 1280 -320 1280 -230 {lab=avdd}
N 1280 -230 1280 -200 {lab=avdd}
N 1280 -170 1280 120 {lab=fp}
N 1160 150 1240 150 {lab=fp}
N 1160 80 1160 150 {lab=fp}
N 1160 80 1280 80 {lab=fp}
N 1280 150 1288 150 {lab=avss}
N 1288 150 1288 205 {lab=avss}
N 1288 205 1310 205 {lab=avss}
N 1280 180 1280 260 {lab=tail}
N 1280 0 1430 0 {lab=fp}
N 1490 0 1680 0 {lab=platep}
N 1620 -200 1640 -200 {lab=mirror}
N 1680 -320 1680 -230 {lab=avdd}
N 1680 -230 1680 -200 {lab=avdd}
N 1680 -170 1680 120 {lab=platep}
N 1560 150 1640 150 {lab=platep}
N 1560 80 1560 150 {lab=platep}
N 1560 80 1680 80 {lab=platep}
N 1680 150 1688 150 {lab=avss}
N 1688 150 1688 205 {lab=avss}
N 1688 205 1710 205 {lab=avss}
N 1680 180 1680 260 {lab=tail}
N 1680 0 1830 0 {lab=platep}
N 1890 0 2040 0 {lab=platen}
N 2080 -200 2100 -200 {lab=mirror}
N 2040 -320 2040 -230 {lab=avdd}
N 2040 -230 2040 -200 {lab=avdd}
N 2040 -170 2040 120 {lab=platen}
N 2080 150 2160 150 {lab=platen}
N 2160 80 2160 150 {lab=platen}
N 2040 80 2160 80 {lab=platen}
N 2032 150 2040 150 {lab=avss}
N 2032 150 2032 205 {lab=avss}
N 2010 205 2032 205 {lab=avss}
N 2040 180 2040 260 {lab=tail}
N 2040 0 2230 0 {lab=platen}
N 2290 0 2440 0 {lab=fn}
N 2480 -200 2500 -200 {lab=mirror}
N 2440 -320 2440 -230 {lab=avdd}
N 2440 -230 2440 -200 {lab=avdd}
N 2440 -170 2440 120 {lab=fn}
N 2480 150 2560 150 {lab=fn}
N 2560 80 2560 150 {lab=fn}
N 2440 80 2560 80 {lab=fn}
N 2432 150 2440 150 {lab=avss}
N 2432 150 2432 205 {lab=avss}
N 2410 205 2432 205 {lab=avss}
N 2440 180 2440 260 {lab=tail}
N 2440 0 2700 0 {lab=fn}
N 2740 -200 2840 -200 {lab=force_lob}
N 2920 -200 2940 -200 {lab=force_lo}
N 2700 -320 2700 -230 {lab=avdd}
N 2700 -230 2700 -200 {lab=avdd}
N 2700 -170 2700 120 {lab=fn}
N 2740 150 2760 150 {lab=force_hi}
N 2700 150 2700 180 {lab=avss}
N 2700 180 2700 210 {lab=avss}
N 2700 0 2820 0 {lab=fn}
N 2820 0 2900 0 {lab=fn}
N 2820 60 2820 80 {lab=avss}
N 800 440 820 440 {lab=enable}
N 900 440 920 440 {lab=enableb}
N 1220 440 1240 440 {lab=enable}
N 1280 390 1280 410 {lab=fp}
N 1280 470 1280 490 {lab=fn}
N 1280 440 1300 440 {lab=avss}
N 1420 440 1440 440 {lab=enableb}
N 1480 390 1480 410 {lab=fp}
N 1480 470 1480 490 {lab=fn}
N 1480 440 1500 440 {lab=avdd}
N 1820 440 1840 440 {lab=enable}
N 1880 390 1880 410 {lab=platep}
N 1880 470 1880 490 {lab=platen}
N 1880 440 1900 440 {lab=avss}
N 2020 440 2040 440 {lab=enableb}
N 2080 390 2080 410 {lab=platep}
N 2080 470 2080 490 {lab=platen}
N 2080 440 2100 440 {lab=avdd}
C {iopin.sym} -300 -320 0 1 {name=p1 lab=avdd}
C {iopin.sym} -300 580 0 1 {name=p2 lab=avss}
C {ipin.sym} -300 380 0 0 {name=p3 lab=pd}
C {ipin.sym} -300 340 0 0 {name=p4 lab=init}
C {ipin.sym} -300 420 0 0 {name=p5 lab=initb}
C {ipin.sym} -300 -160 0 0 {name=p6 lab=force_hi}
C {ipin.sym} -300 -120 0 0 {name=p7 lab=force_lo}
C {ipin.sym} -300 -240 0 0 {name=p8 lab=vcm}
C {ipin.sym} -300 -200 0 0 {name=p9 lab=nbias}
C {iopin.sym} -300 0 0 1 {name=p10 lab=fp}
C {iopin.sym} 2900 0 0 0 {name=p11 lab=fn}
C {lab_pin.sym} 0 400 0 1 {name=l1 lab=enable}
C {lab_pin.sym} 60 -200 0 0 {name=l2 lab=enable}
C {lab_pin.sym} 300 -200 0 0 {name=l3 lab=enable}
C {lab_pin.sym} 300 -130 0 0 {name=l4 lab=mirror}
C {lab_pin.sym} 520 150 0 0 {name=l5 lab=vcm}
C {lab_pin.sym} 610 205 0 1 {name=l6 lab=avss}
C {lab_pin.sym} 520 360 0 0 {name=l7 lab=nbias}
C {lab_pin.sym} 610 415 0 1 {name=l8 lab=avss}
C {lab_pin.sym} 520 480 0 0 {name=l9 lab=enable}
C {lab_pin.sym} 780 -200 0 0 {name=l10 lab=force_hi}
C {lab_pin.sym} 960 150 0 0 {name=l11 lab=force_lo}
C {lab_pin.sym} 1020 210 0 0 {name=l12 lab=avss}
C {lab_pin.sym} 900 80 0 0 {name=l13 lab=avss}
C {lab_pin.sym} 1220 -200 0 0 {name=l14 lab=mirror}
C {lab_pin.sym} 1310 205 0 1 {name=l15 lab=avss}
C {lab_pin.sym} 1620 -200 0 0 {name=l16 lab=mirror}
C {lab_pin.sym} 1710 205 0 1 {name=l17 lab=avss}
C {lab_pin.sym} 2100 -200 0 1 {name=l18 lab=mirror}
C {lab_pin.sym} 2010 205 0 0 {name=l19 lab=avss}
C {lab_pin.sym} 2500 -200 0 1 {name=l20 lab=mirror}
C {lab_pin.sym} 2410 205 0 0 {name=l21 lab=avss}
C {lab_pin.sym} 2820 80 0 1 {name=l22 lab=avss}
C {lab_pin.sym} 2940 -200 0 1 {name=l23 lab=force_lo}
C {lab_pin.sym} 2760 150 0 1 {name=l24 lab=force_hi}
C {lab_pin.sym} 2700 210 0 1 {name=l25 lab=avss}
C {sg13g2_pr/rppd.sym} 1460 0 3 0 {name=rhalfp w=1u l=11.4u model=rppd body=avss spiceprefix=X b=0 m=1 value=3.02k}
C {sg13g2_pr/cap_cmim.sym} 1860 0 3 0 {name=cfloat model=cap_cmim w=115.5e-6 l=115.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2260 0 3 0 {name=rhalfn w=1u l=11.4u model=rppd body=avss spiceprefix=X b=0 m=1 value=3.02k}
C {sg13g2_pr/cap_cmim.sym} 900 30 0 0 {name=cshuntp model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2820 30 0 1 {name=cshuntn model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} -100 400 0 0 {name=xenable VDD=avdd VSS=avss prefix=sg13g2_}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 360 0 0 {name=mntail l=1u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 480 0 0 {name=mnenable l=0.13u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 150 0 0 {name=mnvcm l=0.3u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 580 -70 0 0 {name=rlevel w=1u l=5u model=rppd body=avss spiceprefix=X b=0 m=1 value=1.36k}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -200 0 0 {name=mpmirror l=1u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -200 0 0 {name=mpoff l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=mptailoff l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 150 0 0 {name=mnfeedbackp l=0.3u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -200 0 0 {name=mpoutputp l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2460 150 0 1 {name=mnfeedbackn l=0.3u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2460 -200 0 1 {name=mpoutputn l=1u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 150 0 0 {name=mnfeedbackplatep l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 -200 0 0 {name=mpoutputplatep l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 150 0 1 {name=mnfeedbackplaten l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 -200 0 1 {name=mpoutputplaten l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 840 -200 0 0 {name=xforcehigh VDD=avdd VSS=avss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2880 -200 0 1 {name=xforcelow VDD=avdd VSS=avss prefix=sg13g2_}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=mpforcehigh l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2720 150 0 1 {name=mnforcehigh l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 -200 0 1 {name=mpforcelow l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 150 0 0 {name=mnforcelow l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 1600 0 0 0 {name=w1 lab=platep}
C {lab_wire.sym} 2000 0 0 0 {name=w2 lab=platen}
C {lab_wire.sym} 300 260 0 0 {name=w3 lab=tail}
C {lab_wire.sym} 580 430 0 0 {name=w4 lab=foot}
C {lab_wire.sym} 580 40 0 0 {name=w5 lab=vcmdrain}
C {lab_wire.sym} 970 -200 0 0 {name=w6 lab=force_hib}
C {lab_wire.sym} 2750 -200 0 1 {name=w7 lab=force_lob}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 860 440 0 0 {name=xenableb VDD=avdd VSS=avss prefix=sg13g2_}
C {lab_pin.sym} 800 440 0 0 {name=l26 lab=enable}
C {lab_pin.sym} 920 440 0 1 {name=l27 lab=enableb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 440 0 0 {name=mneqnodes l=0.2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 440 0 0 {name=l28 lab=enable}
C {lab_pin.sym} 1280 390 0 1 {name=l29 lab=fp}
C {lab_pin.sym} 1280 490 0 1 {name=l30 lab=fn}
C {lab_pin.sym} 1300 440 0 1 {name=l31 lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 440 0 0 {name=mpeqnodes l=0.2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 440 0 0 {name=l32 lab=enableb}
C {lab_pin.sym} 1480 390 0 1 {name=l33 lab=fp}
C {lab_pin.sym} 1480 490 0 1 {name=l34 lab=fn}
C {lab_pin.sym} 1500 440 0 1 {name=l35 lab=avdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 440 0 0 {name=mneqplates l=0.2u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 440 0 0 {name=l36 lab=enable}
C {lab_pin.sym} 1880 390 0 1 {name=l37 lab=platep}
C {lab_pin.sym} 1880 490 0 1 {name=l38 lab=platen}
C {lab_pin.sym} 1900 440 0 1 {name=l39 lab=avss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 440 0 0 {name=mpeqplates l=0.2u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 440 0 0 {name=l40 lab=enableb}
C {lab_pin.sym} 2080 390 0 1 {name=l41 lab=platep}
C {lab_pin.sym} 2080 490 0 1 {name=l42 lab=platen}
C {lab_pin.sym} 2100 440 0 1 {name=l43 lab=avdd}
