v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias reference} -100 -800 0 0 0.6 0.6 {}
T {Capacitor sizes are written in metres so that the symbol can show the capacitance.} -100 -740 0 0 0.25 0.25 {}
T {power-down inverter and clamps} 60 -670 0 0 0.3 0.3 {}
T {start-up leg} 440 -670 0 0 0.3 0.3 {}
T {constant-gm core} 1100 -670 0 0 0.3 0.3 {}
T {cascode gate bias} 2100 -670 0 0 0.3 0.3 {}
T {nbias and pbias outputs} 2620 -670 0 0 0.3 0.3 {}
T {Vgs over R share} 0 280 0 0 0.3 0.3 {}
T {vcm and vsw string} 760 280 0 0 0.3 0.3 {}
T {logic inverter on avdd} 130 -455 0 0 0.2 0.2 {}
T {logic inverter on avdd} 130 5 0 0 0.2 0.2 {}
T {core off in power-down} 330 -420 0 0 0.2 0.2 {}
T {core off in
power-down} 330 5 0 0 0.2 0.2 {}
T {weak pull-up, under
1 uA while running} 690 -455 0 0 0.2 0.2 {}
T {trips near half the
final core current} 690 5 0 0 0.2 0.2 {}
T {leg off in
power-down} 470 5 0 0 0.2 0.2 {}
T {pulls pcore down and
ncore up from the zero
state, small so the core
overshoots little} 860 -445 0 0 0.2 0.2 {}
T {opens the PMOS
cascodes during
start-up} 950 -110 0 0 0.2 0.2 {}
T {unit pbias device} 1040 -500 0 1 0.2 0.2 {}
T {cascode, holds the load's
drain off avdd} 1040 -370 0 1 0.2 0.2 {}
T {long for low DIBL in the core} 1110 5 0 1 0.2 0.2 {}
T {unit pbias device} 1370 -460 0 0 0.2 0.2 {}
T {long cascode, its drain
follows avdd through pcore} 1370 -250 0 0 0.2 0.2 {}
T {one of four, K = 4} 1370 -98 0 0 0.2 0.2 {}
T {one of four, K = 4} 1570 -98 0 0 0.2 0.2 {}
T {one of four, K = 4} 1770 -98 0 0 0.2 0.2 {}
T {one of four, K = 4} 1970 -98 0 0 0.2 0.2 {}
T {sets about 10.7 uA at typical} 1680 160 0 0 0.2 0.2 {}
T {2.5 uA} 2210 -455 0 0 0.2 0.2 {}
T {lifts the cascode gate about 0.15 V
above ncore, for the wide devices} 2165 -320 0 1 0.2 0.2 {}
T {same density as
the core diode} 2210 -130 0 0 0.2 0.2 {}
T {long diode, loads
near 0.05 V above
Vdsat at ss and ff,
5 uA so the cascode
gates settle in ns} 2450 -455 0 0 0.2 0.2 {}
T {5 uA, long so pcasc
follows avdd} 2450 5 0 0 0.2 0.2 {}
T {1:1 copy of the core} 2710 -455 0 0 0.2 0.2 {}
T {cascode against avdd} 2710 -335 0 0 0.2 0.2 {}
T {output diode, unit size} 2710 5 0 0 0.2 0.2 {}
T {nbias to avss
in power-down} 2890 5 0 0 0.2 0.2 {}
T {output diode, four units: 40 uA
settles the converters' tails
(4 pF of gate) in a few ns} 3130 -455 0 0 0.2 0.2 {}
T {pbias to avdd
in power-down} 3330 -470 0 0 0.2 0.2 {}
T {cascode against avdd} 3205 -190 0 0 0.2 0.2 {}
T {four copies of nflat, so the
converters' current is flat
over temperature} 3130 5 0 0 0.2 0.2 {}
T {2.5 uA into the sense device} 330 495 0 0 0.2 0.2 {}
T {mirrors the share} 590 495 0 1 0.2 0.2 {}
T {dominant pole of
the share loop} 190 700 0 0 0.2 0.2 {}
T {share loop off
in power-down} 70 845 0 0 0.2 0.2 {}
T {weak inversion for a steep
negative temperature slope} 410 810 0 0 0.2 0.2 {}
T {drives Vgs of the sense
device across Rshare} 690 630 0 0 0.2 0.2 {}
T {Vgs over R current} 615 850 0 0 0.2 0.2 {}
T {Vgs over R part, 20 uA in
all so vcm settles fast} 930 375 0 0 0.2 0.2 {}
T {constant-gm part, weighted so
vcm holds over the rppd corners} 1130 495 0 0 0.2 0.2 {}
T {cascode against avdd} 1110 560 0 0 0.2 0.2 {}
T {vcm minus vsw, 5 ns
with the vcm loads} 1140 680 0 0 0.2 0.2 {}
T {vsw} 1140 800 0 0 0.2 0.2 {}
T {vcm and vsw to avss
in power-down} 890 845 0 0 0.2 0.2 {}
T {start-up buffer and kicks} 1500 280 0 0 0.3 0.3 {}
T {nflat output} 2380 280 0 0 0.3 0.3 {}
T {small, the sense node
drives only this inverter} 1630 595 0 0 0.2 0.2 {}
T {small, the sense node
drives only this inverter} 1630 845 0 0 0.2 0.2 {}
T {drives the kick gates} 1830 595 0 0 0.2 0.2 {}
T {drives the kick gates} 1830 845 0 0 0.2 0.2 {}
T {lifts the NMOS cascode gate,
whose feed is off in
the zero state} 2010 395 0 0 0.2 0.2 {}
T {pre-charges the share
loop toward its
final level} 2210 395 0 0 0.2 0.2 {}
T {The two inverters square up the sense node, so the leg stays fully on
until ncore is near its final level and then drops in a few nanoseconds.
The sense node carries only the weak pull-up, which keeps it off at high avdd.} 1500 920 0 0 0.2 0.2 {}
T {Vgs over R part of the
temperature-flat mix} 2430 375 0 0 0.2 0.2 {}
T {constant-gm part of the
temperature-flat mix} 2630 495 0 0 0.2 0.2 {}
T {cascode against avdd} 2590 560 0 0 0.2 0.2 {}
T {output diode, unit size} 2550 845 0 0 0.2 0.2 {}
T {nflat to avss
in power-down} 2730 845 0 0 0.2 0.2 {}
N -100 -600 3300 -600 {lab=avdd}
N 60 200 3120 200 {lab=avss}
N -100 -270 80 -270 {lab=pd}
N 80 -500 80 -40 {lab=pd}
N 120 -600 120 -530 {lab=avdd}
N 120 -530 120 -500 {lab=avdd}
N 120 -470 120 -70 {lab=pdb}
N 120 -270 160 -270 {lab=pdb}
N 120 -40 120 -10 {lab=avss}
N 120 -10 120 200 {lab=avss}
N 260 -500 280 -500 {lab=pdb}
N 320 -600 320 -530 {lab=avdd}
N 320 -530 320 -500 {lab=avdd}
N 320 -470 320 -440 {lab=pcore}
N 260 -40 280 -40 {lab=pd}
N 320 -100 320 -70 {lab=ncore}
N 320 -40 320 -10 {lab=avss}
N 320 -10 320 200 {lab=avss}
N 620 -500 640 -500 {lab=pd}
N 680 -600 680 -530 {lab=avdd}
N 680 -530 680 -500 {lab=avdd}
N 680 -470 680 -70 {lab=sense}
N 620 -40 640 -40 {lab=ncore}
N 680 -40 680 -10 {lab=avss}
N 680 -10 680 200 {lab=avss}
N 460 -100 680 -100 {lab=sense}
N 460 -100 460 -70 {lab=sense}
N 400 -40 420 -40 {lab=pd}
N 460 -40 460 -10 {lab=avss}
N 460 -10 460 200 {lab=avss}
N 760 -300 800 -300 {lab=start}
N 840 -350 840 -330 {lab=pcore}
N 840 -270 840 -240 {lab=ncore}
N 840 -300 848 -300 {lab=avss}
N 848 -300 848 -255 {lab=avss}
N 848 -255 870 -255 {lab=avss}
N 860 -160 900 -160 {lab=start}
N 940 -215 940 -190 {lab=pcasc}
N 940 -160 940 -130 {lab=avss}
N 940 -130 940 200 {lab=avss}
N 1120 -600 1120 -530 {lab=avdd}
N 1120 -530 1120 -500 {lab=avdd}
N 1120 -470 1120 -410 {lab=loadsource}
N 1160 -500 1320 -500 {lab=pcore}
N 1300 -500 1300 -440 {lab=pcore}
N 1300 -440 1360 -440 {lab=pcore}
N 1360 -600 1360 -530 {lab=avdd}
N 1360 -530 1360 -500 {lab=avdd}
N 1360 -470 1360 -210 {lab=pcore}
N 1360 -300 1390 -300 {lab=pcore}
N 1160 -380 1180 -380 {lab=pcasc}
N 1112 -380 1120 -380 {lab=avdd}
N 1112 -425 1112 -380 {lab=avdd}
N 1090 -425 1112 -425 {lab=avdd}
N 1120 -350 1120 -70 {lab=ncore}
N 1090 -300 1120 -300 {lab=ncore}
N 1160 -40 1320 -40 {lab=ncore}
N 1200 -100 1200 -40 {lab=ncore}
N 1120 -100 1200 -100 {lab=ncore}
N 1120 -40 1120 -10 {lab=avss}
N 1120 -10 1120 200 {lab=avss}
N 1300 -180 1320 -180 {lab=ncasc}
N 1360 -180 1368 -180 {lab=avss}
N 1368 -180 1368 -135 {lab=avss}
N 1368 -135 1390 -135 {lab=avss}
N 1360 -150 1360 -110 {lab=widedrain}
N 1360 -110 1960 -110 {lab=widedrain}
N 1360 -110 1360 -70 {lab=widedrain}
N 1560 -110 1560 -70 {lab=widedrain}
N 1760 -110 1760 -70 {lab=widedrain}
N 1960 -110 1960 -70 {lab=widedrain}
N 1500 -40 1520 -40 {lab=ncore}
N 1700 -40 1720 -40 {lab=ncore}
N 1900 -40 1920 -40 {lab=ncore}
N 1360 -40 1368 -40 {lab=avss}
N 1368 -40 1368 5 {lab=avss}
N 1368 5 1390 5 {lab=avss}
N 1560 -40 1568 -40 {lab=avss}
N 1568 -40 1568 5 {lab=avss}
N 1568 5 1590 5 {lab=avss}
N 1760 -40 1768 -40 {lab=avss}
N 1768 -40 1768 5 {lab=avss}
N 1768 5 1790 5 {lab=avss}
N 1960 -40 1968 -40 {lab=avss}
N 1968 -40 1968 5 {lab=avss}
N 1968 5 1990 5 {lab=avss}
N 1360 -10 1360 40 {lab=degen}
N 1560 -10 1560 40 {lab=degen}
N 1760 -10 1760 40 {lab=degen}
N 1960 -10 1960 40 {lab=degen}
N 1360 40 1960 40 {lab=degen}
N 1660 40 1660 80 {lab=degen}
N 1660 140 1660 200 {lab=avss}
N 2140 -500 2160 -500 {lab=pcore}
N 2200 -600 2200 -530 {lab=avdd}
N 2200 -530 2200 -500 {lab=avdd}
N 2200 -470 2200 -330 {lab=ncasc}
N 2200 -400 2230 -400 {lab=ncasc}
N 2200 -270 2200 -210 {lab=ncascdiode}
N 2120 -180 2160 -180 {lab=ncascdiode}
N 2120 -240 2120 -180 {lab=ncascdiode}
N 2120 -240 2200 -240 {lab=ncascdiode}
N 2200 -180 2200 -150 {lab=avss}
N 2200 -150 2200 200 {lab=avss}
N 2440 -600 2440 -530 {lab=avdd}
N 2440 -530 2440 -500 {lab=avdd}
N 2400 -500 2400 -440 {lab=pcasc}
N 2400 -440 2440 -440 {lab=pcasc}
N 2440 -470 2440 -70 {lab=pcasc}
N 2440 -300 2470 -300 {lab=pcasc}
N 2380 -40 2400 -40 {lab=ncore}
N 2440 -40 2440 -10 {lab=avss}
N 2440 -10 2440 200 {lab=avss}
N 2640 -500 2660 -500 {lab=pcore}
N 2700 -600 2700 -530 {lab=avdd}
N 2700 -530 2700 -500 {lab=avdd}
N 2700 -470 2700 -410 {lab=nfeedsource}
N 2640 -380 2660 -380 {lab=pcasc}
N 2700 -380 2708 -380 {lab=avdd}
N 2708 -425 2708 -380 {lab=avdd}
N 2708 -425 2730 -425 {lab=avdd}
N 2700 -350 2700 -70 {lab=nbias}
N 2630 -40 2660 -40 {lab=nbias}
N 2630 -100 2630 -40 {lab=nbias}
N 2630 -100 2700 -100 {lab=nbias}
N 2700 -40 2700 -10 {lab=avss}
N 2700 -10 2700 200 {lab=avss}
N 2700 -120 2880 -120 {lab=nbias}
N 2880 -120 3460 -120 {lab=nbias}
N 2880 -120 2880 -70 {lab=nbias}
N 2920 -40 2940 -40 {lab=pd}
N 2880 -40 2880 -10 {lab=avss}
N 2880 -10 2880 200 {lab=avss}
N 3120 -600 3120 -530 {lab=avdd}
N 3120 -530 3120 -500 {lab=avdd}
N 3080 -500 3080 -440 {lab=pbias}
N 3080 -440 3120 -440 {lab=pbias}
N 3120 -470 3120 -210 {lab=pbias}
N 3300 -600 3300 -530 {lab=avdd}
N 3300 -530 3300 -500 {lab=avdd}
N 3340 -500 3360 -500 {lab=pdb}
N 3300 -470 3300 -420 {lab=pbias}
N 3120 -420 3300 -420 {lab=pbias}
N 3300 -420 3460 -420 {lab=pbias}
N 3060 -180 3080 -180 {lab=ncasc}
N 3120 -180 3128 -180 {lab=avss}
N 3128 -180 3128 -135 {lab=avss}
N 3128 -135 3150 -135 {lab=avss}
N 3120 -150 3120 -70 {lab=pfeedsource}
N 3060 -40 3080 -40 {lab=nflat}
N 3120 -40 3120 -10 {lab=avss}
N 3120 -10 3120 200 {lab=avss}
N 0 350 2620 350 {lab=avdd}
N -100 1000 2700 1000 {lab=avss}
N 0 800 20 800 {lab=pd}
N 60 770 60 600 {lab=sharegate}
N 60 600 320 600 {lab=sharegate}
N 60 800 60 830 {lab=avss}
N 60 830 60 1000 {lab=avss}
N 180 600 180 620 {lab=sharegate}
N 180 680 180 1000 {lab=avss}
N 260 450 280 450 {lab=pcore}
N 320 350 320 420 {lab=avdd}
N 320 420 320 450 {lab=avdd}
N 320 480 320 770 {lab=sharegate}
N 320 800 320 830 {lab=avss}
N 320 830 320 1000 {lab=avss}
N 320 650 560 650 {lab=sharegate}
N 600 350 600 420 {lab=avdd}
N 600 420 600 450 {lab=avdd}
N 600 480 600 620 {lab=sharedrain}
N 640 450 640 510 {lab=sharedrain}
N 600 510 640 510 {lab=sharedrain}
N 640 450 880 450 {lab=sharedrain}
N 600 650 608 650 {lab=avss}
N 608 650 608 695 {lab=avss}
N 608 695 630 695 {lab=avss}
N 600 680 600 770 {lab=sharetop}
N 400 740 600 740 {lab=sharetop}
N 400 740 400 800 {lab=sharetop}
N 360 800 400 800 {lab=sharetop}
N 600 830 600 1000 {lab=avss}
N 920 350 920 420 {lab=avdd}
N 920 420 920 450 {lab=avdd}
N 1060 450 1080 450 {lab=pcore}
N 1120 350 1120 420 {lab=avdd}
N 1120 420 1120 450 {lab=avdd}
N 920 480 920 510 {lab=levelsource}
N 1120 480 1120 510 {lab=levelsource}
N 920 510 1120 510 {lab=levelsource}
N 1020 510 1020 540 {lab=levelsource}
N 960 570 980 570 {lab=pcasc}
N 1020 570 1028 570 {lab=avdd}
N 1028 525 1028 570 {lab=avdd}
N 1028 525 1050 525 {lab=avdd}
N 1020 600 1020 650 {lab=vcm}
N 1020 710 1020 770 {lab=vsw}
N 1020 830 1020 1000 {lab=avss}
N 880 620 880 770 {lab=vcm}
N 880 620 1020 620 {lab=vcm}
N 1020 620 1400 620 {lab=vcm}
N 1020 740 1400 740 {lab=vsw}
N 820 800 840 800 {lab=pd}
N 880 800 880 830 {lab=avss}
N 880 830 880 1000 {lab=avss}
N 1620 350 1620 520 {lab=avdd}
N 1620 520 1620 550 {lab=avdd}
N 1620 580 1620 770 {lab=startb}
N 1620 800 1620 830 {lab=avss}
N 1620 830 1620 1000 {lab=avss}
N 1500 680 1560 680 {lab=sense}
N 1560 550 1560 800 {lab=sense}
N 1560 550 1580 550 {lab=sense}
N 1560 800 1580 800 {lab=sense}
N 1620 680 1760 680 {lab=startb}
N 1760 550 1760 800 {lab=startb}
N 1760 550 1780 550 {lab=startb}
N 1760 800 1780 800 {lab=startb}
N 1820 350 1820 520 {lab=avdd}
N 1820 520 1820 550 {lab=avdd}
N 1820 580 1820 770 {lab=start}
N 1820 800 1820 830 {lab=avss}
N 1820 830 1820 1000 {lab=avss}
N 1820 680 2140 680 {lab=start}
N 1940 500 1940 680 {lab=start}
N 1940 500 1960 500 {lab=start}
N 2140 500 2140 680 {lab=start}
N 2140 500 2160 500 {lab=start}
N 2000 350 2000 470 {lab=avdd}
N 2000 500 2008 500 {lab=avss}
N 2008 500 2008 545 {lab=avss}
N 2008 545 2030 545 {lab=avss}
N 2000 530 2000 600 {lab=ncasc}
N 2000 600 2060 600 {lab=ncasc}
N 2200 350 2200 470 {lab=avdd}
N 2200 500 2208 500 {lab=avss}
N 2208 500 2208 545 {lab=avss}
N 2208 545 2230 545 {lab=avss}
N 2200 530 2200 600 {lab=sharegate}
N 2200 600 2260 600 {lab=sharegate}
N 2420 350 2420 420 {lab=avdd}
N 2420 420 2420 450 {lab=avdd}
N 2360 450 2380 450 {lab=sharedrain}
N 2620 350 2620 420 {lab=avdd}
N 2620 420 2620 450 {lab=avdd}
N 2560 450 2580 450 {lab=pcore}
N 2420 480 2420 510 {lab=flatsource}
N 2620 480 2620 510 {lab=flatsource}
N 2420 510 2620 510 {lab=flatsource}
N 2520 510 2520 540 {lab=flatsource}
N 2460 570 2480 570 {lab=pcasc}
N 2520 570 2528 570 {lab=avdd}
N 2528 525 2528 570 {lab=avdd}
N 2528 525 2550 525 {lab=avdd}
N 2520 600 2520 770 {lab=nflat}
N 2470 740 2520 740 {lab=nflat}
N 2470 740 2470 800 {lab=nflat}
N 2470 800 2480 800 {lab=nflat}
N 2520 800 2520 830 {lab=avss}
N 2520 830 2520 1000 {lab=avss}
N 2520 680 2700 680 {lab=nflat}
N 2700 680 2700 770 {lab=nflat}
N 2700 680 2800 680 {lab=nflat}
N 2640 800 2680 800 {lab=pd}
N 2700 800 2700 830 {lab=avss}
N 2700 830 2700 1000 {lab=avss}
C {iopin.sym} -100 -600 0 1 {name=p1 lab=avdd}
C {iopin.sym} -100 1000 0 1 {name=p2 lab=avss}
C {ipin.sym} -100 -270 0 0 {name=p3 lab=pd}
C {opin.sym} 3460 -120 0 0 {name=p4 lab=nbias}
C {opin.sym} 3460 -420 0 0 {name=p5 lab=pbias}
C {opin.sym} 2800 680 0 0 {name=p6 lab=nflat}
C {opin.sym} 1400 620 0 0 {name=p7 lab=vcm}
C {opin.sym} 1400 740 0 0 {name=p8 lab=vsw}
C {lab_pin.sym} 60 200 0 0 {name=l1 lab=avss}
C {lab_pin.sym} 160 -270 0 1 {name=l2 lab=pdb}
C {lab_pin.sym} 260 -500 0 0 {name=l3 lab=pdb}
C {lab_pin.sym} 320 -440 0 1 {name=l4 lab=pcore}
C {lab_pin.sym} 260 -40 0 0 {name=l5 lab=pd}
C {lab_pin.sym} 320 -100 0 1 {name=l6 lab=ncore}
C {lab_pin.sym} 620 -500 0 0 {name=l7 lab=pd}
C {lab_pin.sym} 620 -40 0 0 {name=l8 lab=ncore}
C {lab_pin.sym} 400 -40 0 0 {name=l9 lab=pd}
C {lab_pin.sym} 840 -350 0 1 {name=l10 lab=pcore}
C {lab_pin.sym} 840 -240 0 0 {name=l11 lab=ncore}
C {lab_pin.sym} 870 -255 0 1 {name=l12 lab=avss}
C {lab_pin.sym} 940 -215 0 1 {name=l13 lab=pcasc}
C {lab_pin.sym} 1390 -300 0 1 {name=l14 lab=pcore}
C {lab_pin.sym} 1180 -380 0 1 {name=l15 lab=pcasc}
C {lab_pin.sym} 1090 -425 0 0 {name=l16 lab=avdd}
C {lab_pin.sym} 1090 -300 0 0 {name=l17 lab=ncore}
C {lab_pin.sym} 1300 -180 0 0 {name=l18 lab=ncasc}
C {lab_pin.sym} 1390 -135 0 1 {name=l19 lab=avss}
C {lab_pin.sym} 1500 -40 0 0 {name=l20 lab=ncore}
C {lab_pin.sym} 1700 -40 0 0 {name=l21 lab=ncore}
C {lab_pin.sym} 1900 -40 0 0 {name=l22 lab=ncore}
C {lab_pin.sym} 1390 5 0 1 {name=l23 lab=avss}
C {lab_pin.sym} 1590 5 0 1 {name=l24 lab=avss}
C {lab_pin.sym} 1790 5 0 1 {name=l25 lab=avss}
C {lab_pin.sym} 1990 5 0 1 {name=l26 lab=avss}
C {lab_pin.sym} 2140 -500 0 0 {name=l27 lab=pcore}
C {lab_pin.sym} 2230 -400 0 1 {name=l28 lab=ncasc}
C {lab_pin.sym} 2470 -300 0 1 {name=l29 lab=pcasc}
C {lab_pin.sym} 2380 -40 0 0 {name=l30 lab=ncore}
C {lab_pin.sym} 2640 -500 0 0 {name=l31 lab=pcore}
C {lab_pin.sym} 2640 -380 0 0 {name=l32 lab=pcasc}
C {lab_pin.sym} 2730 -425 0 1 {name=l33 lab=avdd}
C {lab_pin.sym} 2940 -40 0 1 {name=l34 lab=pd}
C {lab_pin.sym} 3360 -500 0 1 {name=l35 lab=pdb}
C {lab_pin.sym} 3060 -180 0 0 {name=l36 lab=ncasc}
C {lab_pin.sym} 3150 -135 0 1 {name=l37 lab=avss}
C {lab_pin.sym} 3060 -40 0 0 {name=l38 lab=nflat}
C {lab_pin.sym} 0 350 0 0 {name=l39 lab=avdd}
C {lab_pin.sym} 0 800 0 0 {name=l40 lab=pd}
C {lab_pin.sym} 260 450 0 0 {name=l41 lab=pcore}
C {lab_pin.sym} 630 695 0 1 {name=l42 lab=avss}
C {lab_pin.sym} 1060 450 0 0 {name=l43 lab=pcore}
C {lab_pin.sym} 960 570 0 0 {name=l44 lab=pcasc}
C {lab_pin.sym} 1050 525 0 1 {name=l45 lab=avdd}
C {lab_pin.sym} 820 800 0 0 {name=l46 lab=pd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -500 0 0 {name=Minvp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -40 0 0 {name=Minvn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 -40 0 1 {name=Mcorediode l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -40 0 0 {name=Mcorewide1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 -40 0 0 {name=Mcorewide2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 -40 0 0 {name=Mcorewide3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 -40 0 0 {name=Mcorewide4 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1660 110 0 0 {name=Rdegen w=1u l=40u model=rppd body=avss spiceprefix=X b=0 m=1 value=10.4k}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 -180 0 0 {name=Mcorecasn l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -500 0 1 {name=Mcoreload l=1u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -380 0 1 {name=Mcorecasp l=0.5u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 -500 0 0 {name=Mcorepdiode l=1u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 -500 0 0 {name=Mncascfeed l=1u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2200 -300 0 0 {name=Rncasc w=0.5u l=125u model=rppd body=avss spiceprefix=X b=0 m=1 value=64.4k}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 -180 0 0 {name=Mncasc l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 -40 0 0 {name=Mpcascfeed l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2420 -500 0 0 {name=Mpcasc l=3u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -500 0 0 {name=Mstartpull l=8u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 -40 0 0 {name=Mstartsense l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -300 0 0 {name=Mstartkick l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -160 0 0 {name=Mstartcasc l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -40 0 0 {name=Mstartclear l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -40 0 0 {name=Mclampcoren l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -500 0 0 {name=Mclampcorep l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2680 -500 0 0 {name=Mnfeed l=1u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2680 -380 0 0 {name=Mnfeedcas l=0.5u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 -40 0 0 {name=Mnbias l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -40 0 1 {name=Mnclamp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 -40 0 0 {name=Mpfeed l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 -180 0 0 {name=Mpfeedcas l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -500 0 0 {name=Mpbias l=1u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3320 -500 0 1 {name=Mpclamp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 450 0 0 {name=Mshareref l=1u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 800 0 1 {name=Msense l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 650 0 0 {name=Mfollow l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 600 800 0 0 {name=Rshare w=0.5u l=80u model=rppd body=avss spiceprefix=X b=0 m=1 value=41.2k}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 450 0 1 {name=Msharediode l=1u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 180 650 0 0 {name=Ccomp model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 800 0 0 {name=Mshareclamp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 450 0 0 {name=Mlevelgm l=1u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 450 0 0 {name=Mlevelshare l=1u w=16.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 570 0 0 {name=Mlevelcas l=0.5u w=24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1020 680 0 0 {name=Rtop w=1u l=20.3u model=rppd body=avss spiceprefix=X b=0 m=1 value=5.32k}
C {sg13g2_pr/rppd.sym} 1020 800 0 0 {name=Rbottom w=1u l=102.6u model=rppd body=avss spiceprefix=X b=0 m=1 value=26.6k}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 800 0 0 {name=Mlevelclamp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 680 -380 0 0 {name=w1 lab=sense}
C {lab_wire.sym} 1120 -440 0 0 {name=w2 lab=loadsource}
C {lab_wire.sym} 1700 -110 0 0 {name=w3 lab=widedrain}
C {lab_wire.sym} 1620 40 0 0 {name=w4 lab=degen}
C {lab_wire.sym} 2180 -240 0 0 {name=w5 lab=ncascdiode}
C {lab_wire.sym} 2700 -440 0 0 {name=w6 lab=nfeedsource}
C {lab_wire.sym} 3120 -100 0 0 {name=w7 lab=pfeedsource}
C {lab_wire.sym} 140 600 0 0 {name=w8 lab=sharegate}
C {lab_wire.sym} 760 450 0 0 {name=w9 lab=sharedrain}
C {lab_wire.sym} 560 740 0 0 {name=w10 lab=sharetop}
C {lab_wire.sym} 1080 510 0 0 {name=w11 lab=levelsource}
C {lab_pin.sym} 760 -300 0 0 {name=l47 lab=start}
C {lab_pin.sym} 860 -160 0 0 {name=l48 lab=start}
C {lab_pin.sym} 1500 680 0 0 {name=l49 lab=sense}
C {lab_pin.sym} 2030 545 0 1 {name=l50 lab=avss}
C {lab_pin.sym} 2230 545 0 1 {name=l51 lab=avss}
C {lab_pin.sym} 2060 600 0 1 {name=l52 lab=ncasc}
C {lab_pin.sym} 2260 600 0 1 {name=l53 lab=sharegate}
C {lab_pin.sym} 2360 450 0 0 {name=l54 lab=sharedrain}
C {lab_pin.sym} 2560 450 0 0 {name=l55 lab=pcore}
C {lab_pin.sym} 2460 570 0 0 {name=l56 lab=pcasc}
C {lab_pin.sym} 2550 525 0 1 {name=l57 lab=avdd}
C {lab_pin.sym} 2640 800 0 0 {name=l58 lab=pd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 550 0 0 {name=Mstartinvp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=Mstartinvn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 550 0 0 {name=Mstartbufp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 800 0 0 {name=Mstartbufn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 500 0 0 {name=Mstartncasc l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 500 0 0 {name=Mstartshare l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 450 0 0 {name=Mflatshare l=1u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 450 0 0 {name=Mflatgm l=1u w=0.91u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 570 0 0 {name=Mflatcas l=0.5u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 800 0 0 {name=Mnflat l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 800 0 0 {name=Mflatclamp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} 1620 640 0 0 {name=w12 lab=startb}
C {lab_wire.sym} 1820 640 0 0 {name=w13 lab=start}
C {lab_wire.sym} 2520 510 0 0 {name=w14 lab=flatsource}
