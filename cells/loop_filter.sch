v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zero at 0.44 MHz, under a fifth of the crossover} 260 -250 0 0 0.2 0.2 {}
T {sets the ripple pole near 13 MHz} 460 -250 0 0 0.2 0.2 {}
C {iopin.sym} 100 -300 0 1 {name=p1 lab=vctrl}
C {iopin.sym} 100 -100 0 1 {name=p2 lab=vss}
C {sg13g2_pr/rppd.sym} 200 -230 0 0 {name=R1
w=2e-6
l=61e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 -260 0 0 {name=l1 lab=vctrl}
C {lab_pin.sym} 200 -200 0 0 {name=l2 lab=zero}
C {sg13g2_pr/cap_cmim.sym} 200 -150 0 0 {name=C1
model=cap_cmim
w=173e-6
l=173e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 200 -180 0 0 {name=l3 lab=zero}
C {lab_pin.sym} 200 -120 0 0 {name=l4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 420 -150 0 0 {name=C2
model=cap_cmim
w=31e-6
l=31e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 420 -180 0 0 {name=l5 lab=vctrl}
C {lab_pin.sym} 420 -120 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 100 -300 0 0 {name=l7 lab=vctrl}
C {lab_pin.sym} 100 -100 0 0 {name=l8 lab=vss}
