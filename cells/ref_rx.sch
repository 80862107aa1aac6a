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
C {ipin.sym} -300 -880 0 0 {name=p3 lab=rst_n}
C {lab_pin.sym} -300 -880 0 1 {name=l3 lab=rst_n}
C {ipin.sym} -300 -820 0 0 {name=p4 lab=ref_in}
C {lab_pin.sym} -300 -820 0 1 {name=l4 lab=ref_in}
C {ipin.sym} -300 -760 0 0 {name=p5 lab=fb}
C {lab_pin.sym} -300 -760 0 1 {name=l5 lab=fb}
C {opin.sym} -300 -700 0 0 {name=p6 lab=ref}
C {lab_pin.sym} -300 -700 0 1 {name=l6 lab=ref}
C {opin.sym} -300 -640 0 0 {name=p7 lab=clk_ctrl}
C {lab_pin.sym} -300 -640 0 1 {name=l7 lab=clk_ctrl}
C {opin.sym} -300 -580 0 0 {name=p8 lab=fb_cnt}
C {lab_pin.sym} -300 -580 0 1 {name=l8 lab=fb_cnt}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 -300 0 0 {name=xin1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 -300 0 0 {name=l9 lab=ref_in}
C {lab_pin.sym} 40 -300 0 1 {name=l10 lab=refb}
T {small load on the source impedance} 60 -345 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 200 -300 0 0 {name=xin2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 160 -300 0 0 {name=l11 lab=refb}
C {lab_pin.sym} 240 -300 0 1 {name=l12 lab=ref}
T {drives the detector and the divider clock} 260 -345 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 500 -300 0 0 {name=xdivr VDD=vdd VSS=vss prefix=sg13g2_ }
T {ref over two, the logic clock; minimum cell, 78 MHz} 420 -375 0 0 0.2 0.2 {}
C {lab_pin.sym} 410 -320 0 0 {name=l13 lab=ref}
C {lab_pin.sym} 410 -300 0 0 {name=l14 lab=clk_ctrl_n}
C {lab_pin.sym} 410 -280 0 0 {name=l15 lab=rst_n}
C {lab_pin.sym} 590 -320 0 1 {name=l16 lab=clk_ctrl}
C {lab_pin.sym} 590 -300 0 1 {name=l17 lab=clk_ctrl_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 500 0 0 0 {name=xdivf VDD=vdd VSS=vss prefix=sg13g2_ }
T {fb over two for the band-search count; minimum cell, light load on fb} 420 55 0 0 0.2 0.2 {}
C {lab_pin.sym} 410 -20 0 0 {name=l18 lab=fb}
C {lab_pin.sym} 410 0 0 0 {name=l19 lab=fb_cnt_n}
C {lab_pin.sym} 410 20 0 0 {name=l20 lab=rst_n}
C {lab_pin.sym} 590 -20 0 1 {name=l21 lab=fb_cnt}
C {lab_pin.sym} 590 0 0 1 {name=l22 lab=fb_cnt_n}
