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
C {ipin.sym} 0 -300 0 1 {name=p6 lab=locked}
C {lab_pin.sym} 0 -300 0 0 {name=l6 lab=locked}
C {ipin.sym} 0 -340 0 1 {name=p7 lab=band0}
C {lab_pin.sym} 0 -340 0 0 {name=l7 lab=band0}
C {ipin.sym} 0 -380 0 1 {name=p8 lab=band1}
C {lab_pin.sym} 0 -380 0 0 {name=l8 lab=band1}
C {ipin.sym} 0 -420 0 1 {name=p9 lab=band2}
C {lab_pin.sym} 0 -420 0 0 {name=l9 lab=band2}
C {ipin.sym} 0 -460 0 1 {name=p10 lab=band3}
C {lab_pin.sym} 0 -460 0 0 {name=l10 lab=band3}
C {ipin.sym} 0 -500 0 1 {name=p11 lab=vctrl}
C {lab_pin.sym} 0 -500 0 0 {name=l11 lab=vctrl}
C {ipin.sym} 0 -540 0 1 {name=p12 lab=vmid}
C {lab_pin.sym} 0 -540 0 0 {name=l12 lab=vmid}
C {opin.sym} 0 -580 0 1 {name=p13 lab=vb_main}
C {lab_pin.sym} 0 -580 0 0 {name=l13 lab=vb_main}
C {opin.sym} 0 -620 0 1 {name=p14 lab=vb_interp}
C {lab_pin.sym} 0 -620 0 0 {name=l14 lab=vb_interp}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 -200 0 0 {name=XEN
VDD=vdd
VSS=vss
prefix=sg13g2_}
C {lab_pin.sym} 160 -200 0 0 {name=l15 lab=en}
C {lab_pin.sym} 240 -200 0 0 {name=l16 lab=enb}
T {kit inverters on vdd make the complements} 230 -160 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 460 -200 0 0 {name=XLB
VDD=vdd
VSS=vss
prefix=sg13g2_}
C {lab_pin.sym} 420 -200 0 0 {name=l17 lab=locked}
C {lab_pin.sym} 500 -200 0 0 {name=l18 lab=lockedb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 720 -200 0 0 {name=XB0
VDD=vdd
VSS=vss
prefix=sg13g2_}
C {lab_pin.sym} 680 -200 0 0 {name=l19 lab=band0}
C {lab_pin.sym} 760 -200 0 0 {name=l20 lab=bandb0}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 980 -200 0 0 {name=XB1
VDD=vdd
VSS=vss
prefix=sg13g2_}
C {lab_pin.sym} 940 -200 0 0 {name=l21 lab=band1}
C {lab_pin.sym} 1020 -200 0 0 {name=l22 lab=bandb1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1240 -200 0 0 {name=XB2
VDD=vdd
VSS=vss
prefix=sg13g2_}
C {lab_pin.sym} 1200 -200 0 0 {name=l23 lab=band2}
C {lab_pin.sym} 1280 -200 0 0 {name=l24 lab=bandb2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1500 -200 0 0 {name=XB3
VDD=vdd
VSS=vss
prefix=sg13g2_}
C {lab_pin.sym} 1460 -200 0 0 {name=l25 lab=band3}
C {lab_pin.sym} 1540 -200 0 0 {name=l26 lab=bandb3}
T {reference and band DAC on vcc, on with the bias also in standby, so the filters below stay charged} 200 -330 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 200 -400 0 0 {name=RB
w=1e-6
l=40e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 200 -430 0 0 {name=l27 lab=vbn}
C {lab_pin.sym} 200 -370 0 0 {name=l28 lab=vbl}
T {series isolation of vbn} 230 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 460 -400 0 0 {name=QU
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 480 -430 0 0 {name=l29 lab=cu}
C {lab_pin.sym} 440 -400 0 0 {name=l30 lab=vbl}
C {lab_pin.sym} 480 -370 0 0 {name=l31 lab=eu}
C {lab_pin.sym} 480 -400 0 0 {name=l32 lab=vss}
T {one unit tail, 100 uA PTAT} 490 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2540 -400 0 0 {name=RQC
w=1e-6
l=8e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2540 -430 0 0 {name=l33 lab=pb}
C {lab_pin.sym} 2540 -370 0 0 {name=l34 lab=cu}
T {2 kOhm, takes 0.2 V of Vce off QU, which sits at vcc also in standby} 2570 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 -400 0 0 {name=RU
w=1e-6
l=8.2e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 720 -430 0 0 {name=l35 lab=eu}
C {lab_pin.sym} 720 -370 0 0 {name=l36 lab=vss}
T {sets the tail at the bias cell's current density} 750 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 -400 0 0 {name=MPB
l=1u
w=64u
ng=16
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1000 -430 0 0 {name=l37 lab=vcc}
C {lab_pin.sym} 960 -400 0 0 {name=l38 lab=pb}
C {lab_pin.sym} 1000 -370 0 0 {name=l39 lab=pb}
C {lab_pin.sym} 1000 -400 0 0 {name=l40 lab=vcc}
T {16 units of 6.25 uA} 1010 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 -400 0 0 {name=MPN
l=1u
w=14.4u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1260 -430 0 0 {name=l41 lab=vcc}
C {lab_pin.sym} 1220 -400 0 0 {name=l42 lab=pb}
C {lab_pin.sym} 1260 -370 0 0 {name=l43 lab=nd}
C {lab_pin.sym} 1260 -400 0 0 {name=l44 lab=vcc}
T {22.5 uA into the nmos reference, so that the ring tails carry their design current} 1270 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -400 0 0 {name=MND
l=2u
w=12u
ng=12
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1520 -430 0 0 {name=l45 lab=nd}
C {lab_pin.sym} 1480 -400 0 0 {name=l46 lab=nd}
C {lab_pin.sym} 1520 -370 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1520 -400 0 0 {name=l48 lab=vss}
T {12 units of 1.875 uA} 1530 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 -400 0 0 {name=MM0
l=2u
w=23u
ng=23
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1780 -430 0 0 {name=l49 lab=pdm}
C {lab_pin.sym} 1740 -400 0 0 {name=l50 lab=nd}
C {lab_pin.sym} 1780 -370 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1780 -400 0 0 {name=l52 lab=vss}
T {fixed main share, 23 units, source at vss as the reference} 1790 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 -400 0 0 {name=MXM
l=2u
w=4.44u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 2040 -430 0 0 {name=l53 lab=pdm}
C {lab_pin.sym} 2000 -400 0 0 {name=l54 lab=nd}
C {lab_pin.sym} 2040 -370 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 2040 -400 0 0 {name=l56 lab=vss}
T {4.44 units, 133 uA on the line, the most that the fine sink takes back} 2050 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 -400 0 0 {name=MXI
l=2u
w=5.44u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 2300 -430 0 0 {name=l57 lab=pdi}
C {lab_pin.sym} 2260 -400 0 0 {name=l58 lab=nd}
C {lab_pin.sym} 2300 -370 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 2300 -400 0 0 {name=l60 lab=vss}
T {one unit more than MXM, so interp keeps current at code 0 and vctrl 0.4 V} 2310 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -1200 0 0 {name=MB0
l=2u
w=2u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 220 -1230 0 0 {name=l61 lab=d0}
C {lab_pin.sym} 180 -1200 0 0 {name=l62 lab=nd}
C {lab_pin.sym} 220 -1170 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 220 -1200 0 0 {name=l64 lab=vss}
T {bit 0, 2 units, always on} 230 -1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 -1200 0 0 {name=MS0M
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 480 -1230 0 0 {name=l65 lab=pdm}
C {lab_pin.sym} 440 -1200 0 0 {name=l66 lab=lsb0}
C {lab_pin.sym} 480 -1170 0 0 {name=l67 lab=d0}
C {lab_pin.sym} 480 -1200 0 0 {name=l68 lab=vss}
T {steers the bit at its drain} 490 -1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 -1200 0 0 {name=MS0I
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 740 -1230 0 0 {name=l69 lab=pdi}
C {lab_pin.sym} 700 -1200 0 0 {name=l70 lab=ls0}
C {lab_pin.sym} 740 -1170 0 0 {name=l71 lab=d0}
C {lab_pin.sym} 740 -1200 0 0 {name=l72 lab=vss}
T {gate at vcc or vss, so vdd sets no unit current} 750 -1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 -1200 0 0 {name=MLN0
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1000 -1230 0 0 {name=l73 lab=lsb0}
C {lab_pin.sym} 960 -1200 0 0 {name=l74 lab=band0}
C {lab_pin.sym} 1000 -1170 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1000 -1200 0 0 {name=l76 lab=vss}
T {bit to vcc levels} 1010 -1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 -1200 0 0 {name=MLP0
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1260 -1230 0 0 {name=l77 lab=vcc}
C {lab_pin.sym} 1220 -1200 0 0 {name=l78 lab=ls0}
C {lab_pin.sym} 1260 -1170 0 0 {name=l79 lab=lsb0}
C {lab_pin.sym} 1260 -1200 0 0 {name=l80 lab=vcc}
T {weak, so the nmos wins at vdd 1.14 V} 1270 -1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -1200 0 0 {name=MLNB0
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1520 -1230 0 0 {name=l81 lab=ls0}
C {lab_pin.sym} 1480 -1200 0 0 {name=l82 lab=bandb0}
C {lab_pin.sym} 1520 -1170 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1520 -1200 0 0 {name=l84 lab=vss}
T {complement side, as MLN0} 1530 -1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 -1200 0 0 {name=MLPB0
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1780 -1230 0 0 {name=l85 lab=vcc}
C {lab_pin.sym} 1740 -1200 0 0 {name=l86 lab=lsb0}
C {lab_pin.sym} 1780 -1170 0 0 {name=l87 lab=ls0}
C {lab_pin.sym} 1780 -1200 0 0 {name=l88 lab=vcc}
T {complement side, as MLP0} 1790 -1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -1400 0 0 {name=MB1
l=2u
w=4u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 220 -1430 0 0 {name=l89 lab=d1}
C {lab_pin.sym} 180 -1400 0 0 {name=l90 lab=nd}
C {lab_pin.sym} 220 -1370 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 220 -1400 0 0 {name=l92 lab=vss}
T {bit 1, 4 units, always on} 230 -1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 -1400 0 0 {name=MS1M
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 480 -1430 0 0 {name=l93 lab=pdm}
C {lab_pin.sym} 440 -1400 0 0 {name=l94 lab=lsb1}
C {lab_pin.sym} 480 -1370 0 0 {name=l95 lab=d1}
C {lab_pin.sym} 480 -1400 0 0 {name=l96 lab=vss}
T {4 um, 1 um of switch a unit} 490 -1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 -1400 0 0 {name=MS1I
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 740 -1430 0 0 {name=l97 lab=pdi}
C {lab_pin.sym} 700 -1400 0 0 {name=l98 lab=ls1}
C {lab_pin.sym} 740 -1370 0 0 {name=l99 lab=d1}
C {lab_pin.sym} 740 -1400 0 0 {name=l100 lab=vss}
T {4 um, as MS1M} 750 -1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 -1400 0 0 {name=MLN1
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1000 -1430 0 0 {name=l101 lab=lsb1}
C {lab_pin.sym} 960 -1400 0 0 {name=l102 lab=band1}
C {lab_pin.sym} 1000 -1370 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1000 -1400 0 0 {name=l104 lab=vss}
T {as MLN0} 1010 -1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 -1400 0 0 {name=MLP1
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1260 -1430 0 0 {name=l105 lab=vcc}
C {lab_pin.sym} 1220 -1400 0 0 {name=l106 lab=ls1}
C {lab_pin.sym} 1260 -1370 0 0 {name=l107 lab=lsb1}
C {lab_pin.sym} 1260 -1400 0 0 {name=l108 lab=vcc}
T {as MLP0} 1270 -1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -1400 0 0 {name=MLNB1
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1520 -1430 0 0 {name=l109 lab=ls1}
C {lab_pin.sym} 1480 -1400 0 0 {name=l110 lab=bandb1}
C {lab_pin.sym} 1520 -1370 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1520 -1400 0 0 {name=l112 lab=vss}
T {complement side, as MLN1} 1530 -1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 -1400 0 0 {name=MLPB1
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1780 -1430 0 0 {name=l113 lab=vcc}
C {lab_pin.sym} 1740 -1400 0 0 {name=l114 lab=lsb1}
C {lab_pin.sym} 1780 -1370 0 0 {name=l115 lab=ls1}
C {lab_pin.sym} 1780 -1400 0 0 {name=l116 lab=vcc}
T {complement side, as MLP1} 1790 -1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -1600 0 0 {name=MB2
l=2u
w=8u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 220 -1630 0 0 {name=l117 lab=d2}
C {lab_pin.sym} 180 -1600 0 0 {name=l118 lab=nd}
C {lab_pin.sym} 220 -1570 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 220 -1600 0 0 {name=l120 lab=vss}
T {bit 2, 8 units, always on} 230 -1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 -1600 0 0 {name=MS2M
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 480 -1630 0 0 {name=l121 lab=pdm}
C {lab_pin.sym} 440 -1600 0 0 {name=l122 lab=lsb2}
C {lab_pin.sym} 480 -1570 0 0 {name=l123 lab=d2}
C {lab_pin.sym} 480 -1600 0 0 {name=l124 lab=vss}
T {8 um, 1 um of switch a unit} 490 -1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 -1600 0 0 {name=MS2I
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 740 -1630 0 0 {name=l125 lab=pdi}
C {lab_pin.sym} 700 -1600 0 0 {name=l126 lab=ls2}
C {lab_pin.sym} 740 -1570 0 0 {name=l127 lab=d2}
C {lab_pin.sym} 740 -1600 0 0 {name=l128 lab=vss}
T {8 um, as MS2M} 750 -1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 -1600 0 0 {name=MLN2
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1000 -1630 0 0 {name=l129 lab=lsb2}
C {lab_pin.sym} 960 -1600 0 0 {name=l130 lab=band2}
C {lab_pin.sym} 1000 -1570 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 1000 -1600 0 0 {name=l132 lab=vss}
T {as MLN0} 1010 -1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 -1600 0 0 {name=MLP2
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1260 -1630 0 0 {name=l133 lab=vcc}
C {lab_pin.sym} 1220 -1600 0 0 {name=l134 lab=ls2}
C {lab_pin.sym} 1260 -1570 0 0 {name=l135 lab=lsb2}
C {lab_pin.sym} 1260 -1600 0 0 {name=l136 lab=vcc}
T {as MLP0} 1270 -1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -1600 0 0 {name=MLNB2
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1520 -1630 0 0 {name=l137 lab=ls2}
C {lab_pin.sym} 1480 -1600 0 0 {name=l138 lab=bandb2}
C {lab_pin.sym} 1520 -1570 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 1520 -1600 0 0 {name=l140 lab=vss}
T {complement side, as MLN2} 1530 -1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 -1600 0 0 {name=MLPB2
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1780 -1630 0 0 {name=l141 lab=vcc}
C {lab_pin.sym} 1740 -1600 0 0 {name=l142 lab=lsb2}
C {lab_pin.sym} 1780 -1570 0 0 {name=l143 lab=ls2}
C {lab_pin.sym} 1780 -1600 0 0 {name=l144 lab=vcc}
T {complement side, as MLP2} 1790 -1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -1800 0 0 {name=MB3
l=2u
w=16u
ng=16
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 220 -1830 0 0 {name=l145 lab=d3}
C {lab_pin.sym} 180 -1800 0 0 {name=l146 lab=nd}
C {lab_pin.sym} 220 -1770 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 220 -1800 0 0 {name=l148 lab=vss}
T {bit 3, 16 units, always on} 230 -1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 -1800 0 0 {name=MS3M
l=0.45u
w=16u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 480 -1830 0 0 {name=l149 lab=pdm}
C {lab_pin.sym} 440 -1800 0 0 {name=l150 lab=lsb3}
C {lab_pin.sym} 480 -1770 0 0 {name=l151 lab=d3}
C {lab_pin.sym} 480 -1800 0 0 {name=l152 lab=vss}
T {16 um, 1 um of switch a unit} 490 -1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 -1800 0 0 {name=MS3I
l=0.45u
w=16u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 740 -1830 0 0 {name=l153 lab=pdi}
C {lab_pin.sym} 700 -1800 0 0 {name=l154 lab=ls3}
C {lab_pin.sym} 740 -1770 0 0 {name=l155 lab=d3}
C {lab_pin.sym} 740 -1800 0 0 {name=l156 lab=vss}
T {16 um, as MS3M} 750 -1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 -1800 0 0 {name=MLN3
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1000 -1830 0 0 {name=l157 lab=lsb3}
C {lab_pin.sym} 960 -1800 0 0 {name=l158 lab=band3}
C {lab_pin.sym} 1000 -1770 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 1000 -1800 0 0 {name=l160 lab=vss}
T {as MLN0} 1010 -1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 -1800 0 0 {name=MLP3
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1260 -1830 0 0 {name=l161 lab=vcc}
C {lab_pin.sym} 1220 -1800 0 0 {name=l162 lab=ls3}
C {lab_pin.sym} 1260 -1770 0 0 {name=l163 lab=lsb3}
C {lab_pin.sym} 1260 -1800 0 0 {name=l164 lab=vcc}
T {as MLP0} 1270 -1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -1800 0 0 {name=MLNB3
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1520 -1830 0 0 {name=l165 lab=ls3}
C {lab_pin.sym} 1480 -1800 0 0 {name=l166 lab=bandb3}
C {lab_pin.sym} 1520 -1770 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 1520 -1800 0 0 {name=l168 lab=vss}
T {complement side, as MLN3} 1530 -1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 -1800 0 0 {name=MLPB3
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1780 -1830 0 0 {name=l169 lab=vcc}
C {lab_pin.sym} 1740 -1800 0 0 {name=l170 lab=lsb3}
C {lab_pin.sym} 1780 -1770 0 0 {name=l171 lab=ls3}
C {lab_pin.sym} 1780 -1800 0 0 {name=l172 lab=vcc}
T {complement side, as MLP3} 1790 -1760 0 0 0.2 0.2 {}
T {temperature term: steers up to 6.25 uA PTAT from main to interp, because the ring slows when hot} 200 -2130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -2000 0 0 {name=MPT
l=1u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 220 -2030 0 0 {name=l173 lab=vcc}
C {lab_pin.sym} 180 -2000 0 0 {name=l174 lab=pb}
C {lab_pin.sym} 220 -1970 0 0 {name=l175 lab=tt}
C {lab_pin.sym} 220 -2000 0 0 {name=l176 lab=vcc}
T {tail, 6.25 uA PTAT} 230 -1960 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 460 -2000 0 0 {name=RTC
w=0.5e-6
l=58e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 460 -2030 0 0 {name=l177 lab=tt}
C {lab_pin.sym} 460 -1970 0 0 {name=l178 lab=tc}
T {30 kOhm, so the pair steers over about 50 K below its balance} 490 -1960 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 -2000 0 0 {name=RTP
w=0.5e-6
l=58e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 720 -2030 0 0 {name=l179 lab=tt}
C {lab_pin.sym} 720 -1970 0 0 {name=l180 lab=tp}
T {as RTC} 750 -1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 -2000 0 0 {name=MTC
l=1u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1000 -2030 0 0 {name=l181 lab=tc}
C {lab_pin.sym} 960 -2000 0 0 {name=l182 lab=vc}
C {lab_pin.sym} 1000 -1970 0 0 {name=l183 lab=nti}
C {lab_pin.sym} 1000 -2000 0 0 {name=l184 lab=tc}
T {Vbe side, to interp as it falls; 8 um in weak inversion, so the degeneration sets the gain} 1010 -1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 -2000 0 0 {name=MTP
l=1u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1260 -2030 0 0 {name=l185 lab=tp}
C {lab_pin.sym} 1220 -2000 0 0 {name=l186 lab=vp}
C {lab_pin.sym} 1260 -1970 0 0 {name=l187 lab=ntm}
C {lab_pin.sym} 1260 -2000 0 0 {name=l188 lab=tp}
T {PTAT side, to main, as MTC} 1270 -1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -2000 0 0 {name=MPC
l=1u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1520 -2030 0 0 {name=l189 lab=vcc}
C {lab_pin.sym} 1480 -2000 0 0 {name=l190 lab=pb}
C {lab_pin.sym} 1520 -1970 0 0 {name=l191 lab=vc}
C {lab_pin.sym} 1520 -2000 0 0 {name=l192 lab=vcc}
T {6.25 uA into the npn} 1530 -1960 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1760 -2000 0 0 {name=QC
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 1780 -2030 0 0 {name=l193 lab=vc}
C {lab_pin.sym} 1740 -2000 0 0 {name=l194 lab=vc}
C {lab_pin.sym} 1780 -1970 0 0 {name=l195 lab=vss}
C {lab_pin.sym} 1780 -2000 0 0 {name=l196 lab=vss}
T {Vbe of one emitter, falling as the ring warms} 1790 -1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 -2000 0 0 {name=MPP
l=1u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 2040 -2030 0 0 {name=l197 lab=vcc}
C {lab_pin.sym} 2000 -2000 0 0 {name=l198 lab=pb}
C {lab_pin.sym} 2040 -1970 0 0 {name=l199 lab=vp}
C {lab_pin.sym} 2040 -2000 0 0 {name=l200 lab=vcc}
T {12.5 uA PTAT} 2050 -1960 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2280 -2000 0 0 {name=RP
w=0.5e-6
l=70e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2280 -2030 0 0 {name=l201 lab=vp}
C {lab_pin.sym} 2280 -1970 0 0 {name=l202 lab=vss}
T {36 kOhm, equal to the Vbe near 125 C, so the pair is balanced hot and steers to main as it cools} 2310 -1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -2200 0 0 {name=MNTM
l=2u
w=4u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 220 -2230 0 0 {name=l203 lab=ntm}
C {lab_pin.sym} 180 -2200 0 0 {name=l204 lab=ntm}
C {lab_pin.sym} 220 -2170 0 0 {name=l205 lab=vss}
C {lab_pin.sym} 220 -2200 0 0 {name=l206 lab=vss}
T {term's main diode, unit density} 230 -2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 -2200 0 0 {name=MSTM
l=2u
w=4u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 480 -2230 0 0 {name=l207 lab=pdm}
C {lab_pin.sym} 440 -2200 0 0 {name=l208 lab=ntm}
C {lab_pin.sym} 480 -2170 0 0 {name=l209 lab=vss}
C {lab_pin.sym} 480 -2200 0 0 {name=l210 lab=vss}
T {1:1 into the main reference} 490 -2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 -2200 0 0 {name=MNTI
l=2u
w=4u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 740 -2230 0 0 {name=l211 lab=nti}
C {lab_pin.sym} 700 -2200 0 0 {name=l212 lab=nti}
C {lab_pin.sym} 740 -2170 0 0 {name=l213 lab=vss}
C {lab_pin.sym} 740 -2200 0 0 {name=l214 lab=vss}
T {as MNTM} 750 -2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 -2200 0 0 {name=MSTI
l=2u
w=4u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1000 -2230 0 0 {name=l215 lab=pdi}
C {lab_pin.sym} 960 -2200 0 0 {name=l216 lab=nti}
C {lab_pin.sym} 1000 -2170 0 0 {name=l217 lab=vss}
C {lab_pin.sym} 1000 -2200 0 0 {name=l218 lab=vss}
T {as MSTM} 1010 -2160 0 0 0.2 0.2 {}
T {tail reference filters: 500 kOhm and 5 pF (60 kHz), shorted while the loop is not locked} 200 -2630 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -2500 0 0 {name=MPDM
l=1u
w=32u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 220 -2530 0 0 {name=l219 lab=sdm}
C {lab_pin.sym} 180 -2500 0 0 {name=l220 lab=pdm}
C {lab_pin.sym} 220 -2470 0 0 {name=l221 lab=pdm}
C {lab_pin.sym} 220 -2500 0 0 {name=l222 lab=vcc}
T {main reference, 1:16 of MPMM} 230 -2460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 460 -2500 0 0 {name=RDM
w=1e-6
l=13.3e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 460 -2530 0 0 {name=l223 lab=vcc}
C {lab_pin.sym} 460 -2470 0 0 {name=l224 lab=sdm}
T {16x RSM, the same 0.3 V of degeneration} 490 -2460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 -2500 0 0 {name=RFM
w=0.5e-6
l=98e-6
model=rppd
body=vss
spiceprefix=X
b=9
m=1}
C {lab_pin.sym} 720 -2530 0 0 {name=l225 lab=pdm}
C {lab_pin.sym} 720 -2470 0 0 {name=l226 lab=gm}
T {500 kOhm in ten folds, noise above the corner falls with its capacitor} 750 -2460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 980 -2500 0 0 {name=CFM
model=cap_cmim
w=58e-6
l=58e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 980 -2530 0 0 {name=l227 lab=gm}
C {lab_pin.sym} 980 -2470 0 0 {name=l228 lab=vcc}
T {5 pF to vcc, so vcc ripple moves the gate and source together} 1010 -2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 -2500 0 0 {name=MQM
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1260 -2530 0 0 {name=l369 lab=pdm}
C {lab_pin.sym} 1220 -2500 0 0 {name=l370 lab=gqb}
C {lab_pin.sym} 1260 -2470 0 0 {name=l371 lab=gm}
C {lab_pin.sym} 1260 -2500 0 0 {name=l372 lab=pdm}
T {bypass pmos, its well on pdm so that no body effect shuts it at mid-rail; 4 um, because halves of 2 and 1 um left 0.45% of a step at ss} 1270 -2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -2500 0 0 {name=MPDI
l=1u
w=32u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1520 -2530 0 0 {name=l233 lab=sdi}
C {lab_pin.sym} 1480 -2500 0 0 {name=l234 lab=pdi}
C {lab_pin.sym} 1520 -2470 0 0 {name=l235 lab=pdi}
C {lab_pin.sym} 1520 -2500 0 0 {name=l236 lab=vcc}
T {as MPDM} 1530 -2460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1760 -2500 0 0 {name=RDI
w=0.75e-6
l=13.3e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1760 -2530 0 0 {name=l237 lab=vcc}
C {lab_pin.sym} 1760 -2470 0 0 {name=l238 lab=sdi}
T {16x RSI} 1790 -2460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2020 -2500 0 0 {name=RFI
w=0.5e-6
l=98e-6
model=rppd
body=vss
spiceprefix=X
b=9
m=1}
C {lab_pin.sym} 2020 -2530 0 0 {name=l239 lab=pdi}
C {lab_pin.sym} 2020 -2470 0 0 {name=l240 lab=gi}
T {as RFM} 2050 -2460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2280 -2500 0 0 {name=CFI
model=cap_cmim
w=58e-6
l=58e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 2280 -2530 0 0 {name=l241 lab=gi}
C {lab_pin.sym} 2280 -2470 0 0 {name=l242 lab=vcc}
T {as CFM} 2310 -2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2540 -2500 0 0 {name=MQI
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 2560 -2530 0 0 {name=l373 lab=pdi}
C {lab_pin.sym} 2520 -2500 0 0 {name=l374 lab=gqb}
C {lab_pin.sym} 2560 -2470 0 0 {name=l375 lab=gi}
C {lab_pin.sym} 2560 -2500 0 0 {name=l376 lab=pdi}
T {as MQM} 2570 -2460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -2700 0 0 {name=RFF
w=0.5e-6
l=98e-6
model=rppd
body=vss
spiceprefix=X
b=9
m=1}
C {lab_pin.sym} 200 -2730 0 0 {name=l247 lab=pb}
C {lab_pin.sym} 200 -2670 0 0 {name=l248 lab=pbf}
T {fine tail reference filter, 130 kHz with CFF} 230 -2660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 460 -2700 0 0 {name=CFF
model=cap_cmim
w=40e-6
l=40e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 460 -2730 0 0 {name=l249 lab=pbf}
C {lab_pin.sym} 460 -2670 0 0 {name=l250 lab=vcc}
T {2.4 pF} 490 -2660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -2700 0 0 {name=MQF
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 740 -2730 0 0 {name=l377 lab=pb}
C {lab_pin.sym} 700 -2700 0 0 {name=l378 lab=gqb}
C {lab_pin.sym} 740 -2670 0 0 {name=l379 lab=pbf}
C {lab_pin.sym} 740 -2700 0 0 {name=l380 lab=pb}
T {as MQM, on pb near 1.6 V} 750 -2660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 -2700 0 0 {name=MLNQ
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1000 -2730 0 0 {name=l255 lab=lsbq}
C {lab_pin.sym} 960 -2700 0 0 {name=l256 lab=locked}
C {lab_pin.sym} 1000 -2670 0 0 {name=l257 lab=vss}
C {lab_pin.sym} 1000 -2700 0 0 {name=l258 lab=vss}
T {locked to vcc levels, as MLN0} 1010 -2660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 -2700 0 0 {name=MLPQ
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1260 -2730 0 0 {name=l259 lab=vcc}
C {lab_pin.sym} 1220 -2700 0 0 {name=l260 lab=lsq}
C {lab_pin.sym} 1260 -2670 0 0 {name=l261 lab=lsbq}
C {lab_pin.sym} 1260 -2700 0 0 {name=l262 lab=vcc}
T {as MLP0} 1270 -2660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -2700 0 0 {name=MLNBQ
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1520 -2730 0 0 {name=l263 lab=lsq}
C {lab_pin.sym} 1480 -2700 0 0 {name=l264 lab=lockedb}
C {lab_pin.sym} 1520 -2670 0 0 {name=l265 lab=vss}
C {lab_pin.sym} 1520 -2700 0 0 {name=l266 lab=vss}
T {complement side, as MLNQ} 1530 -2660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 -2700 0 0 {name=MLPBQ
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1780 -2730 0 0 {name=l267 lab=vcc}
C {lab_pin.sym} 1740 -2700 0 0 {name=l268 lab=lsbq}
C {lab_pin.sym} 1780 -2670 0 0 {name=l269 lab=lsq}
C {lab_pin.sym} 1780 -2700 0 0 {name=l270 lab=vcc}
T {complement side, as MLPQ} 1790 -2660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 -2500 0 0 {name=MQMN
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 2820 -2530 0 0 {name=l381 lab=gm}
C {lab_pin.sym} 2780 -2500 0 0 {name=l382 lab=gq}
C {lab_pin.sym} 2820 -2470 0 0 {name=l383 lab=pdm}
C {lab_pin.sym} 2820 -2500 0 0 {name=l384 lab=vss}
T {bypass nmos, carries the step where pdm is low (0.45 V at code 0 and ss)} 2830 -2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3060 -2500 0 0 {name=MDMN
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 3080 -2530 0 0 {name=l385 lab=gm}
C {lab_pin.sym} 3040 -2500 0 0 {name=l386 lab=gqb}
C {lab_pin.sym} 3080 -2470 0 0 {name=l387 lab=gm}
C {lab_pin.sym} 3080 -2500 0 0 {name=l388 lab=vss}
T {dummy, takes back most of MQMN's channel charge as locked rises} 3090 -2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3320 -2500 0 0 {name=MDMP
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 3340 -2530 0 0 {name=l389 lab=gm}
C {lab_pin.sym} 3300 -2500 0 0 {name=l390 lab=gq}
C {lab_pin.sym} 3340 -2470 0 0 {name=l391 lab=gm}
C {lab_pin.sym} 3340 -2500 0 0 {name=l392 lab=gm}
T {dummy for MQM; of 0, 1 and 1.5 um with MDMN (and 2 um at ss), 1.5 um left the least step at the rise of locked over tt, ss and ff} 3350 -2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3580 -2500 0 0 {name=MQIN
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 3600 -2530 0 0 {name=l393 lab=gi}
C {lab_pin.sym} 3560 -2500 0 0 {name=l394 lab=gq}
C {lab_pin.sym} 3600 -2470 0 0 {name=l395 lab=pdi}
C {lab_pin.sym} 3600 -2500 0 0 {name=l396 lab=vss}
T {as MQMN} 3610 -2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3840 -2500 0 0 {name=MDIN
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 3860 -2530 0 0 {name=l397 lab=gi}
C {lab_pin.sym} 3820 -2500 0 0 {name=l398 lab=gqb}
C {lab_pin.sym} 3860 -2470 0 0 {name=l399 lab=gi}
C {lab_pin.sym} 3860 -2500 0 0 {name=l400 lab=vss}
T {as MDMN} 3870 -2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4100 -2500 0 0 {name=MDIP
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 4120 -2530 0 0 {name=l401 lab=gi}
C {lab_pin.sym} 4080 -2500 0 0 {name=l402 lab=gq}
C {lab_pin.sym} 4120 -2470 0 0 {name=l403 lab=gi}
C {lab_pin.sym} 4120 -2500 0 0 {name=l404 lab=gi}
T {as MDMP} 4130 -2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 -2700 0 0 {name=MQFN
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 2040 -2730 0 0 {name=l405 lab=pbf}
C {lab_pin.sym} 2000 -2700 0 0 {name=l406 lab=gq}
C {lab_pin.sym} 2040 -2670 0 0 {name=l407 lab=pb}
C {lab_pin.sym} 2040 -2700 0 0 {name=l408 lab=vss}
T {as MQMN} 2050 -2660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 -2700 0 0 {name=MDFN
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 2300 -2730 0 0 {name=l409 lab=pbf}
C {lab_pin.sym} 2260 -2700 0 0 {name=l410 lab=gqb}
C {lab_pin.sym} 2300 -2670 0 0 {name=l411 lab=pbf}
C {lab_pin.sym} 2300 -2700 0 0 {name=l412 lab=vss}
T {as MDMN} 2310 -2660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2540 -2700 0 0 {name=MDFP
l=0.45u
w=1.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 2560 -2730 0 0 {name=l413 lab=pbf}
C {lab_pin.sym} 2520 -2700 0 0 {name=l414 lab=gq}
C {lab_pin.sym} 2560 -2670 0 0 {name=l415 lab=pbf}
C {lab_pin.sym} 2560 -2700 0 0 {name=l416 lab=pbf}
T {as MDMP} 2570 -2660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 -2700 0 0 {name=MGQP
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 2820 -2730 0 0 {name=l417 lab=vcc}
C {lab_pin.sym} 2780 -2700 0 0 {name=l418 lab=lsq}
C {lab_pin.sym} 2820 -2670 0 0 {name=l419 lab=gq}
C {lab_pin.sym} 2820 -2700 0 0 {name=l420 lab=vcc}
T {gq, the nmos gates, at vcc while locked is low} 2830 -2660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3060 -2700 0 0 {name=MGQN
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 3080 -2730 0 0 {name=l421 lab=gq}
C {lab_pin.sym} 3040 -2700 0 0 {name=l422 lab=lsq}
C {lab_pin.sym} 3080 -2670 0 0 {name=l423 lab=vss}
C {lab_pin.sym} 3080 -2700 0 0 {name=l424 lab=vss}
T {as MGQP} 3090 -2660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3320 -2700 0 0 {name=MGBP
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 3340 -2730 0 0 {name=l425 lab=vcc}
C {lab_pin.sym} 3300 -2700 0 0 {name=l426 lab=gq}
C {lab_pin.sym} 3340 -2670 0 0 {name=l427 lab=gqb}
C {lab_pin.sym} 3340 -2700 0 0 {name=l428 lab=vcc}
T {gqb one gate after gq, so both halves and the dummies switch together} 3350 -2660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3580 -2700 0 0 {name=MGBN
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 3600 -2730 0 0 {name=l429 lab=gqb}
C {lab_pin.sym} 3560 -2700 0 0 {name=l430 lab=gq}
C {lab_pin.sym} 3600 -2670 0 0 {name=l431 lab=vss}
C {lab_pin.sym} 3600 -2700 0 0 {name=l432 lab=vss}
T {as MGBP} 3610 -2660 0 0 0.2 0.2 {}
T {output mirrors after the filters, fine pair and its sinks} 200 -3130 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -3000 0 0 {name=MPMM
l=1u
w=512u
ng=128
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 220 -3030 0 0 {name=l271 lab=ssm}
C {lab_pin.sym} 180 -3000 0 0 {name=l272 lab=gm}
C {lab_pin.sym} 220 -2970 0 0 {name=l273 lab=dm}
C {lab_pin.sym} 220 -3000 0 0 {name=l274 lab=vcc}
T {16x MPDM at the same density} 230 -2960 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 460 -3000 0 0 {name=RSM
w=16e-6
l=13.3e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 460 -3030 0 0 {name=l275 lab=vcc}
C {lab_pin.sym} 460 -2970 0 0 {name=l276 lab=ssm}
T {215 Ohm, 0.3 V at 1.4 mA, so the mirror's noise and 1/f fall by the degeneration} 490 -2960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -3000 0 0 {name=MPMI
l=1u
w=512u
ng=128
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 740 -3030 0 0 {name=l277 lab=ssi}
C {lab_pin.sym} 700 -3000 0 0 {name=l278 lab=gi}
C {lab_pin.sym} 740 -2970 0 0 {name=l279 lab=di}
C {lab_pin.sym} 740 -3000 0 0 {name=l280 lab=vcc}
T {as MPMM} 750 -2960 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 980 -3000 0 0 {name=RSI
w=12e-6
l=13.3e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 980 -3030 0 0 {name=l281 lab=vcc}
C {lab_pin.sym} 980 -2970 0 0 {name=l282 lab=ssi}
T {287 Ohm, more than RSM because interp weighs four times main in the jitter} 1010 -2960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 -3000 0 0 {name=MPF
l=1u
w=85.33u
ng=16
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1260 -3030 0 0 {name=l283 lab=vcc}
C {lab_pin.sym} 1220 -3000 0 0 {name=l284 lab=pbf}
C {lab_pin.sym} 1260 -2970 0 0 {name=l285 lab=ft}
C {lab_pin.sym} 1260 -3000 0 0 {name=l286 lab=vcc}
T {fine tail, 133 uA from the filtered reference, on also in standby, because a switch here kicked vctrl and vmid by 30 to 60 mV at ring_en} 1270 -2960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -3000 0 0 {name=MFA
l=1u
w=320u
ng=64
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1520 -3030 0 0 {name=l287 lab=ft}
C {lab_pin.sym} 1480 -3000 0 0 {name=l288 lab=vctrl}
C {lab_pin.sym} 1520 -2970 0 0 {name=l289 lab=nfi}
C {lab_pin.sym} 1520 -3000 0 0 {name=l290 lab=ft}
T {steers fully over 0.4 to 0.8 V at the fine tail's density} 1530 -2960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 -3000 0 0 {name=MFB
l=1u
w=320u
ng=64
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1780 -3030 0 0 {name=l291 lab=ft}
C {lab_pin.sym} 1740 -3000 0 0 {name=l292 lab=vmid}
C {lab_pin.sym} 1780 -2970 0 0 {name=l293 lab=nfm}
C {lab_pin.sym} 1780 -3000 0 0 {name=l294 lab=ft}
T {as MFA} 1790 -2960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 -3000 0 0 {name=MNFM
l=2u
w=128u
ng=64
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 2040 -3030 0 0 {name=l295 lab=nfm}
C {lab_pin.sym} 2000 -3000 0 0 {name=l296 lab=nfm}
C {lab_pin.sym} 2040 -2970 0 0 {name=l297 lab=vss}
C {lab_pin.sym} 2040 -3000 0 0 {name=l298 lab=vss}
T {low density, so the pair keeps 0.35 V at vctrl 0.4 V} 2050 -2960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 -3000 0 0 {name=MSFM
l=2u
w=128u
ng=64
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 2300 -3030 0 0 {name=l299 lab=vb_main}
C {lab_pin.sym} 2260 -3000 0 0 {name=l300 lab=nfm}
C {lab_pin.sym} 2300 -2970 0 0 {name=l301 lab=vss}
C {lab_pin.sym} 2300 -3000 0 0 {name=l302 lab=vss}
T {1:1 sink on the line, no further mirror after the pair} 2310 -2960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2540 -3000 0 0 {name=MNFI
l=2u
w=128u
ng=64
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 2560 -3030 0 0 {name=l303 lab=nfi}
C {lab_pin.sym} 2520 -3000 0 0 {name=l304 lab=nfi}
C {lab_pin.sym} 2560 -2970 0 0 {name=l305 lab=vss}
C {lab_pin.sym} 2560 -3000 0 0 {name=l306 lab=vss}
T {as MNFM} 2570 -2960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 -3000 0 0 {name=MSFI
l=2u
w=128u
ng=64
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 2820 -3030 0 0 {name=l307 lab=vb_interp}
C {lab_pin.sym} 2780 -3000 0 0 {name=l308 lab=nfi}
C {lab_pin.sym} 2820 -2970 0 0 {name=l309 lab=vss}
C {lab_pin.sym} 2820 -3000 0 0 {name=l310 lab=vss}
T {as MSFM} 2830 -2960 0 0 0.2 0.2 {}
T {drain switches: the mirrors' gates and sources stay put in standby, so the tails carry current before the ring's slow vccs rises} 200 -3300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -3200 0 0 {name=MSWM
l=0.45u
w=1000u
ng=40
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 220 -3230 0 0 {name=l311 lab=dm}
C {lab_pin.sym} 180 -3200 0 0 {name=l312 lab=ge}
C {lab_pin.sym} 220 -3170 0 0 {name=l313 lab=vb_main}
C {lab_pin.sym} 220 -3200 0 0 {name=l314 lab=vcc}
T {wide, so its drop stays small against the mirror's headroom} 230 -3160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 -3200 0 0 {name=MSWI
l=0.45u
w=1000u
ng=40
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 480 -3230 0 0 {name=l315 lab=di}
C {lab_pin.sym} 440 -3200 0 0 {name=l316 lab=ge}
C {lab_pin.sym} 480 -3170 0 0 {name=l317 lab=vb_interp}
C {lab_pin.sym} 480 -3200 0 0 {name=l318 lab=vcc}
T {as MSWM} 490 -3160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 -3200 0 0 {name=MEN
l=0.45u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1000 -3230 0 0 {name=l323 lab=ge}
C {lab_pin.sym} 960 -3200 0 0 {name=l324 lab=en}
C {lab_pin.sym} 1000 -3170 0 0 {name=l325 lab=vss}
C {lab_pin.sym} 1000 -3200 0 0 {name=l326 lab=vss}
T {strong, so the tails come up ahead of vccs on wake} 1010 -3160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 -3200 0 0 {name=MEP
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1260 -3230 0 0 {name=l327 lab=vcc}
C {lab_pin.sym} 1220 -3200 0 0 {name=l328 lab=lse}
C {lab_pin.sym} 1260 -3170 0 0 {name=l329 lab=ge}
C {lab_pin.sym} 1260 -3200 0 0 {name=l330 lab=vcc}
T {turns the switches off in standby} 1270 -3160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -3200 0 0 {name=MLNE
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1520 -3230 0 0 {name=l331 lab=lsbe}
C {lab_pin.sym} 1480 -3200 0 0 {name=l332 lab=en}
C {lab_pin.sym} 1520 -3170 0 0 {name=l333 lab=vss}
C {lab_pin.sym} 1520 -3200 0 0 {name=l334 lab=vss}
T {en to vcc levels, as MLN0} 1530 -3160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 -3200 0 0 {name=MLPE
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1780 -3230 0 0 {name=l335 lab=vcc}
C {lab_pin.sym} 1740 -3200 0 0 {name=l336 lab=lse}
C {lab_pin.sym} 1780 -3170 0 0 {name=l337 lab=lsbe}
C {lab_pin.sym} 1780 -3200 0 0 {name=l338 lab=vcc}
T {as MLP0} 1790 -3160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 -3200 0 0 {name=MLNBE
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 2040 -3230 0 0 {name=l339 lab=lse}
C {lab_pin.sym} 2000 -3200 0 0 {name=l340 lab=enb}
C {lab_pin.sym} 2040 -3170 0 0 {name=l341 lab=vss}
C {lab_pin.sym} 2040 -3200 0 0 {name=l342 lab=vss}
T {complement side, as MLNE} 2050 -3160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2280 -3200 0 0 {name=MLPBE
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 2300 -3230 0 0 {name=l343 lab=vcc}
C {lab_pin.sym} 2260 -3200 0 0 {name=l344 lab=lsbe}
C {lab_pin.sym} 2300 -3170 0 0 {name=l345 lab=lse}
C {lab_pin.sym} 2300 -3200 0 0 {name=l346 lab=vcc}
T {complement side, as MLPE} 2310 -3160 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 -3500 0 0 {name=QRM[1:8]
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 220 -3530 0 0 {name=l347 lab=vb_main}
C {lab_pin.sym} 180 -3500 0 0 {name=l348 lab=vb_main}
C {lab_pin.sym} 220 -3470 0 0 {name=l349 lab=erm}
C {lab_pin.sym} 220 -3500 0 0 {name=l350 lab=vss}
T {reference, half of each ring tail, 8 emitters} 230 -3460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 460 -3500 0 0 {name=RRM
w=8e-6
l=6.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 460 -3530 0 0 {name=l351 lab=erm}
C {lab_pin.sym} 460 -3470 0 0 {name=l352 lab=ert}
T {2x the ring tail emitter resistor} 490 -3460 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 720 -3500 0 0 {name=QRI[1:8]
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 740 -3530 0 0 {name=l353 lab=vb_interp}
C {lab_pin.sym} 700 -3500 0 0 {name=l354 lab=vb_interp}
C {lab_pin.sym} 740 -3470 0 0 {name=l355 lab=eri}
C {lab_pin.sym} 740 -3500 0 0 {name=l356 lab=vss}
T {as QRM} 750 -3460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 980 -3500 0 0 {name=RRI
w=8e-6
l=6.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 980 -3530 0 0 {name=l357 lab=eri}
C {lab_pin.sym} 980 -3470 0 0 {name=l358 lab=ert}
T {as RRM} 1010 -3460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1240 -3500 0 0 {name=RRT
w=8e-6
l=4.35e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1240 -3530 0 0 {name=l359 lab=ert}
C {lab_pin.sym} 1240 -3470 0 0 {name=l360 lab=vss}
T {2x the shared ring tail resistor} 1270 -3460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -3500 0 0 {name=MOFFM
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1520 -3530 0 0 {name=l361 lab=vb_main}
C {lab_pin.sym} 1480 -3500 0 0 {name=l362 lab=enb}
C {lab_pin.sym} 1520 -3470 0 0 {name=l363 lab=vss}
C {lab_pin.sym} 1520 -3500 0 0 {name=l364 lab=vss}
T {power-down} 1530 -3460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 -3500 0 0 {name=MOFFI
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1780 -3530 0 0 {name=l365 lab=vb_interp}
C {lab_pin.sym} 1740 -3500 0 0 {name=l366 lab=enb}
C {lab_pin.sym} 1780 -3470 0 0 {name=l367 lab=vss}
C {lab_pin.sym} 1780 -3500 0 0 {name=l368 lab=vss}
T {as MOFFM} 1790 -3460 0 0 0.2 0.2 {}
