v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -140 0 1 {name=p1 lab=vcc}
C {lab_pin.sym} -200 -140 0 0 {name=l1 lab=vcc}
C {iopin.sym} -200 -180 0 1 {name=p2 lab=vdd}
C {lab_pin.sym} -200 -180 0 0 {name=l2 lab=vdd}
C {iopin.sym} -200 -220 0 1 {name=p3 lab=vss}
C {lab_pin.sym} -200 -220 0 0 {name=l3 lab=vss}
C {ipin.sym} -200 -260 0 1 {name=p4 lab=vbn}
C {lab_pin.sym} -200 -260 0 0 {name=l4 lab=vbn}
C {ipin.sym} -200 -300 0 1 {name=p5 lab=en}
C {lab_pin.sym} -200 -300 0 0 {name=l5 lab=en}
C {ipin.sym} -200 -340 0 1 {name=p6 lab=clkp}
C {lab_pin.sym} -200 -340 0 0 {name=l6 lab=clkp}
C {ipin.sym} -200 -380 0 1 {name=p7 lab=clkn}
C {lab_pin.sym} -200 -380 0 0 {name=l7 lab=clkn}
C {opin.sym} -200 -420 0 1 {name=p8 lab=outp}
C {lab_pin.sym} -200 -420 0 0 {name=l8 lab=outp}
C {opin.sym} -200 -460 0 1 {name=p9 lab=outn}
C {lab_pin.sym} -200 -460 0 0 {name=l9 lab=outn}
C {sg13g2_pr/npn13G2.sym} 100 -300 0 0 {name=QF1
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 120 -330 0 0 {name=l10 lab=vcc}
C {lab_pin.sym} 80 -300 0 0 {name=l11 lab=clkp}
C {lab_pin.sym} 120 -270 0 0 {name=l12 lab=ckp}
C {lab_pin.sym} 120 -300 0 0 {name=l13 lab=vss}
T {1 emitter at 200 uA, drops the clock one Vbe for the clock pair} 140 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 500 -300 0 0 {name=QF2
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 520 -330 0 0 {name=l14 lab=vcc}
C {lab_pin.sym} 480 -300 0 0 {name=l15 lab=clkn}
C {lab_pin.sym} 520 -270 0 0 {name=l16 lab=ckn}
C {lab_pin.sym} 520 -300 0 0 {name=l17 lab=vss}
C {sg13g2_pr/rppd.sym} 900 -300 0 0 {name=RFC1
w=1e-6
l=7.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 900 -330 0 0 {name=l18 lab=ckp}
C {lab_pin.sym} 900 -270 0 0 {name=l19 lab=cfs1}
T {2 kOhm drops 0.2 V so the sink Vce stays under 1.6 V at ff} 940 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1300 -300 0 0 {name=QFS1
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1320 -330 0 0 {name=l20 lab=cfs1}
C {lab_pin.sym} 1280 -300 0 0 {name=l21 lab=tail}
C {lab_pin.sym} 1320 -270 0 0 {name=l22 lab=efs1}
C {lab_pin.sym} 1320 -300 0 0 {name=l23 lab=vss}
T {two unit sinks a side} 1340 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 -300 0 0 {name=RFS1
w=1e-6
l=8.2e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1700 -330 0 0 {name=l24 lab=efs1}
C {lab_pin.sym} 1700 -270 0 0 {name=l25 lab=vss}
T {unit tail emitter resistor} 1740 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 -300 0 0 {name=RFC2
w=1e-6
l=7.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2100 -330 0 0 {name=l26 lab=ckp}
C {lab_pin.sym} 2100 -270 0 0 {name=l27 lab=cfs2}
C {sg13g2_pr/npn13G2.sym} 2500 -300 0 0 {name=QFS2
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 2520 -330 0 0 {name=l28 lab=cfs2}
C {lab_pin.sym} 2480 -300 0 0 {name=l29 lab=tail}
C {lab_pin.sym} 2520 -270 0 0 {name=l30 lab=efs2}
C {lab_pin.sym} 2520 -300 0 0 {name=l31 lab=vss}
C {sg13g2_pr/rppd.sym} 2900 -300 0 0 {name=RFS2
w=1e-6
l=8.2e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2900 -330 0 0 {name=l32 lab=efs2}
C {lab_pin.sym} 2900 -270 0 0 {name=l33 lab=vss}
C {sg13g2_pr/rppd.sym} 100 -40 0 0 {name=RFC3
w=1e-6
l=7.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 100 -70 0 0 {name=l34 lab=ckn}
C {lab_pin.sym} 100 -10 0 0 {name=l35 lab=cfs3}
C {sg13g2_pr/npn13G2.sym} 500 -40 0 0 {name=QFS3
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 520 -70 0 0 {name=l36 lab=cfs3}
C {lab_pin.sym} 480 -40 0 0 {name=l37 lab=tail}
C {lab_pin.sym} 520 -10 0 0 {name=l38 lab=efs3}
C {lab_pin.sym} 520 -40 0 0 {name=l39 lab=vss}
C {sg13g2_pr/rppd.sym} 900 -40 0 0 {name=RFS3
w=1e-6
l=8.2e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 900 -70 0 0 {name=l40 lab=efs3}
C {lab_pin.sym} 900 -10 0 0 {name=l41 lab=vss}
C {sg13g2_pr/rppd.sym} 1300 -40 0 0 {name=RFC4
w=1e-6
l=7.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1300 -70 0 0 {name=l42 lab=ckn}
C {lab_pin.sym} 1300 -10 0 0 {name=l43 lab=cfs4}
C {sg13g2_pr/npn13G2.sym} 1700 -40 0 0 {name=QFS4
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1720 -70 0 0 {name=l44 lab=cfs4}
C {lab_pin.sym} 1680 -40 0 0 {name=l45 lab=tail}
C {lab_pin.sym} 1720 -10 0 0 {name=l46 lab=efs4}
C {lab_pin.sym} 1720 -40 0 0 {name=l47 lab=vss}
C {sg13g2_pr/rppd.sym} 2100 -40 0 0 {name=RFS4
w=1e-6
l=8.2e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2100 -70 0 0 {name=l48 lab=efs4}
C {lab_pin.sym} 2100 -10 0 0 {name=l49 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2500 -40 0 0 {name=QMC1
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 2520 -70 0 0 {name=l50 lab=mta}
C {lab_pin.sym} 2480 -40 0 0 {name=l51 lab=ckp}
C {lab_pin.sym} 2520 -10 0 0 {name=l52 lab=mtail}
C {lab_pin.sym} 2520 -40 0 0 {name=l53 lab=vss}
T {1 emitter, steers the 400 uA tail} 2540 5 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2900 -40 0 0 {name=QMC2
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 2920 -70 0 0 {name=l54 lab=mha}
C {lab_pin.sym} 2880 -40 0 0 {name=l55 lab=ckn}
C {lab_pin.sym} 2920 -10 0 0 {name=l56 lab=mtail}
C {lab_pin.sym} 2920 -40 0 0 {name=l57 lab=vss}
C {sg13g2_pr/npn13G2.sym} 100 220 0 0 {name=QM1
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 120 190 0 0 {name=l58 lab=mn}
C {lab_pin.sym} 80 220 0 0 {name=l59 lab=outn}
C {lab_pin.sym} 120 250 0 0 {name=l60 lab=mta}
C {lab_pin.sym} 120 220 0 0 {name=l61 lab=vss}
T {1 emitter, least load on the slave outputs} 140 265 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 500 220 0 0 {name=QM2
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 520 190 0 0 {name=l62 lab=mp}
C {lab_pin.sym} 480 220 0 0 {name=l63 lab=outp}
C {lab_pin.sym} 520 250 0 0 {name=l64 lab=mta}
C {lab_pin.sym} 520 220 0 0 {name=l65 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 220 0 0 {name=QM3
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 920 190 0 0 {name=l66 lab=mn}
C {lab_pin.sym} 880 220 0 0 {name=l67 lab=mp}
C {lab_pin.sym} 920 250 0 0 {name=l68 lab=mha}
C {lab_pin.sym} 920 220 0 0 {name=l69 lab=vss}
T {hold pair sized as the track pair} 940 265 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1300 220 0 0 {name=QM4
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1320 190 0 0 {name=l70 lab=mp}
C {lab_pin.sym} 1280 220 0 0 {name=l71 lab=mn}
C {lab_pin.sym} 1320 250 0 0 {name=l72 lab=mha}
C {lab_pin.sym} 1320 220 0 0 {name=l73 lab=vss}
C {sg13g2_pr/rppd.sym} 1700 220 0 0 {name=RM1
w=2e-6
l=5.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1700 190 0 0 {name=l74 lab=vcc}
C {lab_pin.sym} 1700 250 0 0 {name=l75 lab=mp}
T {750 Ohm, 300 mV at 400 uA} 1740 265 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 220 0 0 {name=RM2
w=2e-6
l=5.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2100 190 0 0 {name=l76 lab=vcc}
C {lab_pin.sym} 2100 250 0 0 {name=l77 lab=mn}
C {sg13g2_pr/npn13G2.sym} 2500 220 0 0 {name=QSC1
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 2520 190 0 0 {name=l78 lab=sta}
C {lab_pin.sym} 2480 220 0 0 {name=l79 lab=ckn}
C {lab_pin.sym} 2520 250 0 0 {name=l80 lab=stail}
C {lab_pin.sym} 2520 220 0 0 {name=l81 lab=vss}
T {1 emitter, steers the 400 uA tail} 2540 265 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 2900 220 0 0 {name=QSC2
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 2920 190 0 0 {name=l82 lab=sha}
C {lab_pin.sym} 2880 220 0 0 {name=l83 lab=ckp}
C {lab_pin.sym} 2920 250 0 0 {name=l84 lab=stail}
C {lab_pin.sym} 2920 220 0 0 {name=l85 lab=vss}
C {sg13g2_pr/npn13G2.sym} 100 480 0 0 {name=QS1
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 120 450 0 0 {name=l86 lab=outn}
C {lab_pin.sym} 80 480 0 0 {name=l87 lab=mp}
C {lab_pin.sym} 120 510 0 0 {name=l88 lab=sta}
C {lab_pin.sym} 120 480 0 0 {name=l89 lab=vss}
T {1 emitter, least load on the master} 140 525 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 500 480 0 0 {name=QS2
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 520 450 0 0 {name=l90 lab=outp}
C {lab_pin.sym} 480 480 0 0 {name=l91 lab=mn}
C {lab_pin.sym} 520 510 0 0 {name=l92 lab=sta}
C {lab_pin.sym} 520 480 0 0 {name=l93 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 480 0 0 {name=QS3
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 920 450 0 0 {name=l94 lab=outn}
C {lab_pin.sym} 880 480 0 0 {name=l95 lab=outp}
C {lab_pin.sym} 920 510 0 0 {name=l96 lab=sha}
C {lab_pin.sym} 920 480 0 0 {name=l97 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1300 480 0 0 {name=QS4
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1320 450 0 0 {name=l98 lab=outp}
C {lab_pin.sym} 1280 480 0 0 {name=l99 lab=outn}
C {lab_pin.sym} 1320 510 0 0 {name=l100 lab=sha}
C {lab_pin.sym} 1320 480 0 0 {name=l101 lab=vss}
C {sg13g2_pr/rppd.sym} 1700 480 0 0 {name=RS1
w=2e-6
l=5.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1700 450 0 0 {name=l102 lab=vcc}
C {lab_pin.sym} 1700 510 0 0 {name=l103 lab=outp}
T {750 Ohm, 300 mV at 400 uA} 1740 525 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 480 0 0 {name=RS2
w=2e-6
l=5.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2100 450 0 0 {name=l104 lab=vcc}
C {lab_pin.sym} 2100 510 0 0 {name=l105 lab=outn}
C {sg13g2_pr/npn13G2.sym} 2500 480 0 0 {name=QT1
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 2520 450 0 0 {name=l106 lab=mtail}
C {lab_pin.sym} 2480 480 0 0 {name=l107 lab=tail}
C {lab_pin.sym} 2520 510 0 0 {name=l108 lab=et1}
C {lab_pin.sym} 2520 480 0 0 {name=l109 lab=vss}
T {four unit tails a latch, 400 uA} 2540 525 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2900 480 0 0 {name=RT1
w=1e-6
l=8.2e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2900 450 0 0 {name=l110 lab=et1}
C {lab_pin.sym} 2900 510 0 0 {name=l111 lab=vss}
T {2.2 kOhm, 0.22 V at 100 uA} 2940 525 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 100 740 0 0 {name=QT2
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 120 710 0 0 {name=l112 lab=mtail}
C {lab_pin.sym} 80 740 0 0 {name=l113 lab=tail}
C {lab_pin.sym} 120 770 0 0 {name=l114 lab=et2}
C {lab_pin.sym} 120 740 0 0 {name=l115 lab=vss}
C {sg13g2_pr/rppd.sym} 500 740 0 0 {name=RT2
w=1e-6
l=8.2e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 500 710 0 0 {name=l116 lab=et2}
C {lab_pin.sym} 500 770 0 0 {name=l117 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 740 0 0 {name=QT3
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 920 710 0 0 {name=l118 lab=mtail}
C {lab_pin.sym} 880 740 0 0 {name=l119 lab=tail}
C {lab_pin.sym} 920 770 0 0 {name=l120 lab=et3}
C {lab_pin.sym} 920 740 0 0 {name=l121 lab=vss}
C {sg13g2_pr/rppd.sym} 1300 740 0 0 {name=RT3
w=1e-6
l=8.2e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1300 710 0 0 {name=l122 lab=et3}
C {lab_pin.sym} 1300 770 0 0 {name=l123 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1700 740 0 0 {name=QT4
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1720 710 0 0 {name=l124 lab=mtail}
C {lab_pin.sym} 1680 740 0 0 {name=l125 lab=tail}
C {lab_pin.sym} 1720 770 0 0 {name=l126 lab=et4}
C {lab_pin.sym} 1720 740 0 0 {name=l127 lab=vss}
C {sg13g2_pr/rppd.sym} 2100 740 0 0 {name=RT4
w=1e-6
l=8.2e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2100 710 0 0 {name=l128 lab=et4}
C {lab_pin.sym} 2100 770 0 0 {name=l129 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2500 740 0 0 {name=QT5
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 2520 710 0 0 {name=l130 lab=stail}
C {lab_pin.sym} 2480 740 0 0 {name=l131 lab=tail}
C {lab_pin.sym} 2520 770 0 0 {name=l132 lab=et5}
C {lab_pin.sym} 2520 740 0 0 {name=l133 lab=vss}
C {sg13g2_pr/rppd.sym} 2900 740 0 0 {name=RT5
w=1e-6
l=8.2e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2900 710 0 0 {name=l134 lab=et5}
C {lab_pin.sym} 2900 770 0 0 {name=l135 lab=vss}
C {sg13g2_pr/npn13G2.sym} 100 1000 0 0 {name=QT6
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 120 970 0 0 {name=l136 lab=stail}
C {lab_pin.sym} 80 1000 0 0 {name=l137 lab=tail}
C {lab_pin.sym} 120 1030 0 0 {name=l138 lab=et6}
C {lab_pin.sym} 120 1000 0 0 {name=l139 lab=vss}
C {sg13g2_pr/rppd.sym} 500 1000 0 0 {name=RT6
w=1e-6
l=8.2e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 500 970 0 0 {name=l140 lab=et6}
C {lab_pin.sym} 500 1030 0 0 {name=l141 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 1000 0 0 {name=QT7
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 920 970 0 0 {name=l142 lab=stail}
C {lab_pin.sym} 880 1000 0 0 {name=l143 lab=tail}
C {lab_pin.sym} 920 1030 0 0 {name=l144 lab=et7}
C {lab_pin.sym} 920 1000 0 0 {name=l145 lab=vss}
C {sg13g2_pr/rppd.sym} 1300 1000 0 0 {name=RT7
w=1e-6
l=8.2e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1300 970 0 0 {name=l146 lab=et7}
C {lab_pin.sym} 1300 1030 0 0 {name=l147 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1700 1000 0 0 {name=QT8
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1720 970 0 0 {name=l148 lab=stail}
C {lab_pin.sym} 1680 1000 0 0 {name=l149 lab=tail}
C {lab_pin.sym} 1720 1030 0 0 {name=l150 lab=et8}
C {lab_pin.sym} 1720 1000 0 0 {name=l151 lab=vss}
C {sg13g2_pr/rppd.sym} 2100 1000 0 0 {name=RT8
w=1e-6
l=8.2e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2100 970 0 0 {name=l152 lab=et8}
C {lab_pin.sym} 2100 1030 0 0 {name=l153 lab=vss}
C {sg13g2_pr/rppd.sym} 2500 1000 0 0 {name=RB
w=1e-6
l=16.4e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2500 970 0 0 {name=l154 lab=vbn}
C {lab_pin.sym} 2500 1030 0 0 {name=l155 lab=tail}
T {4.4 kOhm, series isolation of vbn} 2540 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 1000 0 0 {name=MPD
l=0.45e-6
w=4e-6
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2920 970 0 0 {name=l156 lab=tail}
C {lab_pin.sym} 2880 1000 0 0 {name=l157 lab=en_n}
C {lab_pin.sym} 2920 1030 0 0 {name=l158 lab=vss}
C {lab_pin.sym} 2920 1000 0 0 {name=l159 lab=vss}
T {holds the tail bases at vss while en is low} 2940 1045 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 100 1260 0 0 {name=x1
VDD=vdd
VSS=vss
prefix=sg13g2_
}
C {lab_pin.sym} 60 1260 0 0 {name=l160 lab=en}
C {lab_pin.sym} 140 1260 0 0 {name=l161 lab=en_n}
C {sg13g2_pr/cap_cpara.sym} 500 1260 0 0 {name=CW1
model=cparasitic
C=6f
spiceprefix=X
}
C {lab_pin.sym} 500 1230 0 0 {name=l162 lab=ckp}
C {lab_pin.sym} 500 1290 0 0 {name=l163 lab=vss}
T {estimated wire load} 540 1305 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 1260 0 0 {name=CW2
model=cparasitic
C=6f
spiceprefix=X
}
C {lab_pin.sym} 900 1230 0 0 {name=l164 lab=ckn}
C {lab_pin.sym} 900 1290 0 0 {name=l165 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 1260 0 0 {name=CW3
model=cparasitic
C=4f
spiceprefix=X
}
C {lab_pin.sym} 1300 1230 0 0 {name=l166 lab=mp}
C {lab_pin.sym} 1300 1290 0 0 {name=l167 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1700 1260 0 0 {name=CW4
model=cparasitic
C=4f
spiceprefix=X
}
C {lab_pin.sym} 1700 1230 0 0 {name=l168 lab=mn}
C {lab_pin.sym} 1700 1290 0 0 {name=l169 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 1260 0 0 {name=CW5
model=cparasitic
C=4f
spiceprefix=X
}
C {lab_pin.sym} 2100 1230 0 0 {name=l170 lab=outp}
C {lab_pin.sym} 2100 1290 0 0 {name=l171 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2500 1260 0 0 {name=CW6
model=cparasitic
C=4f
spiceprefix=X
}
C {lab_pin.sym} 2500 1230 0 0 {name=l172 lab=outn}
C {lab_pin.sym} 2500 1290 0 0 {name=l173 lab=vss}
