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
C {sg13g2_pr/rppd.sym} 200 -200 0 0 {name=RLP1
w=4e-6
l=4.35e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 200 -230 0 0 {name=l13 lab=vcc}
C {lab_pin.sym} 200 -170 0 0 {name=l14 lab=s1p}
T {300 Ohm load, 300 mV at 1 mA} 230 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 460 -200 0 0 {name=RLN1
w=4e-6
l=4.35e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 460 -230 0 0 {name=l15 lab=vcc}
C {lab_pin.sym} 460 -170 0 0 {name=l16 lab=s1n}
C {sg13g2_pr/cap_cmim.sym} 720 -200 0 0 {name=CL1
model=cap_cmim
w=10.4e-6
l=10.4e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 720 -230 0 0 {name=l17 lab=s1p}
C {lab_pin.sym} 720 -170 0 0 {name=l18 lab=s1n}
T {differential load, sets the band range} 750 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 980 -200 0 0 {name=QM1A
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 1000 -230 0 0 {name=l19 lab=s1n}
C {lab_pin.sym} 960 -200 0 0 {name=l20 lab=s4n}
C {lab_pin.sym} 1000 -170 0 0 {name=l21 lab=em1}
C {lab_pin.sym} 1000 -200 0 0 {name=l22 lab=vss}
T {main pair, 0.4 to 0.8 mA} 1010 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1240 -200 0 0 {name=QM1B
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 1260 -230 0 0 {name=l23 lab=s1p}
C {lab_pin.sym} 1220 -200 0 0 {name=l24 lab=s4p}
C {lab_pin.sym} 1260 -170 0 0 {name=l25 lab=em1}
C {lab_pin.sym} 1260 -200 0 0 {name=l26 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 -200 0 0 {name=QI1A
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 1520 -230 0 0 {name=l27 lab=s1n}
C {lab_pin.sym} 1480 -200 0 0 {name=l28 lab=s3n}
C {lab_pin.sym} 1520 -170 0 0 {name=l29 lab=ei1}
C {lab_pin.sym} 1520 -200 0 0 {name=l30 lab=vss}
T {interpolating pair, input leads by 90 deg} 1530 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1760 -200 0 0 {name=QI1B
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 1780 -230 0 0 {name=l31 lab=s1p}
C {lab_pin.sym} 1740 -200 0 0 {name=l32 lab=s3p}
C {lab_pin.sym} 1780 -170 0 0 {name=l33 lab=ei1}
C {lab_pin.sym} 1780 -200 0 0 {name=l34 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2020 -200 0 0 {name=QTM1
model=npn13G2
spiceprefix=X
Nx=4}
C {lab_pin.sym} 2040 -230 0 0 {name=l35 lab=em1}
C {lab_pin.sym} 2000 -200 0 0 {name=l36 lab=vb_main}
C {lab_pin.sym} 2040 -170 0 0 {name=l37 lab=rt1}
C {lab_pin.sym} 2040 -200 0 0 {name=l38 lab=vss}
T {4x the reference in ring_tune} 2050 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2280 -200 0 0 {name=QTI1
model=npn13G2
spiceprefix=X
Nx=4}
C {lab_pin.sym} 2300 -230 0 0 {name=l39 lab=ei1}
C {lab_pin.sym} 2260 -200 0 0 {name=l40 lab=vb_interp}
C {lab_pin.sym} 2300 -170 0 0 {name=l41 lab=rt1}
C {lab_pin.sym} 2300 -200 0 0 {name=l42 lab=vss}
C {sg13g2_pr/rppd.sym} 2540 -200 0 0 {name=RT1
w=4e-6
l=3.12e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2540 -230 0 0 {name=l43 lab=rt1}
C {lab_pin.sym} 2540 -170 0 0 {name=l44 lab=vss}
T {shared by both tails, 0.22 V at 1 mA whatever the split} 2570 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 -400 0 0 {name=CWP1
model=cparasitic
C=6f
spiceprefix=X}
C {lab_pin.sym} 200 -430 0 0 {name=l45 lab=s1p}
C {lab_pin.sym} 200 -370 0 0 {name=l46 lab=vss}
T {wire estimate} 230 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 460 -400 0 0 {name=CWN1
model=cparasitic
C=6f
spiceprefix=X}
C {lab_pin.sym} 460 -430 0 0 {name=l47 lab=s1n}
C {lab_pin.sym} 460 -370 0 0 {name=l48 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 -400 0 0 {name=CWM1
model=cparasitic
C=2f
spiceprefix=X}
C {lab_pin.sym} 720 -430 0 0 {name=l49 lab=em1}
C {lab_pin.sym} 720 -370 0 0 {name=l50 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 980 -400 0 0 {name=CWI1
model=cparasitic
C=2f
spiceprefix=X}
C {lab_pin.sym} 980 -430 0 0 {name=l51 lab=ei1}
C {lab_pin.sym} 980 -370 0 0 {name=l52 lab=vss}
C {sg13g2_pr/rppd.sym} 1240 -400 0 0 {name=RLP2
w=4e-6
l=4.35e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1240 -430 0 0 {name=l53 lab=vcc}
C {lab_pin.sym} 1240 -370 0 0 {name=l54 lab=s2p}
C {sg13g2_pr/rppd.sym} 1500 -400 0 0 {name=RLN2
w=4e-6
l=4.35e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1500 -430 0 0 {name=l55 lab=vcc}
C {lab_pin.sym} 1500 -370 0 0 {name=l56 lab=s2n}
C {sg13g2_pr/cap_cmim.sym} 1760 -400 0 0 {name=CL2
model=cap_cmim
w=10.4e-6
l=10.4e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1760 -430 0 0 {name=l57 lab=s2p}
C {lab_pin.sym} 1760 -370 0 0 {name=l58 lab=s2n}
C {sg13g2_pr/npn13G2.sym} 2020 -400 0 0 {name=QM2A
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 2040 -430 0 0 {name=l59 lab=s2n}
C {lab_pin.sym} 2000 -400 0 0 {name=l60 lab=s1p}
C {lab_pin.sym} 2040 -370 0 0 {name=l61 lab=em2}
C {lab_pin.sym} 2040 -400 0 0 {name=l62 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2280 -400 0 0 {name=QM2B
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 2300 -430 0 0 {name=l63 lab=s2p}
C {lab_pin.sym} 2260 -400 0 0 {name=l64 lab=s1n}
C {lab_pin.sym} 2300 -370 0 0 {name=l65 lab=em2}
C {lab_pin.sym} 2300 -400 0 0 {name=l66 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2540 -400 0 0 {name=QI2A
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 2560 -430 0 0 {name=l67 lab=s2n}
C {lab_pin.sym} 2520 -400 0 0 {name=l68 lab=s4n}
C {lab_pin.sym} 2560 -370 0 0 {name=l69 lab=ei2}
C {lab_pin.sym} 2560 -400 0 0 {name=l70 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 -600 0 0 {name=QI2B
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 220 -630 0 0 {name=l71 lab=s2p}
C {lab_pin.sym} 180 -600 0 0 {name=l72 lab=s4p}
C {lab_pin.sym} 220 -570 0 0 {name=l73 lab=ei2}
C {lab_pin.sym} 220 -600 0 0 {name=l74 lab=vss}
C {sg13g2_pr/npn13G2.sym} 460 -600 0 0 {name=QTM2
model=npn13G2
spiceprefix=X
Nx=4}
C {lab_pin.sym} 480 -630 0 0 {name=l75 lab=em2}
C {lab_pin.sym} 440 -600 0 0 {name=l76 lab=vb_main}
C {lab_pin.sym} 480 -570 0 0 {name=l77 lab=rt2}
C {lab_pin.sym} 480 -600 0 0 {name=l78 lab=vss}
C {sg13g2_pr/npn13G2.sym} 720 -600 0 0 {name=QTI2
model=npn13G2
spiceprefix=X
Nx=4}
C {lab_pin.sym} 740 -630 0 0 {name=l79 lab=ei2}
C {lab_pin.sym} 700 -600 0 0 {name=l80 lab=vb_interp}
C {lab_pin.sym} 740 -570 0 0 {name=l81 lab=rt2}
C {lab_pin.sym} 740 -600 0 0 {name=l82 lab=vss}
C {sg13g2_pr/rppd.sym} 980 -600 0 0 {name=RT2
w=4e-6
l=3.12e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 980 -630 0 0 {name=l83 lab=rt2}
C {lab_pin.sym} 980 -570 0 0 {name=l84 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1240 -600 0 0 {name=CWP2
model=cparasitic
C=6f
spiceprefix=X}
C {lab_pin.sym} 1240 -630 0 0 {name=l85 lab=s2p}
C {lab_pin.sym} 1240 -570 0 0 {name=l86 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 -600 0 0 {name=CWN2
model=cparasitic
C=6f
spiceprefix=X}
C {lab_pin.sym} 1500 -630 0 0 {name=l87 lab=s2n}
C {lab_pin.sym} 1500 -570 0 0 {name=l88 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1760 -600 0 0 {name=CWM2
model=cparasitic
C=2f
spiceprefix=X}
C {lab_pin.sym} 1760 -630 0 0 {name=l89 lab=em2}
C {lab_pin.sym} 1760 -570 0 0 {name=l90 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2020 -600 0 0 {name=CWI2
model=cparasitic
C=2f
spiceprefix=X}
C {lab_pin.sym} 2020 -630 0 0 {name=l91 lab=ei2}
C {lab_pin.sym} 2020 -570 0 0 {name=l92 lab=vss}
C {sg13g2_pr/rppd.sym} 2280 -600 0 0 {name=RLP3
w=4e-6
l=4.35e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2280 -630 0 0 {name=l93 lab=vcc}
C {lab_pin.sym} 2280 -570 0 0 {name=l94 lab=s3p}
C {sg13g2_pr/rppd.sym} 2540 -600 0 0 {name=RLN3
w=4e-6
l=4.35e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2540 -630 0 0 {name=l95 lab=vcc}
C {lab_pin.sym} 2540 -570 0 0 {name=l96 lab=s3n}
C {sg13g2_pr/cap_cmim.sym} 200 -800 0 0 {name=CL3
model=cap_cmim
w=10.4e-6
l=10.4e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 200 -830 0 0 {name=l97 lab=s3p}
C {lab_pin.sym} 200 -770 0 0 {name=l98 lab=s3n}
C {sg13g2_pr/npn13G2.sym} 460 -800 0 0 {name=QM3A
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 480 -830 0 0 {name=l99 lab=s3n}
C {lab_pin.sym} 440 -800 0 0 {name=l100 lab=s2p}
C {lab_pin.sym} 480 -770 0 0 {name=l101 lab=em3}
C {lab_pin.sym} 480 -800 0 0 {name=l102 lab=vss}
C {sg13g2_pr/npn13G2.sym} 720 -800 0 0 {name=QM3B
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 740 -830 0 0 {name=l103 lab=s3p}
C {lab_pin.sym} 700 -800 0 0 {name=l104 lab=s2n}
C {lab_pin.sym} 740 -770 0 0 {name=l105 lab=em3}
C {lab_pin.sym} 740 -800 0 0 {name=l106 lab=vss}
C {sg13g2_pr/npn13G2.sym} 980 -800 0 0 {name=QI3A
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 1000 -830 0 0 {name=l107 lab=s3n}
C {lab_pin.sym} 960 -800 0 0 {name=l108 lab=s1p}
C {lab_pin.sym} 1000 -770 0 0 {name=l109 lab=ei3}
C {lab_pin.sym} 1000 -800 0 0 {name=l110 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1240 -800 0 0 {name=QI3B
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 1260 -830 0 0 {name=l111 lab=s3p}
C {lab_pin.sym} 1220 -800 0 0 {name=l112 lab=s1n}
C {lab_pin.sym} 1260 -770 0 0 {name=l113 lab=ei3}
C {lab_pin.sym} 1260 -800 0 0 {name=l114 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 -800 0 0 {name=QTM3
model=npn13G2
spiceprefix=X
Nx=4}
C {lab_pin.sym} 1520 -830 0 0 {name=l115 lab=em3}
C {lab_pin.sym} 1480 -800 0 0 {name=l116 lab=vb_main}
C {lab_pin.sym} 1520 -770 0 0 {name=l117 lab=rt3}
C {lab_pin.sym} 1520 -800 0 0 {name=l118 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1760 -800 0 0 {name=QTI3
model=npn13G2
spiceprefix=X
Nx=4}
C {lab_pin.sym} 1780 -830 0 0 {name=l119 lab=ei3}
C {lab_pin.sym} 1740 -800 0 0 {name=l120 lab=vb_interp}
C {lab_pin.sym} 1780 -770 0 0 {name=l121 lab=rt3}
C {lab_pin.sym} 1780 -800 0 0 {name=l122 lab=vss}
C {sg13g2_pr/rppd.sym} 2020 -800 0 0 {name=RT3
w=4e-6
l=3.12e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2020 -830 0 0 {name=l123 lab=rt3}
C {lab_pin.sym} 2020 -770 0 0 {name=l124 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2280 -800 0 0 {name=CWP3
model=cparasitic
C=6f
spiceprefix=X}
C {lab_pin.sym} 2280 -830 0 0 {name=l125 lab=s3p}
C {lab_pin.sym} 2280 -770 0 0 {name=l126 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2540 -800 0 0 {name=CWN3
model=cparasitic
C=6f
spiceprefix=X}
C {lab_pin.sym} 2540 -830 0 0 {name=l127 lab=s3n}
C {lab_pin.sym} 2540 -770 0 0 {name=l128 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 -1000 0 0 {name=CWM3
model=cparasitic
C=2f
spiceprefix=X}
C {lab_pin.sym} 200 -1030 0 0 {name=l129 lab=em3}
C {lab_pin.sym} 200 -970 0 0 {name=l130 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 460 -1000 0 0 {name=CWI3
model=cparasitic
C=2f
spiceprefix=X}
C {lab_pin.sym} 460 -1030 0 0 {name=l131 lab=ei3}
C {lab_pin.sym} 460 -970 0 0 {name=l132 lab=vss}
C {sg13g2_pr/rppd.sym} 720 -1000 0 0 {name=RLP4
w=4e-6
l=4.35e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 720 -1030 0 0 {name=l133 lab=vcc}
C {lab_pin.sym} 720 -970 0 0 {name=l134 lab=s4p}
C {sg13g2_pr/rppd.sym} 980 -1000 0 0 {name=RLN4
w=4e-6
l=4.35e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 980 -1030 0 0 {name=l135 lab=vcc}
C {lab_pin.sym} 980 -970 0 0 {name=l136 lab=s4n}
C {sg13g2_pr/cap_cmim.sym} 1240 -1000 0 0 {name=CL4
model=cap_cmim
w=10.4e-6
l=10.4e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1240 -1030 0 0 {name=l137 lab=s4p}
C {lab_pin.sym} 1240 -970 0 0 {name=l138 lab=s4n}
C {sg13g2_pr/npn13G2.sym} 1500 -1000 0 0 {name=QM4A
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 1520 -1030 0 0 {name=l139 lab=s4n}
C {lab_pin.sym} 1480 -1000 0 0 {name=l140 lab=s3p}
C {lab_pin.sym} 1520 -970 0 0 {name=l141 lab=em4}
C {lab_pin.sym} 1520 -1000 0 0 {name=l142 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1760 -1000 0 0 {name=QM4B
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 1780 -1030 0 0 {name=l143 lab=s4p}
C {lab_pin.sym} 1740 -1000 0 0 {name=l144 lab=s3n}
C {lab_pin.sym} 1780 -970 0 0 {name=l145 lab=em4}
C {lab_pin.sym} 1780 -1000 0 0 {name=l146 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2020 -1000 0 0 {name=QI4A
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 2040 -1030 0 0 {name=l147 lab=s4n}
C {lab_pin.sym} 2000 -1000 0 0 {name=l148 lab=s2p}
C {lab_pin.sym} 2040 -970 0 0 {name=l149 lab=ei4}
C {lab_pin.sym} 2040 -1000 0 0 {name=l150 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2280 -1000 0 0 {name=QI4B
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 2300 -1030 0 0 {name=l151 lab=s4p}
C {lab_pin.sym} 2260 -1000 0 0 {name=l152 lab=s2n}
C {lab_pin.sym} 2300 -970 0 0 {name=l153 lab=ei4}
C {lab_pin.sym} 2300 -1000 0 0 {name=l154 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2540 -1000 0 0 {name=QTM4
model=npn13G2
spiceprefix=X
Nx=4}
C {lab_pin.sym} 2560 -1030 0 0 {name=l155 lab=em4}
C {lab_pin.sym} 2520 -1000 0 0 {name=l156 lab=vb_main}
C {lab_pin.sym} 2560 -970 0 0 {name=l157 lab=rt4}
C {lab_pin.sym} 2560 -1000 0 0 {name=l158 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 -1200 0 0 {name=QTI4
model=npn13G2
spiceprefix=X
Nx=4}
C {lab_pin.sym} 220 -1230 0 0 {name=l159 lab=ei4}
C {lab_pin.sym} 180 -1200 0 0 {name=l160 lab=vb_interp}
C {lab_pin.sym} 220 -1170 0 0 {name=l161 lab=rt4}
C {lab_pin.sym} 220 -1200 0 0 {name=l162 lab=vss}
C {sg13g2_pr/rppd.sym} 460 -1200 0 0 {name=RT4
w=4e-6
l=3.12e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 460 -1230 0 0 {name=l163 lab=rt4}
C {lab_pin.sym} 460 -1170 0 0 {name=l164 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 -1200 0 0 {name=CWP4
model=cparasitic
C=6f
spiceprefix=X}
C {lab_pin.sym} 720 -1230 0 0 {name=l165 lab=s4p}
C {lab_pin.sym} 720 -1170 0 0 {name=l166 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 980 -1200 0 0 {name=CWN4
model=cparasitic
C=6f
spiceprefix=X}
C {lab_pin.sym} 980 -1230 0 0 {name=l167 lab=s4n}
C {lab_pin.sym} 980 -1170 0 0 {name=l168 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1240 -1200 0 0 {name=CWM4
model=cparasitic
C=2f
spiceprefix=X}
C {lab_pin.sym} 1240 -1230 0 0 {name=l169 lab=em4}
C {lab_pin.sym} 1240 -1170 0 0 {name=l170 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 -1200 0 0 {name=CWI4
model=cparasitic
C=2f
spiceprefix=X}
C {lab_pin.sym} 1500 -1230 0 0 {name=l171 lab=ei4}
C {lab_pin.sym} 1500 -1170 0 0 {name=l172 lab=vss}
