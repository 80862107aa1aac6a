v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {5 kOhm sets the zero at 0.45 MHz, a quarter of the crossover at the centre band} 160 -330 0 0 0.2 0.2 {}
T {C1 70 pF as nine 72 um squares within the cmim size range, for 63 deg or more over every band} 260 -60 0 0 0.2 0.2 {}
T {C2 1.8 pF, a fortieth of C1, puts the ripple pole near 18 MHz} 1380 -330 0 0 0.2 0.2 {}
C {iopin.sym} 100 -300 0 1 {name=p1 lab=vctrl}
C {iopin.sym} 100 -100 0 1 {name=p2 lab=vss}
C {lab_pin.sym} 100 -300 0 0 {name=l1 lab=vctrl}
C {lab_pin.sym} 100 -100 0 0 {name=l2 lab=vss}
C {sg13g2_pr/rppd.sym} 200 -250 0 0 {name=R1
w=2e-6
l=38.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 -280 0 0 {name=l3 lab=vctrl}
C {lab_pin.sym} 200 -220 0 0 {name=l4 lab=zero}
C {sg13g2_pr/cap_cmim.sym} 300 -150 0 0 {name=C1a
model=cap_cmim
w=72e-6
l=72e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 300 -180 0 0 {name=l5 lab=zero}
C {lab_pin.sym} 300 -120 0 0 {name=l6 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 420 -150 0 0 {name=C1b
model=cap_cmim
w=72e-6
l=72e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 420 -180 0 0 {name=l7 lab=zero}
C {lab_pin.sym} 420 -120 0 0 {name=l8 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 540 -150 0 0 {name=C1c
model=cap_cmim
w=72e-6
l=72e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 540 -180 0 0 {name=l9 lab=zero}
C {lab_pin.sym} 540 -120 0 0 {name=l10 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 660 -150 0 0 {name=C1d
model=cap_cmim
w=72e-6
l=72e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 660 -180 0 0 {name=l11 lab=zero}
C {lab_pin.sym} 660 -120 0 0 {name=l12 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 780 -150 0 0 {name=C1e
model=cap_cmim
w=72e-6
l=72e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 780 -180 0 0 {name=l13 lab=zero}
C {lab_pin.sym} 780 -120 0 0 {name=l14 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 -150 0 0 {name=C1f
model=cap_cmim
w=72e-6
l=72e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 900 -180 0 0 {name=l15 lab=zero}
C {lab_pin.sym} 900 -120 0 0 {name=l16 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1020 -150 0 0 {name=C1g
model=cap_cmim
w=72e-6
l=72e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1020 -180 0 0 {name=l17 lab=zero}
C {lab_pin.sym} 1020 -120 0 0 {name=l18 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1140 -150 0 0 {name=C1h
model=cap_cmim
w=72e-6
l=72e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1140 -180 0 0 {name=l19 lab=zero}
C {lab_pin.sym} 1140 -120 0 0 {name=l20 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1260 -150 0 0 {name=C1i
model=cap_cmim
w=72e-6
l=72e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1260 -180 0 0 {name=l21 lab=zero}
C {lab_pin.sym} 1260 -120 0 0 {name=l22 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1400 -250 0 0 {name=C2
model=cap_cmim
w=34.6e-6
l=34.6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1400 -280 0 0 {name=l23 lab=vctrl}
C {lab_pin.sym} 1400 -220 0 0 {name=l24 lab=vss}
