v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Feedback divider} -200 -300 0 0 0.6 0.6 {}
T {Standard cells take dvdd and dvss from their VDD and VSS attributes.} -200 -250 0 0 0.25 0.25 {}
T {rst is active high} -60 140 0 0 0.25 0.25 {}
T {divide by 2 at the ring's top} 130 60 0 0 0.25 0.25 {}
T {divide by 4} 530 60 0 0 0.25 0.25 {}
T {divide by 8} 930 60 0 0 0.25 0.25 {}
N -100 -20 110 -20 {lab=clk}
N -100 100 -40 100 {lab=rst}
N 40 100 890 100 {lab=resetb}
N 90 20 90 100 {lab=resetb}
N 90 20 110 20 {lab=resetb}
N 490 20 490 100 {lab=resetb}
N 490 20 510 20 {lab=resetb}
N 890 20 890 100 {lab=resetb}
N 890 20 910 20 {lab=resetb}
N 80 0 110 0 {lab=half1b}
N 80 -80 80 0 {lab=half1b}
N 80 -80 380 -80 {lab=half1b}
N 380 -80 380 0 {lab=half1b}
N 290 0 380 0 {lab=half1b}
N 380 -50 450 -50 {lab=half1b}
N 450 -50 450 -20 {lab=half1b}
N 450 -20 510 -20 {lab=half1b}
N 480 0 510 0 {lab=half2b}
N 480 -80 480 0 {lab=half2b}
N 480 -80 780 -80 {lab=half2b}
N 780 -80 780 0 {lab=half2b}
N 690 0 780 0 {lab=half2b}
N 780 -50 850 -50 {lab=half2b}
N 850 -50 850 -20 {lab=half2b}
N 850 -20 910 -20 {lab=half2b}
N 880 0 910 0 {lab=half3b}
N 880 -80 880 0 {lab=half3b}
N 880 -80 1180 -80 {lab=half3b}
N 1180 -80 1180 0 {lab=half3b}
N 1090 0 1180 0 {lab=half3b}
N 1090 -20 1280 -20 {lab=fb}
C {iopin.sym} -140 -200 0 1 {name=p1 lab=dvdd}
C {iopin.sym} -140 200 0 1 {name=p2 lab=dvss}
C {ipin.sym} -100 -20 0 0 {name=p3 lab=clk}
C {ipin.sym} -100 100 0 0 {name=p4 lab=rst}
C {opin.sym} 1280 -20 0 0 {name=p5 lab=fb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 100 0 0 {name=Xresetinv VDD=dvdd VSS=dvss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 200 0 0 0 {name=Xstage1 VDD=dvdd VSS=dvss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 600 0 0 0 {name=Xstage2 VDD=dvdd VSS=dvss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1000 0 0 0 {name=Xstage3 VDD=dvdd VSS=dvss prefix=sg13g2_}
C {lab_pin.sym} 290 -20 0 1 {name=l1 lab=half1}
C {lab_pin.sym} 690 -20 0 1 {name=l2 lab=half2}
C {lab_wire.sym} 160 100 0 0 {name=w1 lab=resetb}
C {lab_wire.sym} 240 -80 0 0 {name=w2 lab=half1b}
C {lab_wire.sym} 640 -80 0 0 {name=w3 lab=half2b}
C {lab_wire.sym} 1040 -80 0 0 {name=w4 lab=half3b}
