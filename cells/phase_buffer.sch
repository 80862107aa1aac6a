v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -100 0 1 {name=p1 lab=vcc}
C {lab_pin.sym} 0 -100 0 0 {name=l1 lab=vcc}
C {iopin.sym} 0 -140 0 1 {name=p2 lab=vdd}
C {lab_pin.sym} 0 -140 0 0 {name=l2 lab=vdd}
C {iopin.sym} 0 -180 0 1 {name=p3 lab=vss}
C {lab_pin.sym} 0 -180 0 0 {name=l3 lab=vss}
C {ipin.sym} 0 -220 0 1 {name=p4 lab=vbn}
C {lab_pin.sym} 0 -220 0 0 {name=l4 lab=vbn}
C {ipin.sym} 0 -260 0 1 {name=p5 lab=en}
C {lab_pin.sym} 0 -260 0 0 {name=l5 lab=en}
C {ipin.sym} 0 -300 0 1 {name=p6 lab=inp}
C {lab_pin.sym} 0 -300 0 0 {name=l6 lab=inp}
C {ipin.sym} 0 -340 0 1 {name=p7 lab=inn}
C {lab_pin.sym} 0 -340 0 0 {name=l7 lab=inn}
C {opin.sym} 0 -380 0 1 {name=p8 lab=outp}
C {lab_pin.sym} 0 -380 0 0 {name=l8 lab=outp}
C {opin.sym} 0 -420 0 1 {name=p9 lab=outn}
C {lab_pin.sym} 0 -420 0 0 {name=l9 lab=outn}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 -200 0 0 {name=XEN
VDD=vdd
VSS=vss
prefix=sg13g2_}
C {lab_pin.sym} 160 -200 0 0 {name=l10 lab=en}
C {lab_pin.sym} 240 -200 0 0 {name=l11 lab=enb}
T {kit inverter on vdd, complement of en} 230 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 460 -200 0 0 {name=RB
w=1e-6
l=40e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 460 -230 0 0 {name=l12 lab=vbn}
C {lab_pin.sym} 460 -170 0 0 {name=l13 lab=vbl}
T {series isolation of vbn, about 10 kOhm} 490 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 -200 0 0 {name=MOFF
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 740 -230 0 0 {name=l14 lab=vbl}
C {lab_pin.sym} 700 -200 0 0 {name=l15 lab=enb}
C {lab_pin.sym} 740 -170 0 0 {name=l16 lab=vss}
C {lab_pin.sym} 740 -200 0 0 {name=l17 lab=vss}
T {pulls the tail bases to vss when en is low} 750 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 980 -200 0 0 {name=QA[1:16]
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 1000 -230 0 0 {name=l18 lab=outn}
C {lab_pin.sym} 960 -200 0 0 {name=l19 lab=inp}
C {lab_pin.sym} 1000 -170 0 0 {name=l20 lab=tail}
C {lab_pin.sym} 1000 -200 0 0 {name=l21 lab=vss}
T {pair on the ring node, 16 single emitters a side, the kit's area spread averages per instance} 1010 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1240 -200 0 0 {name=QB[1:16]
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 1260 -230 0 0 {name=l22 lab=outp}
C {lab_pin.sym} 1220 -200 0 0 {name=l23 lab=inn}
C {lab_pin.sym} 1260 -170 0 0 {name=l24 lab=tail}
C {lab_pin.sym} 1260 -200 0 0 {name=l25 lab=vss}
C {sg13g2_pr/npn13G2.sym} 460 -400 0 0 {name=QT
model=npn13G2
spiceprefix=X
Nx=10}
C {lab_pin.sym} 480 -430 0 0 {name=l50 lab=tail}
C {lab_pin.sym} 440 -400 0 0 {name=l51 lab=vbl}
C {lab_pin.sym} 480 -370 0 0 {name=l52 lab=te}
C {lab_pin.sym} 480 -400 0 0 {name=l53 lab=vss}
T {10 unit tails, 1 mA} 490 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 -400 0 0 {name=RT
w=10e-6
l=8.2e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 720 -430 0 0 {name=l54 lab=te}
C {lab_pin.sym} 720 -370 0 0 {name=l55 lab=vss}
T {unit emitter resistor, 10 wide} 750 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 980 -400 0 0 {name=RLP
w=4e-6
l=4.35e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 980 -430 0 0 {name=l56 lab=vcc}
C {lab_pin.sym} 980 -370 0 0 {name=l57 lab=outp}
T {300 Ohm, 300 mV swing into 20 fF} 1010 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1240 -400 0 0 {name=RLN
w=4e-6
l=4.35e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1240 -430 0 0 {name=l58 lab=vcc}
C {lab_pin.sym} 1240 -370 0 0 {name=l59 lab=outn}
C {sg13g2_pr/cap_cpara.sym} 1500 -400 0 0 {name=CWP
model=cparasitic
C=4f
spiceprefix=X}
C {lab_pin.sym} 1500 -430 0 0 {name=l60 lab=outp}
C {lab_pin.sym} 1500 -370 0 0 {name=l61 lab=vss}
T {wire estimate} 1530 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1760 -400 0 0 {name=CWN
model=cparasitic
C=4f
spiceprefix=X}
C {lab_pin.sym} 1760 -430 0 0 {name=l62 lab=outn}
C {lab_pin.sym} 1760 -370 0 0 {name=l63 lab=vss}
