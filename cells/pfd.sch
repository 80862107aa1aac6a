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
C {ipin.sym} -300 -520 0 0 {name=p9 lab=div_rst}
C {lab_pin.sym} -300 -520 0 1 {name=l57 lab=div_rst}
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
C {lab_pin.sym} 210 -280 0 0 {name=l12 lab=rstdb}
C {lab_pin.sym} 390 -320 0 1 {name=l13 lab=qu}
C {lab_pin.sym} 390 -300 0 1 {name=l14 lab=qub}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 300 0 0 0 {name=xfd VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 210 -20 0 0 {name=l15 lab=fb}
C {lab_pin.sym} 210 0 0 0 {name=l16 lab=one}
C {lab_pin.sym} 210 20 0 0 {name=l17 lab=rstdb}
C {lab_pin.sym} 390 -20 0 1 {name=l18 lab=qd}
C {lab_pin.sym} 390 0 0 1 {name=l19 lab=qdb}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 700 500 0 0 {name=xnand VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 640 480 0 0 {name=l20 lab=qu}
C {lab_pin.sym} 640 520 0 0 {name=l21 lab=qd}
C {lab_pin.sym} 760 500 0 1 {name=l22 lab=rstb}
T {nand2_1 starts the reset once both flops are set, and its small inputs keep qu and qd light} 560 585 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 900 500 0 0 {name=xdl1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 860 500 0 0 {name=l47 lab=rstb}
C {lab_pin.sym} 940 500 0 1 {name=l48 lab=rd1}
T {reset delay chain, sets about 150 ps of UP and DN overlap at tt} 860 560 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 1100 500 0 0 {name=xdl2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1040 480 0 0 {name=l58 lab=div_rst}
C {lab_pin.sym} 1040 520 0 0 {name=l49 lab=rd1}
C {lab_pin.sym} 1160 500 0 1 {name=l50 lab=rstdb}
T {nor2_2 drives both flops and the four gates, and holds the flops reset while div_rst is high} 1060 415 0 0 0.2 0.2 {}
T {div_rst enters here because a gate stack at rstb lengthened the overlap by about 20 ps. rd1 drives B, the PMOS next to rstdb, for the same reason} 1060 435 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1300 500 0 0 {name=xdl3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1260 500 0 0 {name=l51 lab=rstdb}
C {lab_pin.sym} 1340 500 0 1 {name=l52 lab=rst}
T {inv_2 brings rst early enough that upb rises with dn falling, which cancels the UP charge excess} 1260 455 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 500 -320 0 0 {name=xput VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 440 -340 0 0 {name=l23 lab=qu}
C {lab_pin.sym} 440 -300 0 0 {name=l53 lab=rstdb}
C {lab_pin.sym} 560 -320 0 1 {name=l24 lab=put}
T {gates end UP before the flops reset; _2 strength flips the latch inside the pulse} 560 -365 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 500 -160 0 0 {name=xpuc VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 440 -180 0 0 {name=l25 lab=qub}
C {lab_pin.sym} 440 -140 0 0 {name=l54 lab=rst}
C {lab_pin.sym} 560 -160 0 1 {name=l26 lab=puc}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 800 -320 0 0 {name=xlu1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 760 -320 0 0 {name=l27 lab=put}
C {lab_pin.sym} 840 -320 0 1 {name=l28 lab=puc}
T {inv_1 latch pulls Q and Q_N paths together} 860 -365 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 800 -160 0 0 {name=xlu2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 760 -160 0 0 {name=l29 lab=puc}
C {lab_pin.sym} 840 -160 0 1 {name=l30 lab=put}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1100 -320 0 0 {name=xout VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1060 -320 0 0 {name=l31 lab=put}
C {lab_pin.sym} 1140 -320 0 1 {name=l32 lab=up}
T {inv_4 gives fast switch edges} 1160 -365 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1100 -160 0 0 {name=xouc VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1060 -160 0 0 {name=l33 lab=puc}
C {lab_pin.sym} 1140 -160 0 1 {name=l34 lab=upb}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 500 80 0 0 {name=xpdt VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 440 60 0 0 {name=l35 lab=qd}
C {lab_pin.sym} 440 100 0 0 {name=l55 lab=rstdb}
C {lab_pin.sym} 560 80 0 1 {name=l36 lab=pdt}
T {same cells as the up side, so upb and dn match} 560 35 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 500 240 0 0 {name=xpdc VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 440 220 0 0 {name=l37 lab=qdb}
C {lab_pin.sym} 440 260 0 0 {name=l56 lab=rst}
C {lab_pin.sym} 560 240 0 1 {name=l38 lab=pdc}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 800 80 0 0 {name=xld1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 760 80 0 0 {name=l39 lab=pdt}
C {lab_pin.sym} 840 80 0 1 {name=l40 lab=pdc}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 800 240 0 0 {name=xld2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 760 240 0 0 {name=l41 lab=pdc}
C {lab_pin.sym} 840 240 0 1 {name=l42 lab=pdt}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1100 80 0 0 {name=xodt VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1060 80 0 0 {name=l43 lab=pdt}
C {lab_pin.sym} 1140 80 0 1 {name=l44 lab=dn}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 1100 240 0 0 {name=xodc VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1060 240 0 0 {name=l45 lab=pdc}
C {lab_pin.sym} 1140 240 0 1 {name=l46 lab=dnb}
