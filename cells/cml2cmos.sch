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
C {ipin.sym} -200 -340 0 1 {name=p6 lab=inp}
C {lab_pin.sym} -200 -340 0 0 {name=l6 lab=inp}
C {ipin.sym} -200 -380 0 1 {name=p7 lab=inn}
C {lab_pin.sym} -200 -380 0 0 {name=l7 lab=inn}
C {opin.sym} -200 -420 0 1 {name=p8 lab=out}
C {lab_pin.sym} -200 -420 0 0 {name=l8 lab=out}
C {sg13g2_pr/cap_cmim.sym} 100 -300 0 0 {name=CC1
model=cap_cmim
w=7e-6
l=7e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 100 -330 0 0 {name=l9 lab=inp}
C {lab_pin.sym} 100 -270 0 0 {name=l10 lab=ga}
T {74 fF, about 8 times the amplifier input} 140 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 -300 0 0 {name=CC2
model=cap_cmim
w=7e-6
l=7e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 500 -330 0 0 {name=l11 lab=inn}
C {lab_pin.sym} 500 -270 0 0 {name=l12 lab=gb}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=MPA
l=0.13e-6
w=2e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 -270 0 0 {name=l13 lab=oa}
C {lab_pin.sym} 880 -300 0 0 {name=l14 lab=ga}
C {lab_pin.sym} 920 -330 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 920 -300 0 0 {name=l16 lab=vdd}
T {2:1 puts the trip point near vdd/2} 940 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -300 0 0 {name=MNA
l=0.13e-6
w=1e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 -330 0 0 {name=l17 lab=oa}
C {lab_pin.sym} 1280 -300 0 0 {name=l18 lab=ga}
C {lab_pin.sym} 1320 -270 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1320 -300 0 0 {name=l20 lab=vss}
C {sg13g2_pr/rhigh.sym} 1700 -300 0 0 {name=RFA
w=0.5e-6
l=20e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1700 -330 0 0 {name=l21 lab=oa}
C {lab_pin.sym} 1700 -270 0 0 {name=l22 lab=ga}
T {60 kOhm, sets the gate bias, high-pass near 33 MHz} 1740 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -300 0 0 {name=MPB
l=0.13e-6
w=2e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 -270 0 0 {name=l23 lab=ob}
C {lab_pin.sym} 2080 -300 0 0 {name=l24 lab=gb}
C {lab_pin.sym} 2120 -330 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 2120 -300 0 0 {name=l26 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -300 0 0 {name=MNB
l=0.13e-6
w=1e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2520 -330 0 0 {name=l27 lab=ob}
C {lab_pin.sym} 2480 -300 0 0 {name=l28 lab=gb}
C {lab_pin.sym} 2520 -270 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 2520 -300 0 0 {name=l30 lab=vss}
C {sg13g2_pr/rhigh.sym} 2900 -300 0 0 {name=RFB
w=0.5e-6
l=20e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2900 -330 0 0 {name=l31 lab=ob}
C {lab_pin.sym} 2900 -270 0 0 {name=l32 lab=gb}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -40 0 0 {name=MDA
l=0.13e-6
w=3e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 -10 0 0 {name=l33 lab=ga}
C {lab_pin.sym} 80 -40 0 0 {name=l34 lab=en}
C {lab_pin.sym} 120 -70 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 120 -40 0 0 {name=l36 lab=vdd}
T {ga to vdd while en is low, wide enough to hold ga near vdd against the supply step of div2_cml on wake} 140 5 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -40 0 0 {name=MDB
l=0.13e-6
w=0.3e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 -70 0 0 {name=l37 lab=gb}
C {lab_pin.sym} 480 -40 0 0 {name=l38 lab=en_n}
C {lab_pin.sym} 520 -10 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 520 -40 0 0 {name=l40 lab=vss}
T {gb to vss, so the latch below agrees} 540 5 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 900 -40 0 0 {name=x1
VDD=vdd
VSS=vss
prefix=sg13g2_
}
C {lab_pin.sym} 860 -40 0 0 {name=l41 lab=en}
C {lab_pin.sym} 940 -40 0 0 {name=l42 lab=en_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -40 0 0 {name=MP2A
l=0.13e-6
w=2e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 -10 0 0 {name=l43 lab=pa}
C {lab_pin.sym} 1280 -40 0 0 {name=l44 lab=oa}
C {lab_pin.sym} 1320 -70 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1320 -40 0 0 {name=l46 lab=vdd}
T {slicer at the amplifier trip point} 1340 5 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -40 0 0 {name=MN2A
l=0.13e-6
w=1e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1720 -70 0 0 {name=l47 lab=pa}
C {lab_pin.sym} 1680 -40 0 0 {name=l48 lab=oa}
C {lab_pin.sym} 1720 -10 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 1720 -40 0 0 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -40 0 0 {name=MP2B
l=0.13e-6
w=2e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 -10 0 0 {name=l51 lab=pb}
C {lab_pin.sym} 2080 -40 0 0 {name=l52 lab=ob}
C {lab_pin.sym} 2120 -70 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 2120 -40 0 0 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -40 0 0 {name=MN2B
l=0.13e-6
w=1e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2520 -70 0 0 {name=l55 lab=pb}
C {lab_pin.sym} 2480 -40 0 0 {name=l56 lab=ob}
C {lab_pin.sym} 2520 -10 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 2520 -40 0 0 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -40 0 0 {name=MPXA
l=0.13e-6
w=0.6e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2920 -10 0 0 {name=l59 lab=pb}
C {lab_pin.sym} 2880 -40 0 0 {name=l60 lab=pa}
C {lab_pin.sym} 2920 -70 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 2920 -40 0 0 {name=l62 lab=vdd}
T {weak cross-coupling holds pa and pb complementary} 2940 5 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 220 0 0 {name=MNXA
l=0.13e-6
w=0.3e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 190 0 0 {name=l63 lab=pb}
C {lab_pin.sym} 80 220 0 0 {name=l64 lab=pa}
C {lab_pin.sym} 120 250 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 120 220 0 0 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 220 0 0 {name=MPXB
l=0.13e-6
w=0.6e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 250 0 0 {name=l67 lab=pa}
C {lab_pin.sym} 480 220 0 0 {name=l68 lab=pb}
C {lab_pin.sym} 520 190 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 520 220 0 0 {name=l70 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 220 0 0 {name=MNXB
l=0.13e-6
w=0.3e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 190 0 0 {name=l71 lab=pa}
C {lab_pin.sym} 880 220 0 0 {name=l72 lab=pb}
C {lab_pin.sym} 920 250 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 920 220 0 0 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 220 0 0 {name=MP3A
l=0.13e-6
w=4e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 250 0 0 {name=l75 lab=out}
C {lab_pin.sym} 1280 220 0 0 {name=l76 lab=pa}
C {lab_pin.sym} 1320 190 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 1320 220 0 0 {name=l78 lab=vdd}
T {drives the TSPC first stage} 1340 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 220 0 0 {name=MN3A
l=0.13e-6
w=2e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1720 190 0 0 {name=l79 lab=out}
C {lab_pin.sym} 1680 220 0 0 {name=l80 lab=pa}
C {lab_pin.sym} 1720 250 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 1720 220 0 0 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 220 0 0 {name=MP3B
l=0.13e-6
w=4e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 250 0 0 {name=l83 lab=dummy}
C {lab_pin.sym} 2080 220 0 0 {name=l84 lab=pb}
C {lab_pin.sym} 2120 190 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 2120 220 0 0 {name=l86 lab=vdd}
T {dummy keeps both sides equally loaded} 2140 265 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 220 0 0 {name=MN3B
l=0.13e-6
w=2e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2520 190 0 0 {name=l87 lab=dummy}
C {lab_pin.sym} 2480 220 0 0 {name=l88 lab=pb}
C {lab_pin.sym} 2520 250 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 2520 220 0 0 {name=l90 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2900 220 0 0 {name=CW1
model=cparasitic
C=7f
spiceprefix=X
}
C {lab_pin.sym} 2900 190 0 0 {name=l91 lab=inp}
C {lab_pin.sym} 2900 250 0 0 {name=l92 lab=vss}
T {bottom plate and wire} 2940 265 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 480 0 0 {name=CW2
model=cparasitic
C=7f
spiceprefix=X
}
C {lab_pin.sym} 100 450 0 0 {name=l93 lab=inn}
C {lab_pin.sym} 100 510 0 0 {name=l94 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 480 0 0 {name=CW3
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 500 450 0 0 {name=l95 lab=ga}
C {lab_pin.sym} 500 510 0 0 {name=l96 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 480 0 0 {name=CW4
model=cparasitic
C=2f
spiceprefix=X
}
C {lab_pin.sym} 900 450 0 0 {name=l97 lab=gb}
C {lab_pin.sym} 900 510 0 0 {name=l98 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 480 0 0 {name=CW5
model=cparasitic
C=10f
spiceprefix=X
}
C {lab_pin.sym} 1300 450 0 0 {name=l99 lab=dummy}
C {lab_pin.sym} 1300 510 0 0 {name=l100 lab=vss}
T {matches the load on out} 1340 525 0 0 0.2 0.2 {}
