v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -100 0 1 {name=p1 lab=vcc}
C {lab_pin.sym} 0 -100 0 0 {name=l1 lab=vcc}
C {iopin.sym} 0 -140 0 1 {name=p2 lab=vss}
C {lab_pin.sym} 0 -140 0 0 {name=l2 lab=vss}
C {ipin.sym} 0 -180 0 1 {name=p3 lab=vb_main}
C {lab_pin.sym} 0 -180 0 0 {name=l3 lab=vb_main}
C {ipin.sym} 0 -220 0 1 {name=p4 lab=vb_interp}
C {lab_pin.sym} 0 -220 0 0 {name=l4 lab=vb_interp}
C {opin.sym} 0 -260 0 1 {name=p5 lab=s1p}
C {lab_pin.sym} 0 -260 0 0 {name=l5 lab=s1p}
C {opin.sym} 0 -300 0 1 {name=p6 lab=s1n}
C {lab_pin.sym} 0 -300 0 0 {name=l6 lab=s1n}
C {opin.sym} 0 -340 0 1 {name=p7 lab=s2p}
C {lab_pin.sym} 0 -340 0 0 {name=l7 lab=s2p}
C {opin.sym} 0 -380 0 1 {name=p8 lab=s2n}
C {lab_pin.sym} 0 -380 0 0 {name=l8 lab=s2n}
C {opin.sym} 0 -420 0 1 {name=p9 lab=s3p}
C {lab_pin.sym} 0 -420 0 0 {name=l9 lab=s3p}
C {opin.sym} 0 -460 0 1 {name=p10 lab=s3n}
C {lab_pin.sym} 0 -460 0 0 {name=l10 lab=s3n}
C {opin.sym} 0 -500 0 1 {name=p11 lab=s4p}
C {lab_pin.sym} 0 -500 0 0 {name=l11 lab=s4p}
C {opin.sym} 0 -540 0 1 {name=p12 lab=s4n}
C {lab_pin.sym} 0 -540 0 0 {name=l12 lab=s4n}
C {sg13g2_pr/rppd.sym} 460 -200 0 0 {name=RLP1
w=12e-6
l=11.76e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 460 -230 0 0 {name=l15 lab=vcc}
C {lab_pin.sym} 460 -170 0 0 {name=l16 lab=s1p}
T {260 Ohm load, the swing of a 1040 Ohm stage at four times its current} 490 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 -200 0 0 {name=RLN1
w=12e-6
l=11.76e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 720 -230 0 0 {name=l17 lab=vcc}
C {lab_pin.sym} 720 -170 0 0 {name=l18 lab=s1n}
C {sg13g2_pr/cap_cmim.sym} 980 -200 0 0 {name=CL1
model=cap_cmim
w=10.6e-6
l=10.6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 980 -230 0 0 {name=l19 lab=s1p}
C {lab_pin.sym} 980 -170 0 0 {name=l20 lab=s1n}
T {differential load that sets the band range, sized with the extracted wiring of the drawn core} 1010 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1240 -200 0 0 {name=QM1A[1:12]
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 1260 -230 0 0 {name=l21 lab=s1n}
C {lab_pin.sym} 1220 -200 0 0 {name=l22 lab=s4n}
C {lab_pin.sym} 1260 -170 0 0 {name=l23 lab=em1}
C {lab_pin.sym} 1260 -200 0 0 {name=l24 lab=vss}
T {main pair, 12 single emitters a side, the kit's area spread averages per instance} 1270 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 -200 0 0 {name=QM1B[1:12]
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 1520 -230 0 0 {name=l25 lab=s1p}
C {lab_pin.sym} 1480 -200 0 0 {name=l26 lab=s4p}
C {lab_pin.sym} 1520 -170 0 0 {name=l27 lab=em1}
C {lab_pin.sym} 1520 -200 0 0 {name=l28 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 -400 0 0 {name=QI1A[1:12]
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 220 -430 0 0 {name=l45 lab=s1n}
C {lab_pin.sym} 180 -400 0 0 {name=l46 lab=s3n}
C {lab_pin.sym} 220 -370 0 0 {name=l47 lab=ei1}
C {lab_pin.sym} 220 -400 0 0 {name=l48 lab=vss}
T {interpolating pair, input leads by 90 deg} 230 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 460 -400 0 0 {name=QI1B[1:12]
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 480 -430 0 0 {name=l49 lab=s1p}
C {lab_pin.sym} 440 -400 0 0 {name=l50 lab=s3p}
C {lab_pin.sym} 480 -370 0 0 {name=l51 lab=ei1}
C {lab_pin.sym} 480 -400 0 0 {name=l52 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1760 -400 0 0 {name=QTM1[1:4]
model=npn13G2
spiceprefix=X
Nx=4}
C {lab_pin.sym} 1780 -430 0 0 {name=l69 lab=em1}
C {lab_pin.sym} 1740 -400 0 0 {name=l70 lab=vb_main}
C {lab_pin.sym} 1780 -370 0 0 {name=l71 lab=rm1}
C {lab_pin.sym} 1780 -400 0 0 {name=l72 lab=vss}
T {4 instances of 4 emitters, 4x the reference in ring_tune} 1790 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2020 -400 0 0 {name=RTM1
w=16e-6
l=6.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2020 -430 0 0 {name=l73 lab=rm1}
C {lab_pin.sym} 2020 -370 0 0 {name=l74 lab=rt1}
T {own emitter resistor, the split follows resistor ratios} 2050 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2280 -400 0 0 {name=QTI1[1:4]
model=npn13G2
spiceprefix=X
Nx=4}
C {lab_pin.sym} 2300 -430 0 0 {name=l75 lab=ei1}
C {lab_pin.sym} 2260 -400 0 0 {name=l76 lab=vb_interp}
C {lab_pin.sym} 2300 -370 0 0 {name=l77 lab=ri1}
C {lab_pin.sym} 2300 -400 0 0 {name=l78 lab=vss}
C {sg13g2_pr/rppd.sym} 2540 -400 0 0 {name=RTI1
w=16e-6
l=6.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2540 -430 0 0 {name=l79 lab=ri1}
C {lab_pin.sym} 2540 -370 0 0 {name=l80 lab=rt1}
C {sg13g2_pr/rppd.sym} 200 -600 0 0 {name=RT1
w=16e-6
l=4.35e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 200 -630 0 0 {name=l81 lab=rt1}
C {lab_pin.sym} 200 -570 0 0 {name=l82 lab=vss}
T {shared drop, holds a starved tail under 1.6 V} 230 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1760 -600 0 0 {name=RLP2
w=12e-6
l=11.76e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1760 -630 0 0 {name=l93 lab=vcc}
C {lab_pin.sym} 1760 -570 0 0 {name=l94 lab=s2p}
C {sg13g2_pr/rppd.sym} 2020 -600 0 0 {name=RLN2
w=12e-6
l=11.76e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2020 -630 0 0 {name=l95 lab=vcc}
C {lab_pin.sym} 2020 -570 0 0 {name=l96 lab=s2n}
C {sg13g2_pr/cap_cmim.sym} 2280 -600 0 0 {name=CL2
model=cap_cmim
w=10.6e-6
l=10.6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 2280 -630 0 0 {name=l97 lab=s2p}
C {lab_pin.sym} 2280 -570 0 0 {name=l98 lab=s2n}
C {sg13g2_pr/npn13G2.sym} 2540 -600 0 0 {name=QM2A[1:12]
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 2560 -630 0 0 {name=l99 lab=s2n}
C {lab_pin.sym} 2520 -600 0 0 {name=l100 lab=s1p}
C {lab_pin.sym} 2560 -570 0 0 {name=l101 lab=em2}
C {lab_pin.sym} 2560 -600 0 0 {name=l102 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 -800 0 0 {name=QM2B[1:12]
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 220 -830 0 0 {name=l103 lab=s2p}
C {lab_pin.sym} 180 -800 0 0 {name=l104 lab=s1n}
C {lab_pin.sym} 220 -770 0 0 {name=l105 lab=em2}
C {lab_pin.sym} 220 -800 0 0 {name=l106 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 -800 0 0 {name=QI2A[1:12]
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 1520 -830 0 0 {name=l123 lab=s2n}
C {lab_pin.sym} 1480 -800 0 0 {name=l124 lab=s4n}
C {lab_pin.sym} 1520 -770 0 0 {name=l125 lab=ei2}
C {lab_pin.sym} 1520 -800 0 0 {name=l126 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1760 -800 0 0 {name=QI2B[1:12]
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 1780 -830 0 0 {name=l127 lab=s2p}
C {lab_pin.sym} 1740 -800 0 0 {name=l128 lab=s4p}
C {lab_pin.sym} 1780 -770 0 0 {name=l129 lab=ei2}
C {lab_pin.sym} 1780 -800 0 0 {name=l130 lab=vss}
C {sg13g2_pr/npn13G2.sym} 460 -1000 0 0 {name=QTM2[1:4]
model=npn13G2
spiceprefix=X
Nx=4}
C {lab_pin.sym} 480 -1030 0 0 {name=l147 lab=em2}
C {lab_pin.sym} 440 -1000 0 0 {name=l148 lab=vb_main}
C {lab_pin.sym} 480 -970 0 0 {name=l149 lab=rm2}
C {lab_pin.sym} 480 -1000 0 0 {name=l150 lab=vss}
C {sg13g2_pr/rppd.sym} 720 -1000 0 0 {name=RTM2
w=16e-6
l=6.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 720 -1030 0 0 {name=l151 lab=rm2}
C {lab_pin.sym} 720 -970 0 0 {name=l152 lab=rt2}
C {sg13g2_pr/npn13G2.sym} 980 -1000 0 0 {name=QTI2[1:4]
model=npn13G2
spiceprefix=X
Nx=4}
C {lab_pin.sym} 1000 -1030 0 0 {name=l153 lab=ei2}
C {lab_pin.sym} 960 -1000 0 0 {name=l154 lab=vb_interp}
C {lab_pin.sym} 1000 -970 0 0 {name=l155 lab=ri2}
C {lab_pin.sym} 1000 -1000 0 0 {name=l156 lab=vss}
C {sg13g2_pr/rppd.sym} 1240 -1000 0 0 {name=RTI2
w=16e-6
l=6.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1240 -1030 0 0 {name=l157 lab=ri2}
C {lab_pin.sym} 1240 -970 0 0 {name=l158 lab=rt2}
C {sg13g2_pr/rppd.sym} 1500 -1000 0 0 {name=RT2
w=16e-6
l=4.35e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1500 -1030 0 0 {name=l159 lab=rt2}
C {lab_pin.sym} 1500 -970 0 0 {name=l160 lab=vss}
C {sg13g2_pr/rppd.sym} 460 -1200 0 0 {name=RLP3
w=12e-6
l=11.76e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 460 -1230 0 0 {name=l171 lab=vcc}
C {lab_pin.sym} 460 -1170 0 0 {name=l172 lab=s3p}
C {sg13g2_pr/rppd.sym} 720 -1200 0 0 {name=RLN3
w=12e-6
l=11.76e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 720 -1230 0 0 {name=l173 lab=vcc}
C {lab_pin.sym} 720 -1170 0 0 {name=l174 lab=s3n}
C {sg13g2_pr/cap_cmim.sym} 980 -1200 0 0 {name=CL3
model=cap_cmim
w=10.6e-6
l=10.6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 980 -1230 0 0 {name=l175 lab=s3p}
C {lab_pin.sym} 980 -1170 0 0 {name=l176 lab=s3n}
C {sg13g2_pr/npn13G2.sym} 1240 -1200 0 0 {name=QM3A[1:12]
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 1260 -1230 0 0 {name=l177 lab=s3n}
C {lab_pin.sym} 1220 -1200 0 0 {name=l178 lab=s2p}
C {lab_pin.sym} 1260 -1170 0 0 {name=l179 lab=em3}
C {lab_pin.sym} 1260 -1200 0 0 {name=l180 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 -1200 0 0 {name=QM3B[1:12]
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 1520 -1230 0 0 {name=l181 lab=s3p}
C {lab_pin.sym} 1480 -1200 0 0 {name=l182 lab=s2n}
C {lab_pin.sym} 1520 -1170 0 0 {name=l183 lab=em3}
C {lab_pin.sym} 1520 -1200 0 0 {name=l184 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 -1400 0 0 {name=QI3A[1:12]
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 220 -1430 0 0 {name=l201 lab=s3n}
C {lab_pin.sym} 180 -1400 0 0 {name=l202 lab=s1p}
C {lab_pin.sym} 220 -1370 0 0 {name=l203 lab=ei3}
C {lab_pin.sym} 220 -1400 0 0 {name=l204 lab=vss}
C {sg13g2_pr/npn13G2.sym} 460 -1400 0 0 {name=QI3B[1:12]
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 480 -1430 0 0 {name=l205 lab=s3p}
C {lab_pin.sym} 440 -1400 0 0 {name=l206 lab=s1n}
C {lab_pin.sym} 480 -1370 0 0 {name=l207 lab=ei3}
C {lab_pin.sym} 480 -1400 0 0 {name=l208 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1760 -1400 0 0 {name=QTM3[1:4]
model=npn13G2
spiceprefix=X
Nx=4}
C {lab_pin.sym} 1780 -1430 0 0 {name=l225 lab=em3}
C {lab_pin.sym} 1740 -1400 0 0 {name=l226 lab=vb_main}
C {lab_pin.sym} 1780 -1370 0 0 {name=l227 lab=rm3}
C {lab_pin.sym} 1780 -1400 0 0 {name=l228 lab=vss}
C {sg13g2_pr/rppd.sym} 2020 -1400 0 0 {name=RTM3
w=16e-6
l=6.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2020 -1430 0 0 {name=l229 lab=rm3}
C {lab_pin.sym} 2020 -1370 0 0 {name=l230 lab=rt3}
C {sg13g2_pr/npn13G2.sym} 2280 -1400 0 0 {name=QTI3[1:4]
model=npn13G2
spiceprefix=X
Nx=4}
C {lab_pin.sym} 2300 -1430 0 0 {name=l231 lab=ei3}
C {lab_pin.sym} 2260 -1400 0 0 {name=l232 lab=vb_interp}
C {lab_pin.sym} 2300 -1370 0 0 {name=l233 lab=ri3}
C {lab_pin.sym} 2300 -1400 0 0 {name=l234 lab=vss}
C {sg13g2_pr/rppd.sym} 2540 -1400 0 0 {name=RTI3
w=16e-6
l=6.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2540 -1430 0 0 {name=l235 lab=ri3}
C {lab_pin.sym} 2540 -1370 0 0 {name=l236 lab=rt3}
C {sg13g2_pr/rppd.sym} 200 -1600 0 0 {name=RT3
w=16e-6
l=4.35e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 200 -1630 0 0 {name=l237 lab=rt3}
C {lab_pin.sym} 200 -1570 0 0 {name=l238 lab=vss}
C {sg13g2_pr/rppd.sym} 1760 -1600 0 0 {name=RLP4
w=12e-6
l=11.76e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1760 -1630 0 0 {name=l249 lab=vcc}
C {lab_pin.sym} 1760 -1570 0 0 {name=l250 lab=s4p}
C {sg13g2_pr/rppd.sym} 2020 -1600 0 0 {name=RLN4
w=12e-6
l=11.76e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2020 -1630 0 0 {name=l251 lab=vcc}
C {lab_pin.sym} 2020 -1570 0 0 {name=l252 lab=s4n}
C {sg13g2_pr/cap_cmim.sym} 2280 -1600 0 0 {name=CL4
model=cap_cmim
w=10.6e-6
l=10.6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 2280 -1630 0 0 {name=l253 lab=s4p}
C {lab_pin.sym} 2280 -1570 0 0 {name=l254 lab=s4n}
C {sg13g2_pr/npn13G2.sym} 2540 -1600 0 0 {name=QM4A[1:12]
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 2560 -1630 0 0 {name=l255 lab=s4n}
C {lab_pin.sym} 2520 -1600 0 0 {name=l256 lab=s3p}
C {lab_pin.sym} 2560 -1570 0 0 {name=l257 lab=em4}
C {lab_pin.sym} 2560 -1600 0 0 {name=l258 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 -1800 0 0 {name=QM4B[1:12]
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 220 -1830 0 0 {name=l259 lab=s4p}
C {lab_pin.sym} 180 -1800 0 0 {name=l260 lab=s3n}
C {lab_pin.sym} 220 -1770 0 0 {name=l261 lab=em4}
C {lab_pin.sym} 220 -1800 0 0 {name=l262 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 -1800 0 0 {name=QI4A[1:12]
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 1520 -1830 0 0 {name=l279 lab=s4n}
C {lab_pin.sym} 1480 -1800 0 0 {name=l280 lab=s2p}
C {lab_pin.sym} 1520 -1770 0 0 {name=l281 lab=ei4}
C {lab_pin.sym} 1520 -1800 0 0 {name=l282 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1760 -1800 0 0 {name=QI4B[1:12]
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 1780 -1830 0 0 {name=l283 lab=s4p}
C {lab_pin.sym} 1740 -1800 0 0 {name=l284 lab=s2n}
C {lab_pin.sym} 1780 -1770 0 0 {name=l285 lab=ei4}
C {lab_pin.sym} 1780 -1800 0 0 {name=l286 lab=vss}
C {sg13g2_pr/npn13G2.sym} 460 -2000 0 0 {name=QTM4[1:4]
model=npn13G2
spiceprefix=X
Nx=4}
C {lab_pin.sym} 480 -2030 0 0 {name=l303 lab=em4}
C {lab_pin.sym} 440 -2000 0 0 {name=l304 lab=vb_main}
C {lab_pin.sym} 480 -1970 0 0 {name=l305 lab=rm4}
C {lab_pin.sym} 480 -2000 0 0 {name=l306 lab=vss}
C {sg13g2_pr/rppd.sym} 720 -2000 0 0 {name=RTM4
w=16e-6
l=6.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 720 -2030 0 0 {name=l307 lab=rm4}
C {lab_pin.sym} 720 -1970 0 0 {name=l308 lab=rt4}
C {sg13g2_pr/npn13G2.sym} 980 -2000 0 0 {name=QTI4[1:4]
model=npn13G2
spiceprefix=X
Nx=4}
C {lab_pin.sym} 1000 -2030 0 0 {name=l309 lab=ei4}
C {lab_pin.sym} 960 -2000 0 0 {name=l310 lab=vb_interp}
C {lab_pin.sym} 1000 -1970 0 0 {name=l311 lab=ri4}
C {lab_pin.sym} 1000 -2000 0 0 {name=l312 lab=vss}
C {sg13g2_pr/rppd.sym} 1240 -2000 0 0 {name=RTI4
w=16e-6
l=6.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1240 -2030 0 0 {name=l313 lab=ri4}
C {lab_pin.sym} 1240 -1970 0 0 {name=l314 lab=rt4}
C {sg13g2_pr/rppd.sym} 1500 -2000 0 0 {name=RT4
w=16e-6
l=4.35e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1500 -2030 0 0 {name=l315 lab=rt4}
C {lab_pin.sym} 1500 -1970 0 0 {name=l316 lab=vss}
