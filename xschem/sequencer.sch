v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Power-down sequencer} -440 -420 0 0 0.6 0.6 {}
T {Standard cells take dvdd and dvss from their VDD and VSS attributes.} -440 -370 0 0 0.25 0.25 {}
T {refg stays low in power-down,
drives nine clock pins} -100 -200 0 0 0.2 0.2 {}
T {enable and clear} -270 125 0 0 0.2 0.2 {}
T {tie high} 60 -50 0 0 0.2 0.2 {}
T {The kit's xschem library has no tie cell symbol,
so an inverter with its input on dvss drives D high.} -440 200 0 0 0.25 0.25 {}
T {first stage} 220 45 0 0 0.2 0.2 {}
T {second stage, starts init} 480 45 0 0 0.2 0.2 {}
T {init cycle 1} 740 45 0 0 0.2 0.2 {}
T {init cycle 2} 1000 45 0 0 0.2 0.2 {}
T {init cycle 3} 1260 45 0 0 0.2 0.2 {}
T {init cycle 4} 1520 45 0 0 0.2 0.2 {}
T {init cycle 5} 1780 45 0 0 0.2 0.2 {}
T {init cycle 6, releases rst} 2040 45 0 0 0.2 0.2 {}
T {low until done} 2390 10 0 0 0.2 0.2 {}
T {high until done} 2390 130 0 0 0.2 0.2 {}
T {high from armed to done} 2390 280 0 0 0.2 0.2 {}
T {complement of init} 2390 420 0 0 0.2 0.2 {}
N -440 -120 -100 -120 {lab=ref}
N -440 100 -240 100 {lab=pd}
N -160 100 2010 100 {lab=pdb}
N -130 -80 -130 100 {lab=pdb}
N -130 -80 -100 -80 {lab=pdb}
N 20 -100 2640 -100 {lab=refg}
N 30 0 60 0 {lab=dvss}
N 140 0 210 0 {lab=high}
N 190 -100 190 -20 {lab=refg}
N 190 -20 210 -20 {lab=refg}
N 190 20 190 100 {lab=pdb}
N 190 20 210 20 {lab=pdb}
N 450 -100 450 -20 {lab=refg}
N 450 -20 470 -20 {lab=refg}
N 450 20 450 100 {lab=pdb}
N 450 20 470 20 {lab=pdb}
N 710 -100 710 -20 {lab=refg}
N 710 -20 730 -20 {lab=refg}
N 710 20 710 100 {lab=pdb}
N 710 20 730 20 {lab=pdb}
N 970 -100 970 -20 {lab=refg}
N 970 -20 990 -20 {lab=refg}
N 970 20 970 100 {lab=pdb}
N 970 20 990 20 {lab=pdb}
N 1230 -100 1230 -20 {lab=refg}
N 1230 -20 1250 -20 {lab=refg}
N 1230 20 1230 100 {lab=pdb}
N 1230 20 1250 20 {lab=pdb}
N 1490 -100 1490 -20 {lab=refg}
N 1490 -20 1510 -20 {lab=refg}
N 1490 20 1490 100 {lab=pdb}
N 1490 20 1510 20 {lab=pdb}
N 1750 -100 1750 -20 {lab=refg}
N 1750 -20 1770 -20 {lab=refg}
N 1750 20 1750 100 {lab=pdb}
N 1750 20 1770 20 {lab=pdb}
N 2010 -100 2010 -20 {lab=refg}
N 2010 -20 2030 -20 {lab=refg}
N 2010 20 2010 100 {lab=pdb}
N 2010 20 2030 20 {lab=pdb}
N 390 -20 430 -20 {lab=sync1}
N 430 -20 430 0 {lab=sync1}
N 430 0 470 0 {lab=sync1}
N 650 -20 690 -20 {lab=armed}
N 690 -20 690 0 {lab=armed}
N 690 0 730 0 {lab=armed}
N 910 -20 950 -20 {lab=hold1}
N 950 -20 950 0 {lab=hold1}
N 950 0 990 0 {lab=hold1}
N 1170 -20 1210 -20 {lab=hold2}
N 1210 -20 1210 0 {lab=hold2}
N 1210 0 1250 0 {lab=hold2}
N 1430 -20 1470 -20 {lab=hold3}
N 1470 -20 1470 0 {lab=hold3}
N 1470 0 1510 0 {lab=hold3}
N 1690 -20 1730 -20 {lab=hold4}
N 1730 -20 1730 0 {lab=hold4}
N 1730 0 1770 0 {lab=hold4}
N 1950 -20 1990 -20 {lab=hold5}
N 1990 -20 1990 0 {lab=hold5}
N 1990 0 2030 0 {lab=hold5}
N 690 0 690 300 {lab=armed}
N 690 300 2280 300 {lab=armed}
N 2280 220 2280 360 {lab=armed}
N 2280 220 2380 220 {lab=armed}
N 2280 360 2380 360 {lab=armed}
N 2210 -20 2380 -20 {lab=done}
N 2210 0 2320 0 {lab=doneb}
N 2320 0 2320 400 {lab=doneb}
N 2320 100 2380 100 {lab=doneb}
N 2320 260 2380 260 {lab=doneb}
N 2320 400 2380 400 {lab=doneb}
N 2460 -20 2640 -20 {lab=rstb}
N 2460 100 2640 100 {lab=rst}
N 2500 240 2640 240 {lab=init}
N 2500 380 2640 380 {lab=initb}
C {iopin.sym} -440 -300 0 1 {name=p1 lab=dvdd}
C {iopin.sym} -440 400 0 1 {name=p2 lab=dvss}
C {ipin.sym} -440 100 0 0 {name=p3 lab=pd}
C {ipin.sym} -440 -120 0 0 {name=p4 lab=ref}
C {opin.sym} 2640 -100 0 0 {name=p5 lab=refg}
C {opin.sym} 2640 240 0 0 {name=p6 lab=init}
C {opin.sym} 2640 380 0 0 {name=p7 lab=initb}
C {opin.sym} 2640 100 0 0 {name=p8 lab=rst}
C {opin.sym} 2640 -20 0 0 {name=p9 lab=rstb}
C {lab_pin.sym} 30 0 0 0 {name=l1 lab=dvss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -200 100 0 0 {name=Xpdinv VDD=dvdd VSS=dvss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_and2_2.sym} -40 -100 0 0 {name=Xgate VDD=dvdd VSS=dvss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 100 0 0 0 {name=Xtie VDD=dvdd VSS=dvss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 300 0 0 0 {name=Xsync1 VDD=dvdd VSS=dvss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 560 0 0 0 {name=Xsync2 VDD=dvdd VSS=dvss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 820 0 0 0 {name=Xhold1 VDD=dvdd VSS=dvss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1080 0 0 0 {name=Xhold2 VDD=dvdd VSS=dvss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1340 0 0 0 {name=Xhold3 VDD=dvdd VSS=dvss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1600 0 0 0 {name=Xhold4 VDD=dvdd VSS=dvss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1860 0 0 0 {name=Xhold5 VDD=dvdd VSS=dvss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 2120 0 0 0 {name=Xdone VDD=dvdd VSS=dvss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 2440 240 0 0 {name=Xinit VDD=dvdd VSS=dvss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2440 380 0 0 {name=Xinitb VDD=dvdd VSS=dvss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 2420 100 0 0 {name=Xrst VDD=dvdd VSS=dvss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 2420 -20 0 0 {name=Xrstb VDD=dvdd VSS=dvss prefix=sg13g2_}
C {lab_wire.sym} -60 100 0 0 {name=w1 lab=pdb}
C {lab_wire.sym} 142 0 0 1 {name=w2 lab=high}
C {lab_wire.sym} 432 0 0 1 {name=w3 lab=sync1}
C {lab_wire.sym} 692 0 0 1 {name=w4 lab=armed}
C {lab_wire.sym} 952 0 0 1 {name=w5 lab=hold1}
C {lab_wire.sym} 1212 0 0 1 {name=w6 lab=hold2}
C {lab_wire.sym} 1472 0 0 1 {name=w7 lab=hold3}
C {lab_wire.sym} 1732 0 0 1 {name=w8 lab=hold4}
C {lab_wire.sym} 1992 0 0 1 {name=w9 lab=hold5}
C {lab_wire.sym} 2300 -20 0 0 {name=w10 lab=done}
C {lab_wire.sym} 2300 0 0 0 {name=w11 lab=doneb}
