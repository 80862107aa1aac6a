v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -100 0 1 {name=p1 lab=vcc}
C {lab_pin.sym} -200 -100 0 0 {name=l1 lab=vcc}
C {iopin.sym} -200 -140 0 1 {name=p2 lab=vdd}
C {lab_pin.sym} -200 -140 0 0 {name=l2 lab=vdd}
C {iopin.sym} -200 -180 0 1 {name=p3 lab=vss}
C {lab_pin.sym} -200 -180 0 0 {name=l3 lab=vss}
C {ipin.sym} -200 -220 0 1 {name=p4 lab=en}
C {lab_pin.sym} -200 -220 0 0 {name=l4 lab=en}
C {opin.sym} -200 -260 0 1 {name=p5 lab=vbn}
C {lab_pin.sym} -200 -260 0 0 {name=l5 lab=vbn}
C {iopin.sym} -200 -300 0 1 {name=p6 lab=icp_ref}
C {lab_pin.sym} -200 -300 0 0 {name=l6 lab=icp_ref}
C {iopin.sym} -200 -340 0 1 {name=p7 lab=icmp_ref}
C {lab_pin.sym} -200 -340 0 0 {name=l7 lab=icmp_ref}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 0 {name=M1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 -330 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 80 -300 0 1 {name=l9 lab=en}
C {lab_pin.sym} 120 -270 0 0 {name=l10 lab=en_b}
C {lab_pin.sym} 120 -300 0 0 {name=l11 lab=vdd}
T {minimum inverter, drives gates only} 140 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -300 0 0 {name=M2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 -330 0 0 {name=l12 lab=en_b}
C {lab_pin.sym} 480 -300 0 1 {name=l13 lab=en}
C {lab_pin.sym} 520 -270 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 520 -300 0 0 {name=l15 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -300 0 0 {name=M3
l=2u
w=20u
ng=2
m=2
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 -330 0 0 {name=l16 lab=vcc}
C {lab_pin.sym} 880 -300 0 1 {name=l17 lab=pg}
C {lab_pin.sym} 920 -270 0 0 {name=l18 lab=pg}
C {lab_pin.sym} 920 -300 0 0 {name=l19 lab=vcc}
T {two 10 uA units} 940 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -300 0 0 {name=M18
l=0.5u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 -330 0 0 {name=l20 lab=pg}
C {lab_pin.sym} 1280 -300 0 1 {name=l21 lab=n4}
C {lab_pin.sym} 1320 -270 0 0 {name=l22 lab=c2}
C {lab_pin.sym} 1320 -300 0 0 {name=l23 lab=vss}
T {cascode holds Q2 Vce near one Vbe, also when off} 1340 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1700 -300 0 0 {name=Q2
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1720 -330 0 0 {name=l24 lab=c2}
C {lab_pin.sym} 1680 -300 0 1 {name=l25 lab=vb1}
C {lab_pin.sym} 1720 -270 0 0 {name=l26 lab=e2}
C {lab_pin.sym} 1720 -300 0 0 {name=l27 lab=vss}
T {one of eight unit devices with Q9 to Q15, an Nx=8 device has no operating point from the default start at 125 C} 1740 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 -300 0 0 {name=R1
w=2e-6
l=20.9e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2100 -330 0 0 {name=l28 lab=e2}
C {lab_pin.sym} 2100 -270 0 0 {name=l29 lab=vss}
T {VT ln 8 / 20 uA} 2140 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -40 0 0 {name=M4
l=2u
w=20u
ng=2
m=2
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 -70 0 0 {name=l30 lab=vcc}
C {lab_pin.sym} 80 -40 0 1 {name=l31 lab=pg}
C {lab_pin.sym} 120 -10 0 0 {name=l32 lab=n4}
C {lab_pin.sym} 120 -40 0 0 {name=l33 lab=vcc}
T {matches M3} 140 0 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 500 -40 0 0 {name=Q4
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 520 -70 0 0 {name=l34 lab=n4}
C {lab_pin.sym} 480 -40 0 1 {name=l35 lab=n4}
C {lab_pin.sym} 520 -10 0 0 {name=l36 lab=vb1}
C {lab_pin.sym} 520 -40 0 0 {name=l37 lab=vss}
T {sets the cascode gate at two Vbe} 540 0 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 -40 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 920 -70 0 0 {name=l38 lab=vb1}
C {lab_pin.sym} 880 -40 0 1 {name=l39 lab=vb1}
C {lab_pin.sym} 920 -10 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 920 -40 0 0 {name=l41 lab=vss}
T {1 emitter} 940 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -40 0 0 {name=M5
l=20u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 -70 0 0 {name=l42 lab=vcc}
C {lab_pin.sym} 1280 -40 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1320 -10 0 0 {name=l44 lab=kick}
C {lab_pin.sym} 1320 -40 0 0 {name=l45 lab=vcc}
T {weak pull-up, about 1 uA, holds kick high while the core is off} 1340 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -40 0 0 {name=M6
l=0.5u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1720 -70 0 0 {name=l46 lab=kick}
C {lab_pin.sym} 1680 -40 0 1 {name=l47 lab=nref}
C {lab_pin.sym} 1720 -10 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 1720 -40 0 0 {name=l49 lab=vss}
T {sinks several uA once nref carries the core current, far above M5 at every corner, so kick sits near vss} 1740 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 -40 0 0 {name=M7
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 -70 0 0 {name=l50 lab=pg}
C {lab_pin.sym} 2080 -40 0 1 {name=l51 lab=kick}
C {lab_pin.sym} 2120 -10 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 2120 -40 0 0 {name=l53 lab=vss}
T {pulls pg down while kick is high, small so that pg overshoots little} 2140 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 220 0 0 {name=M8
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 190 0 0 {name=l54 lab=vb1}
C {lab_pin.sym} 80 220 0 1 {name=l55 lab=en_b}
C {lab_pin.sym} 120 250 0 0 {name=l56 lab=vss}
C {lab_pin.sym} 120 220 0 0 {name=l57 lab=vss}
T {off switches, gate leakage only when on} 140 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 220 0 0 {name=M9
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 190 0 0 {name=l58 lab=kick}
C {lab_pin.sym} 480 220 0 1 {name=l59 lab=en_b}
C {lab_pin.sym} 520 250 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 520 220 0 0 {name=l61 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 220 0 0 {name=M10
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 190 0 0 {name=l62 lab=x}
C {lab_pin.sym} 880 220 0 1 {name=l63 lab=en_b}
C {lab_pin.sym} 920 250 0 0 {name=l64 lab=vss}
C {lab_pin.sym} 920 220 0 0 {name=l65 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 220 0 0 {name=M11
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 190 0 0 {name=l66 lab=nref}
C {lab_pin.sym} 1280 220 0 1 {name=l67 lab=en_b}
C {lab_pin.sym} 1320 250 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 1320 220 0 0 {name=l69 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 220 0 0 {name=M12
l=2u
w=20u
ng=2
m=10
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1720 190 0 0 {name=l70 lab=vcc}
C {lab_pin.sym} 1680 220 0 1 {name=l71 lab=pg}
C {lab_pin.sym} 1720 250 0 0 {name=l72 lab=x}
C {lab_pin.sym} 1720 220 0 0 {name=l73 lab=vcc}
T {100 uA} 1740 260 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2100 220 0 0 {name=Q6
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 2120 190 0 0 {name=l74 lab=x}
C {lab_pin.sym} 2080 220 0 1 {name=l75 lab=x}
C {lab_pin.sym} 2120 250 0 0 {name=l76 lab=cr}
C {lab_pin.sym} 2120 220 0 0 {name=l77 lab=vss}
T {diode drop keeps the replica Vce under 1.6 V, also while starting} 2140 260 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 100 480 0 0 {name=Q5
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 120 450 0 0 {name=l78 lab=cr}
C {lab_pin.sym} 80 480 0 1 {name=l79 lab=vbn}
C {lab_pin.sym} 120 510 0 0 {name=l80 lab=er}
C {lab_pin.sym} 120 480 0 0 {name=l81 lab=vss}
T {unit tail replica} 140 520 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 480 0 0 {name=R3
w=1e-6
l=8.2e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 500 450 0 0 {name=l82 lab=er}
C {lab_pin.sym} 500 510 0 0 {name=l83 lab=vss}
T {unit tail emitter resistor} 540 520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 480 0 0 {name=C1
model=cap_cmim
w=26e-6
l=26e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 900 450 0 0 {name=l84 lab=x}
C {lab_pin.sym} 900 510 0 0 {name=l85 lab=vss}
T {dominant pole of the replica loop} 940 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 480 0 0 {name=M13
l=0.5u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 450 0 0 {name=l86 lab=vcc}
C {lab_pin.sym} 1280 480 0 1 {name=l87 lab=x}
C {lab_pin.sym} 1320 510 0 0 {name=l88 lab=vbn}
C {lab_pin.sym} 1320 480 0 0 {name=l89 lab=vss}
T {follower drives about 60 tail bases} 1340 520 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 480 0 0 {name=R4
w=1e-6
l=19e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1700 450 0 0 {name=l90 lab=vbn}
C {lab_pin.sym} 1700 510 0 0 {name=l91 lab=vss}
T {follower sink, about 200 uA} 1740 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 480 0 0 {name=M14
l=2u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 450 0 0 {name=l92 lab=vcc}
C {lab_pin.sym} 2080 480 0 1 {name=l93 lab=pg}
C {lab_pin.sym} 2120 510 0 0 {name=l94 lab=nref}
C {lab_pin.sym} 2120 480 0 0 {name=l95 lab=vcc}
T {10 uA} 2140 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 740 0 0 {name=M15
l=2u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 710 0 0 {name=l96 lab=nref}
C {lab_pin.sym} 80 740 0 1 {name=l97 lab=nref}
C {lab_pin.sym} 120 770 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 120 740 0 0 {name=l99 lab=vss}
T {long hv mirror, 0.2 V overdrive keeps the sinks working down to 0.35 V} 140 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 740 0 0 {name=M16
l=2u
w=10u
ng=1
m=2
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 710 0 0 {name=l100 lab=icp_ref}
C {lab_pin.sym} 480 740 0 1 {name=l101 lab=nref}
C {lab_pin.sym} 520 770 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 520 740 0 0 {name=l103 lab=vss}
T {20 uA} 540 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 740 0 0 {name=M17
l=2u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 710 0 0 {name=l104 lab=icmp_ref}
C {lab_pin.sym} 880 740 0 1 {name=l105 lab=nref}
C {lab_pin.sym} 920 770 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 920 740 0 0 {name=l107 lab=vss}
T {10 uA} 940 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1000 0 0 {name=M19
l=20u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 970 0 0 {name=l108 lab=vcc}
C {lab_pin.sym} 80 1000 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 120 1030 0 0 {name=l110 lab=en_hv}
C {lab_pin.sym} 120 1000 0 0 {name=l111 lab=vcc}
T {weak pull-up, enable level in the vcc domain} 140 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1000 0 0 {name=M20
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 970 0 0 {name=l112 lab=en_hv}
C {lab_pin.sym} 480 1000 0 1 {name=l113 lab=en_b}
C {lab_pin.sym} 520 1030 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 520 1000 0 0 {name=l115 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1000 0 0 {name=M21
l=0.5u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 970 0 0 {name=l116 lab=vcc}
C {lab_pin.sym} 880 1000 0 1 {name=l117 lab=en_hv}
C {lab_pin.sym} 920 1030 0 0 {name=l118 lab=pg}
C {lab_pin.sym} 920 1000 0 0 {name=l119 lab=vcc}
T {ties the mirror gate to vcc while disabled, so no node floats} 940 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 100 1260 0 0 {name=Q9
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 120 1230 0 0 {name=l128 lab=c2}
C {lab_pin.sym} 80 1260 0 1 {name=l129 lab=vb1}
C {lab_pin.sym} 120 1290 0 0 {name=l130 lab=e2}
C {lab_pin.sym} 120 1260 0 0 {name=l131 lab=vss}
C {sg13g2_pr/npn13G2.sym} 500 1260 0 0 {name=Q10
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 520 1230 0 0 {name=l132 lab=c2}
C {lab_pin.sym} 480 1260 0 1 {name=l133 lab=vb1}
C {lab_pin.sym} 520 1290 0 0 {name=l134 lab=e2}
C {lab_pin.sym} 520 1260 0 0 {name=l135 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 1260 0 0 {name=Q11
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 920 1230 0 0 {name=l136 lab=c2}
C {lab_pin.sym} 880 1260 0 1 {name=l137 lab=vb1}
C {lab_pin.sym} 920 1290 0 0 {name=l138 lab=e2}
C {lab_pin.sym} 920 1260 0 0 {name=l139 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1300 1260 0 0 {name=Q12
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1320 1230 0 0 {name=l140 lab=c2}
C {lab_pin.sym} 1280 1260 0 1 {name=l141 lab=vb1}
C {lab_pin.sym} 1320 1290 0 0 {name=l142 lab=e2}
C {lab_pin.sym} 1320 1260 0 0 {name=l143 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1700 1260 0 0 {name=Q13
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1720 1230 0 0 {name=l144 lab=c2}
C {lab_pin.sym} 1680 1260 0 1 {name=l145 lab=vb1}
C {lab_pin.sym} 1720 1290 0 0 {name=l146 lab=e2}
C {lab_pin.sym} 1720 1260 0 0 {name=l147 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2100 1260 0 0 {name=Q14
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 2120 1230 0 0 {name=l148 lab=c2}
C {lab_pin.sym} 2080 1260 0 1 {name=l149 lab=vb1}
C {lab_pin.sym} 2120 1290 0 0 {name=l150 lab=e2}
C {lab_pin.sym} 2120 1260 0 0 {name=l151 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2500 1260 0 0 {name=Q15
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 2520 1230 0 0 {name=l152 lab=c2}
C {lab_pin.sym} 2480 1260 0 1 {name=l153 lab=vb1}
C {lab_pin.sym} 2520 1290 0 0 {name=l154 lab=e2}
C {lab_pin.sym} 2520 1260 0 0 {name=l155 lab=vss}
T {unit devices of the 8x side} 100 1320 0 0 0.2 0.2 {}
