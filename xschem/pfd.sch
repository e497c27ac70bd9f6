v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Phase-frequency detector} -240 -320 0 0 0.6 0.6 {}
T {Standard cells take dvdd and dvss from their VDD and VSS attributes.} -240 -270 0 0 0.25 0.25 {}
T {The kit's xschem library has no tie cell symbol,
so an inverter with its input on dvss drives D high.} -240 200 0 0 0.25 0.25 {}
T {tie high} -50 -50 0 0 0.25 0.25 {}
T {up on a ref edge} 210 -220 0 0 0.25 0.25 {}
T {dn on a fb edge} 210 205 0 0 0.25 0.25 {}
T {NOR of (up and dn)
with rst in one stage} 560 20 0 0 0.25 0.25 {}
N -200 -160 210 -160 {lab=ref}
N -200 160 210 160 {lab=fb}
N -200 80 500 80 {lab=rst}
N 500 40 500 80 {lab=rst}
N 480 40 500 40 {lab=rst}
N -100 0 -60 0 {lab=dvss}
N 20 0 100 0 {lab=high}
N 100 -140 100 140 {lab=high}
N 100 -140 210 -140 {lab=high}
N 100 140 210 140 {lab=high}
N 160 0 320 0 {lab=clearb}
N 160 -120 160 120 {lab=clearb}
N 160 -120 210 -120 {lab=clearb}
N 160 120 210 120 {lab=clearb}
N 390 -160 800 -160 {lab=up}
N 390 -140 800 -140 {lab=upb}
N 390 160 800 160 {lab=dn}
N 390 140 800 140 {lab=dnb}
N 540 -160 540 -40 {lab=up}
N 480 -40 540 -40 {lab=up}
N 540 0 540 160 {lab=dn}
N 480 0 540 0 {lab=dn}
C {iopin.sym} -240 -240 0 1 {name=p1 lab=dvdd}
C {iopin.sym} -240 240 0 1 {name=p2 lab=dvss}
C {ipin.sym} -200 -160 0 0 {name=p3 lab=ref}
C {ipin.sym} -200 160 0 0 {name=p4 lab=fb}
C {ipin.sym} -200 80 0 0 {name=p5 lab=rst}
C {opin.sym} 800 -160 0 0 {name=p6 lab=up}
C {opin.sym} 800 -140 0 0 {name=p7 lab=upb}
C {opin.sym} 800 160 0 0 {name=p8 lab=dn}
C {opin.sym} 800 140 0 0 {name=p9 lab=dnb}
C {lab_pin.sym} -100 0 0 0 {name=l1 lab=dvss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -20 0 0 0 {name=Xtie VDD=dvdd VSS=dvss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 300 -140 0 0 {name=Xrefflop VDD=dvdd VSS=dvss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 300 140 2 1 {name=Xfbflop VDD=dvdd VSS=dvss prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_a21oi_1.sym} 400 0 0 1 {name=Xclear VDD=dvdd VSS=dvss prefix=sg13g2_}
C {lab_wire.sym} 90 0 0 0 {name=w1 lab=high}
C {lab_wire.sym} 300 0 0 0 {name=w2 lab=clearb}
