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
C {ipin.sym} 0 -300 0 1 {name=p6 lab=band0}
C {lab_pin.sym} 0 -300 0 0 {name=l6 lab=band0}
C {ipin.sym} 0 -340 0 1 {name=p7 lab=band1}
C {lab_pin.sym} 0 -340 0 0 {name=l7 lab=band1}
C {ipin.sym} 0 -380 0 1 {name=p8 lab=band2}
C {lab_pin.sym} 0 -380 0 0 {name=l8 lab=band2}
C {ipin.sym} 0 -420 0 1 {name=p9 lab=band3}
C {lab_pin.sym} 0 -420 0 0 {name=l9 lab=band3}
C {ipin.sym} 0 -460 0 1 {name=p10 lab=vctrl}
C {lab_pin.sym} 0 -460 0 0 {name=l10 lab=vctrl}
C {ipin.sym} 0 -500 0 1 {name=p11 lab=vmid}
C {lab_pin.sym} 0 -500 0 0 {name=l11 lab=vmid}
C {opin.sym} 0 -540 0 1 {name=p12 lab=vb_main}
C {lab_pin.sym} 0 -540 0 0 {name=l12 lab=vb_main}
C {opin.sym} 0 -580 0 1 {name=p13 lab=vb_interp}
C {lab_pin.sym} 0 -580 0 0 {name=l13 lab=vb_interp}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 -200 0 0 {name=XEN
VDD=vdd
VSS=vss
prefix=sg13g2_}
C {lab_pin.sym} 160 -200 0 0 {name=l14 lab=en}
C {lab_pin.sym} 240 -200 0 0 {name=l15 lab=enb}
T {kit inverters on vdd make the complements} 230 -160 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 460 -200 0 0 {name=XB0
VDD=vdd
VSS=vss
prefix=sg13g2_}
C {lab_pin.sym} 420 -200 0 0 {name=l16 lab=band0}
C {lab_pin.sym} 500 -200 0 0 {name=l17 lab=bandb0}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 720 -200 0 0 {name=XB1
VDD=vdd
VSS=vss
prefix=sg13g2_}
C {lab_pin.sym} 680 -200 0 0 {name=l18 lab=band1}
C {lab_pin.sym} 760 -200 0 0 {name=l19 lab=bandb1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 980 -200 0 0 {name=XB2
VDD=vdd
VSS=vss
prefix=sg13g2_}
C {lab_pin.sym} 940 -200 0 0 {name=l20 lab=band2}
C {lab_pin.sym} 1020 -200 0 0 {name=l21 lab=bandb2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1240 -200 0 0 {name=XB3
VDD=vdd
VSS=vss
prefix=sg13g2_}
C {lab_pin.sym} 1200 -200 0 0 {name=l22 lab=band3}
C {lab_pin.sym} 1280 -200 0 0 {name=l23 lab=bandb3}
C {sg13g2_pr/rppd.sym} 1500 -200 0 0 {name=RB
w=1e-6
l=40e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1500 -230 0 0 {name=l24 lab=vbn}
C {lab_pin.sym} 1500 -170 0 0 {name=l25 lab=vbl}
T {series isolation of vbn} 1530 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 -200 0 0 {name=MOFF
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1780 -230 0 0 {name=l26 lab=vbl}
C {lab_pin.sym} 1740 -200 0 0 {name=l27 lab=enb}
C {lab_pin.sym} 1780 -170 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 1780 -200 0 0 {name=l29 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2020 -200 0 0 {name=QU
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 2040 -230 0 0 {name=l30 lab=pb}
C {lab_pin.sym} 2000 -200 0 0 {name=l31 lab=vbl}
C {lab_pin.sym} 2040 -170 0 0 {name=l32 lab=eu}
C {lab_pin.sym} 2040 -200 0 0 {name=l33 lab=vss}
T {one unit tail, 100 uA PTAT} 2050 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2280 -200 0 0 {name=RU
w=1e-6
l=8.2e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2280 -230 0 0 {name=l34 lab=eu}
C {lab_pin.sym} 2280 -170 0 0 {name=l35 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2540 -200 0 0 {name=MPB
l=1u
w=64u
ng=16
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 2560 -230 0 0 {name=l36 lab=vcc}
C {lab_pin.sym} 2520 -200 0 0 {name=l37 lab=pb}
C {lab_pin.sym} 2560 -170 0 0 {name=l38 lab=pb}
C {lab_pin.sym} 2560 -200 0 0 {name=l39 lab=vcc}
T {16 units of 6.25 uA} 2570 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -400 0 0 {name=MPN
l=1u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 220 -430 0 0 {name=l40 lab=vcc}
C {lab_pin.sym} 180 -400 0 0 {name=l41 lab=pb}
C {lab_pin.sym} 220 -370 0 0 {name=l42 lab=nd}
C {lab_pin.sym} 220 -400 0 0 {name=l43 lab=vcc}
T {4 units, 25 uA into the nmos reference} 230 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 -400 0 0 {name=MND
l=2u
w=12u
ng=12
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 480 -430 0 0 {name=l44 lab=nd}
C {lab_pin.sym} 440 -400 0 0 {name=l45 lab=nd}
C {lab_pin.sym} 480 -370 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 480 -400 0 0 {name=l47 lab=vss}
T {12 units of 2.08 uA} 490 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 -400 0 0 {name=MM0
l=2u
w=26u
ng=26
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 740 -430 0 0 {name=l48 lab=pdm}
C {lab_pin.sym} 700 -400 0 0 {name=l49 lab=nd}
C {lab_pin.sym} 740 -370 0 0 {name=l50 lab=sm}
C {lab_pin.sym} 740 -400 0 0 {name=l51 lab=vss}
T {fixed main share, 43 % of the stage} 750 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 -400 0 0 {name=MSM
l=0.45u
w=26u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1000 -430 0 0 {name=l52 lab=sm}
C {lab_pin.sym} 960 -400 0 0 {name=l53 lab=en}
C {lab_pin.sym} 1000 -370 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 1000 -400 0 0 {name=l55 lab=vss}
T {1 um of switch a unit, so every source sees the same drop} 1010 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 -400 0 0 {name=MB0M
l=2u
w=2u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1260 -430 0 0 {name=l56 lab=pdm}
C {lab_pin.sym} 1220 -400 0 0 {name=l57 lab=nd}
C {lab_pin.sym} 1260 -370 0 0 {name=l58 lab=sm0}
C {lab_pin.sym} 1260 -400 0 0 {name=l59 lab=vss}
T {bit 0, 2 units} 1270 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -400 0 0 {name=MS0M
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1520 -430 0 0 {name=l60 lab=sm0}
C {lab_pin.sym} 1480 -400 0 0 {name=l61 lab=bandb0}
C {lab_pin.sym} 1520 -370 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 1520 -400 0 0 {name=l63 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 -400 0 0 {name=MB0I
l=2u
w=2u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1780 -430 0 0 {name=l64 lab=pdi}
C {lab_pin.sym} 1740 -400 0 0 {name=l65 lab=nd}
C {lab_pin.sym} 1780 -370 0 0 {name=l66 lab=si0}
C {lab_pin.sym} 1780 -400 0 0 {name=l67 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 -400 0 0 {name=MS0I
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 2040 -430 0 0 {name=l68 lab=si0}
C {lab_pin.sym} 2000 -400 0 0 {name=l69 lab=band0}
C {lab_pin.sym} 2040 -370 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 2040 -400 0 0 {name=l71 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 -400 0 0 {name=MB1M
l=2u
w=4u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 2300 -430 0 0 {name=l72 lab=pdm}
C {lab_pin.sym} 2260 -400 0 0 {name=l73 lab=nd}
C {lab_pin.sym} 2300 -370 0 0 {name=l74 lab=sm1}
C {lab_pin.sym} 2300 -400 0 0 {name=l75 lab=vss}
T {bit 1, 4 units} 2310 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2540 -400 0 0 {name=MS1M
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 2560 -430 0 0 {name=l76 lab=sm1}
C {lab_pin.sym} 2520 -400 0 0 {name=l77 lab=bandb1}
C {lab_pin.sym} 2560 -370 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 2560 -400 0 0 {name=l79 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -600 0 0 {name=MB1I
l=2u
w=4u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 220 -630 0 0 {name=l80 lab=pdi}
C {lab_pin.sym} 180 -600 0 0 {name=l81 lab=nd}
C {lab_pin.sym} 220 -570 0 0 {name=l82 lab=si1}
C {lab_pin.sym} 220 -600 0 0 {name=l83 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 -600 0 0 {name=MS1I
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 480 -630 0 0 {name=l84 lab=si1}
C {lab_pin.sym} 440 -600 0 0 {name=l85 lab=band1}
C {lab_pin.sym} 480 -570 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 480 -600 0 0 {name=l87 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 -600 0 0 {name=MB2M
l=2u
w=8u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 740 -630 0 0 {name=l88 lab=pdm}
C {lab_pin.sym} 700 -600 0 0 {name=l89 lab=nd}
C {lab_pin.sym} 740 -570 0 0 {name=l90 lab=sm2}
C {lab_pin.sym} 740 -600 0 0 {name=l91 lab=vss}
T {bit 2, 8 units} 750 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 -600 0 0 {name=MS2M
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1000 -630 0 0 {name=l92 lab=sm2}
C {lab_pin.sym} 960 -600 0 0 {name=l93 lab=bandb2}
C {lab_pin.sym} 1000 -570 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 1000 -600 0 0 {name=l95 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 -600 0 0 {name=MB2I
l=2u
w=8u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1260 -630 0 0 {name=l96 lab=pdi}
C {lab_pin.sym} 1220 -600 0 0 {name=l97 lab=nd}
C {lab_pin.sym} 1260 -570 0 0 {name=l98 lab=si2}
C {lab_pin.sym} 1260 -600 0 0 {name=l99 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -600 0 0 {name=MS2I
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1520 -630 0 0 {name=l100 lab=si2}
C {lab_pin.sym} 1480 -600 0 0 {name=l101 lab=band2}
C {lab_pin.sym} 1520 -570 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 1520 -600 0 0 {name=l103 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 -600 0 0 {name=MB3M
l=2u
w=16u
ng=16
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1780 -630 0 0 {name=l104 lab=pdm}
C {lab_pin.sym} 1740 -600 0 0 {name=l105 lab=nd}
C {lab_pin.sym} 1780 -570 0 0 {name=l106 lab=sm3}
C {lab_pin.sym} 1780 -600 0 0 {name=l107 lab=vss}
T {bit 3, 16 units} 1790 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 -600 0 0 {name=MS3M
l=0.45u
w=16u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 2040 -630 0 0 {name=l108 lab=sm3}
C {lab_pin.sym} 2000 -600 0 0 {name=l109 lab=bandb3}
C {lab_pin.sym} 2040 -570 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 2040 -600 0 0 {name=l111 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2280 -600 0 0 {name=MB3I
l=2u
w=16u
ng=16
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 2300 -630 0 0 {name=l112 lab=pdi}
C {lab_pin.sym} 2260 -600 0 0 {name=l113 lab=nd}
C {lab_pin.sym} 2300 -570 0 0 {name=l114 lab=si3}
C {lab_pin.sym} 2300 -600 0 0 {name=l115 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2540 -600 0 0 {name=MS3I
l=0.45u
w=16u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 2560 -630 0 0 {name=l116 lab=si3}
C {lab_pin.sym} 2520 -600 0 0 {name=l117 lab=band3}
C {lab_pin.sym} 2560 -570 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 2560 -600 0 0 {name=l119 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -800 0 0 {name=MPF
l=1u
w=5.33u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 220 -830 0 0 {name=l120 lab=vcc}
C {lab_pin.sym} 180 -800 0 0 {name=l121 lab=pb}
C {lab_pin.sym} 220 -770 0 0 {name=l122 lab=ft}
C {lab_pin.sym} 220 -800 0 0 {name=l123 lab=vcc}
T {fine slice, 7 % of the stage} 230 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 -800 0 0 {name=MFA
l=1u
w=20u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 480 -830 0 0 {name=l124 lab=ft}
C {lab_pin.sym} 440 -800 0 0 {name=l125 lab=vctrl}
C {lab_pin.sym} 480 -770 0 0 {name=l126 lab=nfm}
C {lab_pin.sym} 480 -800 0 0 {name=l127 lab=ft}
T {wide, steers fully over 0.4 to 0.8 V} 490 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 -800 0 0 {name=MFB
l=1u
w=20u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 740 -830 0 0 {name=l128 lab=ft}
C {lab_pin.sym} 700 -800 0 0 {name=l129 lab=vmid}
C {lab_pin.sym} 740 -770 0 0 {name=l130 lab=nfi}
C {lab_pin.sym} 740 -800 0 0 {name=l131 lab=ft}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 -800 0 0 {name=MNFM
l=2u
w=4u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1000 -830 0 0 {name=l132 lab=nfm}
C {lab_pin.sym} 960 -800 0 0 {name=l133 lab=nfm}
C {lab_pin.sym} 1000 -770 0 0 {name=l134 lab=vss}
C {lab_pin.sym} 1000 -800 0 0 {name=l135 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 -800 0 0 {name=MSFM
l=2u
w=4u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1260 -830 0 0 {name=l136 lab=pdm}
C {lab_pin.sym} 1220 -800 0 0 {name=l137 lab=nfm}
C {lab_pin.sym} 1260 -770 0 0 {name=l138 lab=vss}
C {lab_pin.sym} 1260 -800 0 0 {name=l139 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -800 0 0 {name=MNFI
l=2u
w=4u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1520 -830 0 0 {name=l140 lab=nfi}
C {lab_pin.sym} 1480 -800 0 0 {name=l141 lab=nfi}
C {lab_pin.sym} 1520 -770 0 0 {name=l142 lab=vss}
C {lab_pin.sym} 1520 -800 0 0 {name=l143 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 -800 0 0 {name=MSFI
l=2u
w=4u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1780 -830 0 0 {name=l144 lab=pdi}
C {lab_pin.sym} 1740 -800 0 0 {name=l145 lab=nfi}
C {lab_pin.sym} 1780 -770 0 0 {name=l146 lab=vss}
C {lab_pin.sym} 1780 -800 0 0 {name=l147 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 -800 0 0 {name=MPDM
l=1u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 2040 -830 0 0 {name=l148 lab=vcc}
C {lab_pin.sym} 2000 -800 0 0 {name=l149 lab=pdm}
C {lab_pin.sym} 2040 -770 0 0 {name=l150 lab=pdm}
C {lab_pin.sym} 2040 -800 0 0 {name=l151 lab=vcc}
T {sum of the main sinks} 2050 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2280 -800 0 0 {name=MPMM
l=1u
w=128u
ng=32
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 2300 -830 0 0 {name=l152 lab=vcc}
C {lab_pin.sym} 2260 -800 0 0 {name=l153 lab=pdm}
C {lab_pin.sym} 2300 -770 0 0 {name=l154 lab=vb_main}
C {lab_pin.sym} 2300 -800 0 0 {name=l155 lab=vcc}
T {8x into the reference} 2310 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2540 -800 0 0 {name=MPDI
l=1u
w=16u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 2560 -830 0 0 {name=l156 lab=vcc}
C {lab_pin.sym} 2520 -800 0 0 {name=l157 lab=pdi}
C {lab_pin.sym} 2560 -770 0 0 {name=l158 lab=pdi}
C {lab_pin.sym} 2560 -800 0 0 {name=l159 lab=vcc}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -1000 0 0 {name=MPMI
l=1u
w=128u
ng=32
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 220 -1030 0 0 {name=l160 lab=vcc}
C {lab_pin.sym} 180 -1000 0 0 {name=l161 lab=pdi}
C {lab_pin.sym} 220 -970 0 0 {name=l162 lab=vb_interp}
C {lab_pin.sym} 220 -1000 0 0 {name=l163 lab=vcc}
C {sg13g2_pr/npn13G2.sym} 460 -1000 0 0 {name=QRM[1:4]
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 480 -1030 0 0 {name=l164 lab=vb_main}
C {lab_pin.sym} 440 -1000 0 0 {name=l165 lab=vb_main}
C {lab_pin.sym} 480 -970 0 0 {name=l166 lab=erm}
C {lab_pin.sym} 480 -1000 0 0 {name=l167 lab=vss}
T {reference, a quarter of each ring tail, 4 emitters} 490 -960 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 -1000 0 0 {name=RRM
w=4e-6
l=6.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 720 -1030 0 0 {name=l168 lab=erm}
C {lab_pin.sym} 720 -970 0 0 {name=l169 lab=ert}
T {4x the ring tail emitter resistor} 750 -960 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 980 -1000 0 0 {name=QRI[1:4]
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 1000 -1030 0 0 {name=l170 lab=vb_interp}
C {lab_pin.sym} 960 -1000 0 0 {name=l171 lab=vb_interp}
C {lab_pin.sym} 1000 -970 0 0 {name=l172 lab=eri}
C {lab_pin.sym} 1000 -1000 0 0 {name=l173 lab=vss}
C {sg13g2_pr/rppd.sym} 1240 -1000 0 0 {name=RRI
w=4e-6
l=6.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1240 -1030 0 0 {name=l174 lab=eri}
C {lab_pin.sym} 1240 -970 0 0 {name=l175 lab=ert}
C {sg13g2_pr/rppd.sym} 1500 -1000 0 0 {name=RRT
w=4e-6
l=4.35e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1500 -1030 0 0 {name=l176 lab=ert}
C {lab_pin.sym} 1500 -970 0 0 {name=l177 lab=vss}
T {4x the shared ring tail resistor} 1530 -960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 -1000 0 0 {name=MOFFM
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1780 -1030 0 0 {name=l178 lab=vb_main}
C {lab_pin.sym} 1740 -1000 0 0 {name=l179 lab=enb}
C {lab_pin.sym} 1780 -970 0 0 {name=l180 lab=vss}
C {lab_pin.sym} 1780 -1000 0 0 {name=l181 lab=vss}
T {power-down} 1790 -960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 -1000 0 0 {name=MOFFI
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 2040 -1030 0 0 {name=l182 lab=vb_interp}
C {lab_pin.sym} 2000 -1000 0 0 {name=l183 lab=enb}
C {lab_pin.sym} 2040 -970 0 0 {name=l184 lab=vss}
C {lab_pin.sym} 2040 -1000 0 0 {name=l185 lab=vss}
