v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -140 0 1 {name=p1 lab=vdd}
C {lab_pin.sym} -200 -140 0 0 {name=l1 lab=vdd}
C {iopin.sym} -200 -180 0 1 {name=p2 lab=vss}
C {lab_pin.sym} -200 -180 0 0 {name=l2 lab=vss}
C {ipin.sym} -200 -220 0 1 {name=p3 lab=clk}
C {lab_pin.sym} -200 -220 0 0 {name=l3 lab=clk}
C {ipin.sym} -200 -260 0 1 {name=p4 lab=rst}
C {lab_pin.sym} -200 -260 0 0 {name=l4 lab=rst}
C {opin.sym} -200 -300 0 1 {name=p5 lab=out}
C {lab_pin.sym} -200 -300 0 0 {name=l5 lab=out}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 100 -300 0 0 {name=x1
VDD=vdd
VSS=vss
prefix=sg13g2_
}
C {lab_pin.sym} 60 -300 0 0 {name=l6 lab=rst}
C {lab_pin.sym} 140 -300 0 0 {name=l7 lab=rst_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 500 -300 0 0 {name=x2
VDD=vdd
VSS=vss
prefix=sg13g2_
}
C {lab_pin.sym} 410 -320 0 0 {name=l8 lab=clk}
C {lab_pin.sym} 410 -300 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 410 -280 0 0 {name=l10 lab=rst_n}
C {lab_pin.sym} 590 -320 0 0 {name=l11 lab=run}
C {lab_pin.sym} 590 -300 0 0 {name=l12 lab=run_n}
T {releases the stages just after a rising clk edge, while clk is high} 540 -255 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 900 -300 0 0 {name=x3
VDD=vdd
VSS=vss
prefix=sg13g2_
}
C {lab_pin.sym} 860 -300 0 0 {name=l13 lab=run}
C {lab_pin.sym} 940 -300 0 0 {name=l14 lab=hold}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1300 -300 0 0 {name=x4
VDD=vdd
VSS=vss
prefix=sg13g2_
}
C {lab_pin.sym} 1260 -300 0 0 {name=l15 lab=hold}
C {lab_pin.sym} 1340 -300 0 0 {name=l16 lab=hold_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -300 0 0 {name=MP1_1
l=0.13e-6
w=2e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1720 -270 0 0 {name=l17 lab=a1}
C {lab_pin.sym} 1680 -300 0 0 {name=l18 lab=hold}
C {lab_pin.sym} 1720 -330 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1720 -300 0 0 {name=l20 lab=vdd}
T {2 um, three in series still charge mid in half a cycle at ss} 1740 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -300 0 0 {name=MP2_1
l=0.13e-6
w=2e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 -270 0 0 {name=l21 lab=b1}
C {lab_pin.sym} 2080 -300 0 0 {name=l22 lab=qb1}
C {lab_pin.sym} 2120 -330 0 0 {name=l23 lab=a1}
C {lab_pin.sym} 2120 -300 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -300 0 0 {name=MP3_1
l=0.13e-6
w=2e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2520 -270 0 0 {name=l25 lab=mid1}
C {lab_pin.sym} 2480 -300 0 0 {name=l26 lab=clk}
C {lab_pin.sym} 2520 -330 0 0 {name=l27 lab=b1}
C {lab_pin.sym} 2520 -300 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -300 0 0 {name=MN1_1
l=0.13e-6
w=0.6e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2920 -330 0 0 {name=l29 lab=mid1}
C {lab_pin.sym} 2880 -300 0 0 {name=l30 lab=qb1}
C {lab_pin.sym} 2920 -270 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 2920 -300 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -40 0 0 {name=MN2_1
l=0.13e-6
w=0.4e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 -70 0 0 {name=l33 lab=mid1}
C {lab_pin.sym} 80 -40 0 0 {name=l34 lab=hold}
C {lab_pin.sym} 120 -10 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 120 -40 0 0 {name=l36 lab=vss}
T {small, only holds mid low in reset} 140 5 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -40 0 0 {name=MP4_1
l=0.13e-6
w=1.5e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 -10 0 0 {name=l37 lab=eval1}
C {lab_pin.sym} 480 -40 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 520 -70 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 520 -40 0 0 {name=l40 lab=vdd}
T {precharge} 540 5 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -40 0 0 {name=MP5_1
l=0.13e-6
w=0.4e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 -10 0 0 {name=l41 lab=eval1}
C {lab_pin.sym} 880 -40 0 0 {name=l42 lab=hold_n}
C {lab_pin.sym} 920 -70 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 920 -40 0 0 {name=l44 lab=vdd}
T {reset state: mid low, eval high, qb low} 940 5 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -40 0 0 {name=MN3_1
l=0.13e-6
w=1.5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 -70 0 0 {name=l45 lab=eval1}
C {lab_pin.sym} 1280 -40 0 0 {name=l46 lab=mid1}
C {lab_pin.sym} 1320 -10 0 0 {name=l47 lab=c1}
C {lab_pin.sym} 1320 -40 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -40 0 0 {name=MN4_1
l=0.13e-6
w=1.5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1720 -70 0 0 {name=l49 lab=c1}
C {lab_pin.sym} 1680 -40 0 0 {name=l50 lab=clk}
C {lab_pin.sym} 1720 -10 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1720 -40 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -40 0 0 {name=MP6_1
l=0.13e-6
w=2e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 -10 0 0 {name=l53 lab=qb1}
C {lab_pin.sym} 2080 -40 0 0 {name=l54 lab=eval1}
C {lab_pin.sym} 2120 -70 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 2120 -40 0 0 {name=l56 lab=vdd}
T {output stage drives its own feedback and inverter} 2140 5 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -40 0 0 {name=MN5_1
l=0.13e-6
w=1.5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2520 -70 0 0 {name=l57 lab=qb1}
C {lab_pin.sym} 2480 -40 0 0 {name=l58 lab=clk}
C {lab_pin.sym} 2520 -10 0 0 {name=l59 lab=d1}
C {lab_pin.sym} 2520 -40 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -40 0 0 {name=MN6_1
l=0.13e-6
w=1.5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2920 -70 0 0 {name=l61 lab=d1}
C {lab_pin.sym} 2880 -40 0 0 {name=l62 lab=eval1}
C {lab_pin.sym} 2920 -10 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 2920 -40 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 220 0 0 {name=MN7_1
l=0.13e-6
w=0.4e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 190 0 0 {name=l65 lab=qb1}
C {lab_pin.sym} 80 220 0 0 {name=l66 lab=hold}
C {lab_pin.sym} 120 250 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 120 220 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 220 0 0 {name=MP7_1
l=0.13e-6
w=2e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 250 0 0 {name=l69 lab=q1}
C {lab_pin.sym} 480 220 0 0 {name=l70 lab=qb1}
C {lab_pin.sym} 520 190 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 520 220 0 0 {name=l72 lab=vdd}
T {clocks the next stage} 540 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 220 0 0 {name=MN8_1
l=0.13e-6
w=1e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 190 0 0 {name=l73 lab=q1}
C {lab_pin.sym} 880 220 0 0 {name=l74 lab=qb1}
C {lab_pin.sym} 920 250 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 920 220 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 220 0 0 {name=MP1_2
l=0.13e-6
w=2e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 250 0 0 {name=l77 lab=a2}
C {lab_pin.sym} 1280 220 0 0 {name=l78 lab=hold}
C {lab_pin.sym} 1320 190 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 1320 220 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 220 0 0 {name=MP2_2
l=0.13e-6
w=2e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1720 250 0 0 {name=l81 lab=b2}
C {lab_pin.sym} 1680 220 0 0 {name=l82 lab=qb2}
C {lab_pin.sym} 1720 190 0 0 {name=l83 lab=a2}
C {lab_pin.sym} 1720 220 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 220 0 0 {name=MP3_2
l=0.13e-6
w=2e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 250 0 0 {name=l85 lab=mid2}
C {lab_pin.sym} 2080 220 0 0 {name=l86 lab=q1}
C {lab_pin.sym} 2120 190 0 0 {name=l87 lab=b2}
C {lab_pin.sym} 2120 220 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 220 0 0 {name=MN1_2
l=0.13e-6
w=0.6e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2520 190 0 0 {name=l89 lab=mid2}
C {lab_pin.sym} 2480 220 0 0 {name=l90 lab=qb2}
C {lab_pin.sym} 2520 250 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 2520 220 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 220 0 0 {name=MN2_2
l=0.13e-6
w=0.4e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2920 190 0 0 {name=l93 lab=mid2}
C {lab_pin.sym} 2880 220 0 0 {name=l94 lab=hold}
C {lab_pin.sym} 2920 250 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 2920 220 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 480 0 0 {name=MP4_2
l=0.13e-6
w=1.5e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 510 0 0 {name=l97 lab=eval2}
C {lab_pin.sym} 80 480 0 0 {name=l98 lab=q1}
C {lab_pin.sym} 120 450 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 120 480 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 480 0 0 {name=MP5_2
l=0.13e-6
w=0.4e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 510 0 0 {name=l101 lab=eval2}
C {lab_pin.sym} 480 480 0 0 {name=l102 lab=hold_n}
C {lab_pin.sym} 520 450 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 520 480 0 0 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 480 0 0 {name=MN3_2
l=0.13e-6
w=1.5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 450 0 0 {name=l105 lab=eval2}
C {lab_pin.sym} 880 480 0 0 {name=l106 lab=mid2}
C {lab_pin.sym} 920 510 0 0 {name=l107 lab=c2}
C {lab_pin.sym} 920 480 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 480 0 0 {name=MN4_2
l=0.13e-6
w=1.5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 450 0 0 {name=l109 lab=c2}
C {lab_pin.sym} 1280 480 0 0 {name=l110 lab=q1}
C {lab_pin.sym} 1320 510 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1320 480 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 480 0 0 {name=MP6_2
l=0.13e-6
w=2e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1720 510 0 0 {name=l113 lab=qb2}
C {lab_pin.sym} 1680 480 0 0 {name=l114 lab=eval2}
C {lab_pin.sym} 1720 450 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 1720 480 0 0 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 480 0 0 {name=MN5_2
l=0.13e-6
w=1.5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 450 0 0 {name=l117 lab=qb2}
C {lab_pin.sym} 2080 480 0 0 {name=l118 lab=q1}
C {lab_pin.sym} 2120 510 0 0 {name=l119 lab=d2}
C {lab_pin.sym} 2120 480 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 480 0 0 {name=MN6_2
l=0.13e-6
w=1.5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2520 450 0 0 {name=l121 lab=d2}
C {lab_pin.sym} 2480 480 0 0 {name=l122 lab=eval2}
C {lab_pin.sym} 2520 510 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 2520 480 0 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 480 0 0 {name=MN7_2
l=0.13e-6
w=0.4e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2920 450 0 0 {name=l125 lab=qb2}
C {lab_pin.sym} 2880 480 0 0 {name=l126 lab=hold}
C {lab_pin.sym} 2920 510 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 2920 480 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 740 0 0 {name=MP7_2
l=0.13e-6
w=2e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 770 0 0 {name=l129 lab=q2}
C {lab_pin.sym} 80 740 0 0 {name=l130 lab=qb2}
C {lab_pin.sym} 120 710 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 120 740 0 0 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 740 0 0 {name=MN8_2
l=0.13e-6
w=1e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 710 0 0 {name=l133 lab=q2}
C {lab_pin.sym} 480 740 0 0 {name=l134 lab=qb2}
C {lab_pin.sym} 520 770 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 520 740 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 740 0 0 {name=MP1_3
l=0.13e-6
w=2e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 770 0 0 {name=l137 lab=a3}
C {lab_pin.sym} 880 740 0 0 {name=l138 lab=hold}
C {lab_pin.sym} 920 710 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 920 740 0 0 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 740 0 0 {name=MP2_3
l=0.13e-6
w=2e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 770 0 0 {name=l141 lab=b3}
C {lab_pin.sym} 1280 740 0 0 {name=l142 lab=qb3}
C {lab_pin.sym} 1320 710 0 0 {name=l143 lab=a3}
C {lab_pin.sym} 1320 740 0 0 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 740 0 0 {name=MP3_3
l=0.13e-6
w=2e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1720 770 0 0 {name=l145 lab=mid3}
C {lab_pin.sym} 1680 740 0 0 {name=l146 lab=q2}
C {lab_pin.sym} 1720 710 0 0 {name=l147 lab=b3}
C {lab_pin.sym} 1720 740 0 0 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 740 0 0 {name=MN1_3
l=0.13e-6
w=0.6e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 710 0 0 {name=l149 lab=mid3}
C {lab_pin.sym} 2080 740 0 0 {name=l150 lab=qb3}
C {lab_pin.sym} 2120 770 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 2120 740 0 0 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 740 0 0 {name=MN2_3
l=0.13e-6
w=0.4e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2520 710 0 0 {name=l153 lab=mid3}
C {lab_pin.sym} 2480 740 0 0 {name=l154 lab=hold}
C {lab_pin.sym} 2520 770 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 2520 740 0 0 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 740 0 0 {name=MP4_3
l=0.13e-6
w=1.5e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2920 770 0 0 {name=l157 lab=eval3}
C {lab_pin.sym} 2880 740 0 0 {name=l158 lab=q2}
C {lab_pin.sym} 2920 710 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 2920 740 0 0 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1000 0 0 {name=MP5_3
l=0.13e-6
w=0.4e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 1030 0 0 {name=l161 lab=eval3}
C {lab_pin.sym} 80 1000 0 0 {name=l162 lab=hold_n}
C {lab_pin.sym} 120 970 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 120 1000 0 0 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1000 0 0 {name=MN3_3
l=0.13e-6
w=1.5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 970 0 0 {name=l165 lab=eval3}
C {lab_pin.sym} 480 1000 0 0 {name=l166 lab=mid3}
C {lab_pin.sym} 520 1030 0 0 {name=l167 lab=c3}
C {lab_pin.sym} 520 1000 0 0 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1000 0 0 {name=MN4_3
l=0.13e-6
w=1.5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 970 0 0 {name=l169 lab=c3}
C {lab_pin.sym} 880 1000 0 0 {name=l170 lab=q2}
C {lab_pin.sym} 920 1030 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 920 1000 0 0 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1000 0 0 {name=MP6_3
l=0.13e-6
w=2e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 1030 0 0 {name=l173 lab=qb3}
C {lab_pin.sym} 1280 1000 0 0 {name=l174 lab=eval3}
C {lab_pin.sym} 1320 970 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} 1320 1000 0 0 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1000 0 0 {name=MN5_3
l=0.13e-6
w=1.5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1720 970 0 0 {name=l177 lab=qb3}
C {lab_pin.sym} 1680 1000 0 0 {name=l178 lab=q2}
C {lab_pin.sym} 1720 1030 0 0 {name=l179 lab=d3}
C {lab_pin.sym} 1720 1000 0 0 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1000 0 0 {name=MN6_3
l=0.13e-6
w=1.5e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 970 0 0 {name=l181 lab=d3}
C {lab_pin.sym} 2080 1000 0 0 {name=l182 lab=eval3}
C {lab_pin.sym} 2120 1030 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 2120 1000 0 0 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1000 0 0 {name=MN7_3
l=0.13e-6
w=0.4e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2520 970 0 0 {name=l185 lab=qb3}
C {lab_pin.sym} 2480 1000 0 0 {name=l186 lab=hold}
C {lab_pin.sym} 2520 1030 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 2520 1000 0 0 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 1000 0 0 {name=MP7_3
l=0.13e-6
w=4e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2920 1030 0 0 {name=l189 lab=out}
C {lab_pin.sym} 2880 1000 0 0 {name=l190 lab=qb3}
C {lab_pin.sym} 2920 970 0 0 {name=l191 lab=vdd}
C {lab_pin.sym} 2920 1000 0 0 {name=l192 lab=vdd}
T {drives fb} 2940 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1260 0 0 {name=MN8_3
l=0.13e-6
w=2e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 1230 0 0 {name=l193 lab=out}
C {lab_pin.sym} 80 1260 0 0 {name=l194 lab=qb3}
C {lab_pin.sym} 120 1290 0 0 {name=l195 lab=vss}
C {lab_pin.sym} 120 1260 0 0 {name=l196 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 1260 0 0 {name=CW1
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 500 1230 0 0 {name=l197 lab=q1}
C {lab_pin.sym} 500 1290 0 0 {name=l198 lab=vss}
T {estimated wire load} 540 1305 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 1260 0 0 {name=CW2
model=cparasitic
C=3f
spiceprefix=X
}
C {lab_pin.sym} 900 1230 0 0 {name=l199 lab=q2}
C {lab_pin.sym} 900 1290 0 0 {name=l200 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 1260 0 0 {name=CW3
model=cparasitic
C=5f
spiceprefix=X
}
C {lab_pin.sym} 1300 1230 0 0 {name=l201 lab=hold}
C {lab_pin.sym} 1300 1290 0 0 {name=l202 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1700 1260 0 0 {name=CW4
model=cparasitic
C=5f
spiceprefix=X
}
C {lab_pin.sym} 1700 1230 0 0 {name=l203 lab=hold_n}
C {lab_pin.sym} 1700 1290 0 0 {name=l204 lab=vss}
