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
C {ipin.sym} -300 -880 0 0 {name=p3 lab=ref}
C {lab_pin.sym} -300 -880 0 1 {name=l3 lab=ref}
C {ipin.sym} -300 -820 0 0 {name=p4 lab=fb}
C {lab_pin.sym} -300 -820 0 1 {name=l4 lab=fb}
C {opin.sym} -300 -760 0 0 {name=p5 lab=up}
C {lab_pin.sym} -300 -760 0 1 {name=l5 lab=up}
C {opin.sym} -300 -700 0 0 {name=p6 lab=upb}
C {lab_pin.sym} -300 -700 0 1 {name=l6 lab=upb}
C {opin.sym} -300 -640 0 0 {name=p7 lab=dn}
C {lab_pin.sym} -300 -640 0 1 {name=l7 lab=dn}
C {opin.sym} -300 -580 0 0 {name=p8 lab=dnb}
C {lab_pin.sym} -300 -580 0 1 {name=l8 lab=dnb}
C {sg13g2_stdcells/sg13g2_tiehi.sym} 0 -500 0 0 {name=xtie VDD=vdd VSS=vss prefix=sg13g2_ }
[
v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @@L_HI @VDD @VSS @prefix\\\\tiehi"
template="name=x1 VDD=VDD VSS=VSS prefix=sg13g2_ "
extra="VDD VSS prefix"
}
V {}
S {}
E {}
L 4 -20 -20 20 -20 {}
L 4 -20 20 20 20 {}
L 4 -20 -20 -20 20 {}
L 4 20 -20 20 20 {}
L 4 20 0 40 0 {}
B 5 37.5 -2.5 42.5 2.5 {name=L_HI dir=out}
T {@symname} -15 -5 0 0 0.15 0.15 {}
T {@name} -15 -35 0 0 0.2 0.2 {}
]
C {lab_pin.sym} 40 -500 0 1 {name=l9 lab=one}
T {D held high through a tie cell} 60 -545 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 300 -300 0 0 {name=xfu VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 210 -320 0 0 {name=l10 lab=ref}
C {lab_pin.sym} 210 -300 0 0 {name=l11 lab=one}
C {lab_pin.sym} 210 -280 0 0 {name=l12 lab=rstb}
C {lab_pin.sym} 390 -320 0 1 {name=l13 lab=qu}
C {lab_pin.sym} 390 -300 0 1 {name=l14 lab=qub}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 300 0 0 0 {name=xfd VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 210 -20 0 0 {name=l15 lab=fb}
C {lab_pin.sym} 210 0 0 0 {name=l16 lab=one}
C {lab_pin.sym} 210 20 0 0 {name=l17 lab=rstb}
C {lab_pin.sym} 390 -20 0 1 {name=l18 lab=qd}
C {lab_pin.sym} 390 0 0 1 {name=l19 lab=qdb}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 700 300 0 0 {name=xand VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 640 280 0 0 {name=l20 lab=qu}
C {lab_pin.sym} 640 320 0 0 {name=l21 lab=qd}
C {lab_pin.sym} 760 300 0 1 {name=l22 lab=both}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 950 300 0 0 {name=xd1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 910 300 0 0 {name=l23 lab=both}
C {lab_pin.sym} 990 300 0 1 {name=l24 lab=d1}
T {five inv_1 add 147 ps at tt and 203 ps at ss to the reset path} 1010 255 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1150 300 0 0 {name=xd2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1110 300 0 0 {name=l25 lab=d1}
C {lab_pin.sym} 1190 300 0 1 {name=l26 lab=d2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1350 300 0 0 {name=xd3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1310 300 0 0 {name=l27 lab=d2}
C {lab_pin.sym} 1390 300 0 1 {name=l28 lab=d3}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1550 300 0 0 {name=xd4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1510 300 0 0 {name=l29 lab=d3}
C {lab_pin.sym} 1590 300 0 1 {name=l30 lab=d4}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1750 300 0 0 {name=xd5 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1710 300 0 0 {name=l31 lab=d4}
C {lab_pin.sym} 1790 300 0 1 {name=l32 lab=rstb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 800 -320 0 0 {name=xou VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 760 -320 0 0 {name=l33 lab=qub}
C {lab_pin.sym} 840 -320 0 1 {name=l34 lab=up}
T {Q_N leads Q by about 30 ps, so its driver is the weaker one} 860 -365 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 800 -200 0 0 {name=xoub VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 760 -200 0 0 {name=l35 lab=qu}
C {lab_pin.sym} 840 -200 0 1 {name=l36 lab=upb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 800 -20 0 0 {name=xod VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 760 -20 0 0 {name=l37 lab=qdb}
C {lab_pin.sym} 840 -20 0 1 {name=l38 lab=dn}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 800 100 0 0 {name=xodb VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 760 100 0 0 {name=l39 lab=qd}
C {lab_pin.sym} 840 100 0 1 {name=l40 lab=dnb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1100 -320 0 0 {name=xlu1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1060 -320 0 0 {name=l41 lab=up}
C {lab_pin.sym} 1140 -320 0 1 {name=l42 lab=upb}
T {cross-coupled pair aligns the crossings} 1160 -365 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1100 -200 0 0 {name=xlu2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1060 -200 0 0 {name=l43 lab=upb}
C {lab_pin.sym} 1140 -200 0 1 {name=l44 lab=up}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1100 -20 0 0 {name=xld1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1060 -20 0 0 {name=l45 lab=dn}
C {lab_pin.sym} 1140 -20 0 1 {name=l46 lab=dnb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1100 100 0 0 {name=xld2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1060 100 0 0 {name=l47 lab=dnb}
C {lab_pin.sym} 1140 100 0 1 {name=l48 lab=dn}
