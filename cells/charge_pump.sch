v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -1000 0 0 {name=p1 lab=vdd}
C {lab_pin.sym} -300 -1000 0 1 {name=l1 lab=vdd}
C {iopin.sym} -300 -940 0 0 {name=p2 lab=vss}
C {lab_pin.sym} -300 -940 0 1 {name=l2 lab=vss}
C {iopin.sym} -300 -880 0 0 {name=p3 lab=icp_ref}
C {lab_pin.sym} -300 -880 0 1 {name=l3 lab=icp_ref}
C {ipin.sym} -300 -820 0 0 {name=p4 lab=en}
C {lab_pin.sym} -300 -820 0 1 {name=l4 lab=en}
C {ipin.sym} -300 -760 0 0 {name=p5 lab=up}
C {lab_pin.sym} -300 -760 0 1 {name=l5 lab=up}
C {ipin.sym} -300 -700 0 0 {name=p6 lab=upb}
C {lab_pin.sym} -300 -700 0 1 {name=l6 lab=upb}
C {ipin.sym} -300 -640 0 0 {name=p7 lab=dn}
C {lab_pin.sym} -300 -640 0 1 {name=l7 lab=dn}
C {ipin.sym} -300 -580 0 0 {name=p8 lab=dnb}
C {lab_pin.sym} -300 -580 0 1 {name=l8 lab=dnb}
C {iopin.sym} -300 -520 0 0 {name=p9 lab=vctrl}
C {lab_pin.sym} -300 -520 0 1 {name=l9 lab=vctrl}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 -700 0 0 {name=xen VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 -700 0 0 {name=l10 lab=en}
C {lab_pin.sym} 40 -700 0 1 {name=l11 lab=enb}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -700 0 0 {name=MPOFF1
l=0.13e-6
w=1e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 270 -670 0 1 {name=l12 lab=icp_ref}
C {lab_pin.sym} 230 -700 0 0 {name=l13 lab=en}
C {lab_pin.sym} 270 -730 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 270 -700 0 1 {name=l15 lab=vdd}
T {en low parks every PMOS gate at vdd and grounds vbn} 310 -745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -700 0 0 {name=MPOFF2
l=0.13e-6
w=1e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 470 -670 0 1 {name=l16 lab=vbpu}
C {lab_pin.sym} 430 -700 0 0 {name=l17 lab=en}
C {lab_pin.sym} 470 -730 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 470 -700 0 1 {name=l19 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 -700 0 0 {name=MNOFF
l=0.13e-6
w=1e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 670 -730 0 1 {name=l20 lab=vbn}
C {lab_pin.sym} 630 -700 0 0 {name=l21 lab=enb}
C {lab_pin.sym} 670 -670 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 670 -700 0 1 {name=l23 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP1
l=1e-6
w=16e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l24 lab=pref}
C {lab_pin.sym} -20 -300 0 0 {name=l25 lab=icp_ref}
C {lab_pin.sym} 20 -330 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 20 -300 0 1 {name=l27 lab=vdd}
T {unit 20 uA, long L for matching} 60 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP2
l=1e-6
w=16e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=l28 lab=icp_ref}
C {lab_pin.sym} -20 -100 0 0 {name=l29 lab=vbpc}
C {lab_pin.sym} 20 -130 0 1 {name=l30 lab=pref}
C {lab_pin.sym} 20 -100 0 1 {name=l31 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=MP3
l=1e-6
w=16e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 320 -270 0 1 {name=l32 lab=pfeed}
C {lab_pin.sym} 280 -300 0 0 {name=l33 lab=icp_ref}
C {lab_pin.sym} 320 -330 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 320 -300 0 1 {name=l35 lab=vdd}
T {one unit into the NMOS reference} 360 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MP4
l=1e-6
w=16e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 320 -70 0 1 {name=l36 lab=vbn}
C {lab_pin.sym} 280 -100 0 0 {name=l37 lab=vbpc}
C {lab_pin.sym} 320 -130 0 1 {name=l38 lab=pfeed}
C {lab_pin.sym} 320 -100 0 1 {name=l39 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MN4
l=1e-6
w=6e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l40 lab=vbn}
C {lab_pin.sym} 280 100 0 0 {name=l41 lab=vbnc}
C {lab_pin.sym} 320 130 0 1 {name=l42 lab=nref}
C {lab_pin.sym} 320 100 0 1 {name=l43 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MN3
l=1e-6
w=6e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l44 lab=nref}
C {lab_pin.sym} 280 300 0 0 {name=l45 lab=vbn}
C {lab_pin.sym} 320 330 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 320 300 0 1 {name=l47 lab=vss}
T {NMOS unit 20 uA} 360 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=MPC
l=1e-6
w=6e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 620 -270 0 1 {name=l48 lab=vbpc}
C {lab_pin.sym} 580 -300 0 0 {name=l49 lab=vbpc}
C {lab_pin.sym} 620 -330 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 620 -300 0 1 {name=l51 lab=vdd}
T {narrow diode leaves about 0.13 V across the PMOS sources} 660 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MNC
l=1e-6
w=6e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l52 lab=vbpc}
C {lab_pin.sym} 580 300 0 0 {name=l53 lab=vbn}
C {lab_pin.sym} 620 330 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 620 300 0 1 {name=l55 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=MPD
l=1e-6
w=16e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 920 -270 0 1 {name=l56 lab=vbnc}
C {lab_pin.sym} 880 -300 0 0 {name=l57 lab=icp_ref}
C {lab_pin.sym} 920 -330 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 920 -300 0 1 {name=l59 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=MND
l=1e-6
w=2e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l60 lab=vbnc}
C {lab_pin.sym} 880 300 0 0 {name=l61 lab=vbnc}
C {lab_pin.sym} 920 330 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 920 300 0 1 {name=l63 lab=vss}
T {narrow diode leaves about 0.13 V across the NMOS sinks} 960 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -300 0 0 {name=MP5
l=1e-6
w=16e-6
ng=1
m=3
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1320 -270 0 1 {name=l64 lab=upc}
C {lab_pin.sym} 1280 -300 0 0 {name=l65 lab=vbpu}
C {lab_pin.sym} 1320 -330 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 1320 -300 0 1 {name=l67 lab=vdd}
T {three units of the reference slice, Icp = 60 uA} 1360 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -100 0 0 {name=MP6
l=1e-6
w=16e-6
ng=1
m=3
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1320 -70 0 1 {name=l68 lab=ups}
C {lab_pin.sym} 1280 -100 0 0 {name=l69 lab=vbpc}
C {lab_pin.sym} 1320 -130 0 1 {name=l70 lab=upc}
C {lab_pin.sym} 1320 -100 0 1 {name=l71 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 100 0 0 {name=MSU
l=0.13e-6
w=2e-6
ng=1
m=3
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1320 130 0 1 {name=l72 lab=vctrl}
C {lab_pin.sym} 1280 100 0 0 {name=l73 lab=upb}
C {lab_pin.sym} 1320 70 0 1 {name=l74 lab=ups}
C {lab_pin.sym} 1320 100 0 1 {name=l75 lab=vdd}
T {narrow switches: less channel charge, so the offset stays flat over vctrl} 1340 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 100 0 0 {name=MSUX
l=0.13e-6
w=2e-6
ng=1
m=3
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1620 130 0 1 {name=l76 lab=vdump}
C {lab_pin.sym} 1580 100 0 0 {name=l77 lab=up}
C {lab_pin.sym} 1620 70 0 1 {name=l78 lab=ups}
C {lab_pin.sym} 1620 100 0 1 {name=l79 lab=vdd}
T {off branch parks on vdump} 1660 55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=MSD
l=0.13e-6
w=1e-6
ng=1
m=3
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1320 370 0 1 {name=l80 lab=vctrl}
C {lab_pin.sym} 1280 400 0 0 {name=l81 lab=dn}
C {lab_pin.sym} 1320 430 0 1 {name=l82 lab=dns}
C {lab_pin.sym} 1320 400 0 1 {name=l83 lab=vss}
T {half the PMOS width, as its mobility ratio} 1340 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=MSDX
l=0.13e-6
w=1e-6
ng=1
m=3
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=l84 lab=vdump}
C {lab_pin.sym} 1580 400 0 0 {name=l85 lab=dnb}
C {lab_pin.sym} 1620 430 0 1 {name=l86 lab=dns}
C {lab_pin.sym} 1620 400 0 1 {name=l87 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 600 0 0 {name=MN6
l=1e-6
w=6e-6
ng=1
m=3
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1320 570 0 1 {name=l88 lab=dns}
C {lab_pin.sym} 1280 600 0 0 {name=l89 lab=vbnc}
C {lab_pin.sym} 1320 630 0 1 {name=l90 lab=dnc}
C {lab_pin.sym} 1320 600 0 1 {name=l91 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 800 0 0 {name=MN5
l=1e-6
w=6e-6
ng=1
m=3
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1320 770 0 1 {name=l92 lab=dnc}
C {lab_pin.sym} 1280 800 0 0 {name=l93 lab=vbn}
C {lab_pin.sym} 1320 830 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 1320 800 0 1 {name=l95 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -300 0 0 {name=MP5R
l=1e-6
w=16e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1920 -270 0 1 {name=l96 lab=upcr}
C {lab_pin.sym} 1880 -300 0 0 {name=l97 lab=vbpu}
C {lab_pin.sym} 1920 -330 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 1920 -300 0 1 {name=l99 lab=vdd}
T {one slice of the pump with both switches on} 1960 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -100 0 0 {name=MP6R
l=1e-6
w=16e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1920 -70 0 1 {name=l100 lab=upsr}
C {lab_pin.sym} 1880 -100 0 0 {name=l101 lab=vbpc}
C {lab_pin.sym} 1920 -130 0 1 {name=l102 lab=upcr}
C {lab_pin.sym} 1920 -100 0 1 {name=l103 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 100 0 0 {name=MSUR
l=0.13e-6
w=2e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1920 130 0 1 {name=l104 lab=vrep}
C {lab_pin.sym} 1880 100 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 1920 70 0 1 {name=l106 lab=upsr}
C {lab_pin.sym} 1920 100 0 1 {name=l107 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 400 0 0 {name=MSDR
l=0.13e-6
w=1e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1920 370 0 1 {name=l108 lab=vrep}
C {lab_pin.sym} 1880 400 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 1920 430 0 1 {name=l110 lab=dnsr}
C {lab_pin.sym} 1920 400 0 1 {name=l111 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 600 0 0 {name=MN6R
l=1e-6
w=6e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1920 570 0 1 {name=l112 lab=dnsr}
C {lab_pin.sym} 1880 600 0 0 {name=l113 lab=vbnc}
C {lab_pin.sym} 1920 630 0 1 {name=l114 lab=dncr}
C {lab_pin.sym} 1920 600 0 1 {name=l115 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 800 0 0 {name=MN5R
l=1e-6
w=6e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1920 770 0 1 {name=l116 lab=dncr}
C {lab_pin.sym} 1880 800 0 0 {name=l117 lab=vbn}
C {lab_pin.sym} 1920 830 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 1920 800 0 1 {name=l119 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2150 500 0 0 {name=CREP
model=cap_cmim
w=26e-6
l=26e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 2150 470 0 1 {name=l120 lab=vrep}
C {lab_pin.sym} 2150 530 0 1 {name=l121 lab=vss}
T {slows the replica node below the zero} 2210 455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -300 0 0 {name=MPA1
l=0.5e-6
w=16e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2520 -270 0 1 {name=l122 lab=aa}
C {lab_pin.sym} 2480 -300 0 0 {name=l123 lab=aa}
C {lab_pin.sym} 2520 -330 0 1 {name=l124 lab=vdd}
C {lab_pin.sym} 2520 -300 0 1 {name=l125 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -300 0 0 {name=MPA2
l=0.5e-6
w=16e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2820 -270 0 1 {name=l126 lab=vreg}
C {lab_pin.sym} 2780 -300 0 0 {name=l127 lab=aa}
C {lab_pin.sym} 2820 -330 0 1 {name=l128 lab=vdd}
C {lab_pin.sym} 2820 -300 0 1 {name=l129 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 0 0 0 {name=MNA1
l=0.5e-6
w=20e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 1 {name=l130 lab=aa}
C {lab_pin.sym} 2480 0 0 0 {name=l131 lab=vctrl}
C {lab_pin.sym} 2520 30 0 1 {name=l132 lab=atail}
C {lab_pin.sym} 2520 0 0 1 {name=l133 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MNA2
l=0.5e-6
w=20e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l134 lab=vreg}
C {lab_pin.sym} 2780 0 0 0 {name=l135 lab=vrep}
C {lab_pin.sym} 2820 30 0 1 {name=l136 lab=atail}
C {lab_pin.sym} 2820 0 0 1 {name=l137 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2650 300 0 0 {name=MNAT
l=1e-6
w=6e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2670 270 0 1 {name=l138 lab=atail}
C {lab_pin.sym} 2630 300 0 0 {name=l139 lab=vbn}
C {lab_pin.sym} 2670 330 0 1 {name=l140 lab=vss}
C {lab_pin.sym} 2670 300 0 1 {name=l141 lab=vss}
C {sg13g2_pr/rppd.sym} 3100 100 0 0 {name=RZ
w=1e-6
l=18e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 3100 70 0 1 {name=l142 lab=vreg}
C {lab_pin.sym} 3100 130 0 1 {name=l143 lab=vregz}
T {zero for the replica loop} 3160 55 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3100 250 0 0 {name=CC
model=cap_cmim
w=58e-6
l=58e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 3100 220 0 1 {name=l144 lab=vregz}
C {lab_pin.sym} 3100 280 0 1 {name=l145 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 -100 0 0 {name=MNX
l=1.25e-6
w=1e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 3320 -130 0 1 {name=l146 lab=vbpu}
C {lab_pin.sym} 3280 -100 0 0 {name=l147 lab=vreg}
C {lab_pin.sym} 3320 -70 0 1 {name=l148 lab=vss}
C {lab_pin.sym} 3320 -100 0 1 {name=l149 lab=vss}
T {trim share of the diode current} 3360 -145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -300 0 0 {name=MPX
l=1e-6
w=16e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 3320 -270 0 1 {name=l150 lab=vbpu}
C {lab_pin.sym} 3280 -300 0 0 {name=l151 lab=vbpu}
C {lab_pin.sym} 3320 -330 0 1 {name=l152 lab=vdd}
C {lab_pin.sym} 3320 -300 0 1 {name=l153 lab=vdd}
T {up gate diode, one unit} 3360 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -600 0 0 {name=MNOFF2
l=0.13e-6
w=1e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 3020 -630 0 1 {name=l154 lab=vreg}
C {lab_pin.sym} 2980 -600 0 0 {name=l155 lab=enb}
C {lab_pin.sym} 3020 -570 0 1 {name=l156 lab=vss}
C {lab_pin.sym} 3020 -600 0 1 {name=l157 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -300 0 0 {name=MPL1
l=0.5e-6
w=24e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 3520 -270 0 1 {name=l158 lab=ao}
C {lab_pin.sym} 3480 -300 0 0 {name=l159 lab=ao}
C {lab_pin.sym} 3520 -330 0 1 {name=l160 lab=vdd}
C {lab_pin.sym} 3520 -300 0 1 {name=l161 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 -300 0 0 {name=MPL2
l=0.5e-6
w=24e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 3820 -270 0 1 {name=l162 lab=o1}
T {wide load in weak inversion keeps o1 high enough for the pair at vctrl 0.8 V} 3560 -390 0 0 0.2 0.2 {}
C {lab_pin.sym} 3780 -300 0 0 {name=l163 lab=ao}
C {lab_pin.sym} 3820 -330 0 1 {name=l164 lab=vdd}
C {lab_pin.sym} 3820 -300 0 1 {name=l165 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 0 0 0 {name=MNI1
l=0.5e-6
w=20e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 3520 -30 0 1 {name=l166 lab=ao}
C {lab_pin.sym} 3480 0 0 0 {name=l167 lab=vdump}
C {lab_pin.sym} 3520 30 0 1 {name=l168 lab=tail}
C {lab_pin.sym} 3520 0 0 1 {name=l169 lab=vss}
T {wide NMOS pair in weak inversion, input reaches down to 0.4 V, vdump on the diode side} 3560 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 0 0 0 {name=MNI2
l=0.5e-6
w=20e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 3820 -30 0 1 {name=l170 lab=o1}
C {lab_pin.sym} 3780 0 0 0 {name=l171 lab=vctrl}
C {lab_pin.sym} 3820 30 0 1 {name=l172 lab=tail}
C {lab_pin.sym} 3820 0 0 1 {name=l173 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3650 300 0 0 {name=MNT
l=1e-6
w=6e-6
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 3670 270 0 1 {name=l174 lab=tail}
C {lab_pin.sym} 3630 300 0 0 {name=l175 lab=vbn}
C {lab_pin.sym} 3670 330 0 1 {name=l176 lab=vss}
C {lab_pin.sym} 3670 300 0 1 {name=l177 lab=vss}
T {two units, 20 uA a side} 3710 255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 -300 0 0 {name=MPO
l=0.5e-6
w=24e-6
ng=1
m=6
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 4120 -270 0 1 {name=l192 lab=vdump}
C {lab_pin.sym} 4080 -300 0 0 {name=l193 lab=o1}
C {lab_pin.sym} 4120 -330 0 1 {name=l194 lab=vdd}
C {lab_pin.sym} 4120 -300 0 1 {name=l195 lab=vdd}
T {six loads for six sink units, so o1 rests at the load diode and the offset stays under 2 mV} 4160 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 0 0 0 {name=MNO
l=1e-6
w=6e-6
ng=1
m=6
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 4120 -30 0 1 {name=l196 lab=vdump}
C {lab_pin.sym} 4080 0 0 0 {name=l197 lab=vbn}
C {lab_pin.sym} 4120 30 0 1 {name=l198 lab=vss}
C {lab_pin.sym} 4120 0 0 1 {name=l199 lab=vss}
T {120 uA, twice Icp, so the output stage can sink a whole branch} 4160 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4400 300 0 0 {name=RM
w=1e-6
l=8e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 4400 270 0 1 {name=l200 lab=o1}
C {lab_pin.sym} 4400 330 0 1 {name=l201 lab=oz}
T {about 2 kOhm, moves the Miller zero into the left half plane} 4460 255 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4400 500 0 0 {name=CM
model=cap_cmim
w=26e-6
l=26e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 4400 470 0 1 {name=l202 lab=oz}
C {lab_pin.sym} 4400 530 0 1 {name=l203 lab=vdump}
T {Miller capacitor, about 1 pF, holds the phase margin with CDUMP on the output} 4460 455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 -300 0 0 {name=MPOFF3
l=0.13e-6
w=1e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 4720 -270 0 1 {name=l204 lab=o1}
C {lab_pin.sym} 4680 -300 0 0 {name=l205 lab=en}
C {lab_pin.sym} 4720 -330 0 1 {name=l206 lab=vdd}
C {lab_pin.sym} 4720 -300 0 1 {name=l207 lab=vdd}
T {en low turns the output stage off} 4760 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4050 200 0 0 {name=CDUMP
model=cap_cmim
w=20e-6
l=20e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 4050 170 0 1 {name=l178 lab=vdump}
C {lab_pin.sym} 4050 230 0 1 {name=l179 lab=vss}
T {holds vdump through the switching kicks, faster than the amplifier} 4110 155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 -300 0 0 {name=MSTP
l=2e-6
w=0.5e-6
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 4420 -270 0 1 {name=l180 lab=start}
C {lab_pin.sym} 4380 -300 0 0 {name=l181 lab=icp_ref}
C {lab_pin.sym} 4420 -330 0 1 {name=l182 lab=vdd}
C {lab_pin.sym} 4420 -300 0 1 {name=l183 lab=vdd}
T {start-up sense, 1/64 of the reference unit} 4460 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 0 0 0 {name=MSTN
l=1e-6
w=2e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 4420 -30 0 1 {name=l184 lab=start}
C {lab_pin.sym} 4380 0 0 0 {name=l185 lab=vbn}
C {lab_pin.sym} 4420 30 0 1 {name=l186 lab=vss}
C {lab_pin.sym} 4420 0 0 1 {name=l187 lab=vss}
T {one third of the NMOS unit, holds start near vss in operation} 4460 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 0 0 0 {name=MST
l=0.13e-6
w=2e-6
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 4720 -30 0 1 {name=l188 lab=vbpc}
C {lab_pin.sym} 4680 0 0 0 {name=l189 lab=start}
C {lab_pin.sym} 4720 30 0 1 {name=l190 lab=vss}
C {lab_pin.sym} 4720 0 0 1 {name=l191 lab=vss}
T {pulls vbpc out of the zero-current state, off once vbn is up} 4760 -45 0 0 0.2 0.2 {}
