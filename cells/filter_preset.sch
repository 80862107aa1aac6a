v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -100 0 1 {name=p1 lab=vdd}
C {lab_pin.sym} -200 -100 0 0 {name=l1 lab=vdd}
C {iopin.sym} -200 -140 0 1 {name=p2 lab=vss}
C {lab_pin.sym} -200 -140 0 0 {name=l2 lab=vss}
C {iopin.sym} -200 -180 0 1 {name=p3 lab=icmp_ref}
C {lab_pin.sym} -200 -180 0 0 {name=l3 lab=icmp_ref}
C {ipin.sym} -200 -220 0 1 {name=p4 lab=hold}
C {lab_pin.sym} -200 -220 0 0 {name=l4 lab=hold}
C {ipin.sym} -200 -260 0 1 {name=p5 lab=preset0}
C {lab_pin.sym} -200 -260 0 0 {name=l5 lab=preset0}
C {ipin.sym} -200 -300 0 1 {name=p6 lab=preset1}
C {lab_pin.sym} -200 -300 0 0 {name=l6 lab=preset1}
C {ipin.sym} -200 -340 0 1 {name=p7 lab=preset2}
C {lab_pin.sym} -200 -340 0 0 {name=l7 lab=preset2}
C {ipin.sym} -200 -380 0 1 {name=p8 lab=preset3}
C {lab_pin.sym} -200 -380 0 0 {name=l8 lab=preset3}
C {iopin.sym} -200 -420 0 1 {name=p9 lab=vctrl}
C {lab_pin.sym} -200 -420 0 0 {name=l9 lab=vctrl}
C {opin.sym} -200 -460 0 1 {name=p10 lab=vmid}
C {lab_pin.sym} -200 -460 0 0 {name=l10 lab=vmid}
C {opin.sym} -200 -500 0 1 {name=p11 lab=cmp_out}
C {lab_pin.sym} -200 -500 0 0 {name=l11 lab=cmp_out}
C {sg13g2_pr/rppd.sym} 2600 -300 0 0 {name=R1
w=2e-6
l=20e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2600 -330 0 0 {name=l470 lab=bot1}
C {lab_pin.sym} 2600 -270 0 0 {name=l471 lab=vss}
T {2.61 kOhm units, 19 put tap 0 near 0.43 V} 2640 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3000 -300 0 0 {name=R2
w=2e-6
l=20e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3000 -330 0 0 {name=l472 lab=bot2}
C {lab_pin.sym} 3000 -270 0 0 {name=l473 lab=bot1}
C {sg13g2_pr/rppd.sym} 3400 -300 0 0 {name=R3
w=2e-6
l=20e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3400 -330 0 0 {name=l474 lab=bot3}
C {lab_pin.sym} 3400 -270 0 0 {name=l475 lab=bot2}
C {sg13g2_pr/rppd.sym} 3800 -300 0 0 {name=R4
w=2e-6
l=20e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3800 -330 0 0 {name=l476 lab=bot4}
C {lab_pin.sym} 3800 -270 0 0 {name=l477 lab=bot3}
C {sg13g2_pr/rppd.sym} 4200 -300 0 0 {name=R5
w=2e-6
l=20e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 4200 -330 0 0 {name=l478 lab=bot5}
C {lab_pin.sym} 4200 -270 0 0 {name=l479 lab=bot4}
C {sg13g2_pr/rppd.sym} 4600 -300 0 0 {name=R6
w=2e-6
l=20e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 4600 -330 0 0 {name=l480 lab=bot6}
C {lab_pin.sym} 4600 -270 0 0 {name=l481 lab=bot5}
C {sg13g2_pr/rppd.sym} 2600 -40 0 0 {name=R7
w=2e-6
l=20e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2600 -70 0 0 {name=l482 lab=bot7}
C {lab_pin.sym} 2600 -10 0 0 {name=l483 lab=bot6}
C {sg13g2_pr/rppd.sym} 3000 -40 0 0 {name=R8
w=2e-6
l=20e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3000 -70 0 0 {name=l484 lab=bot8}
C {lab_pin.sym} 3000 -10 0 0 {name=l485 lab=bot7}
C {sg13g2_pr/rppd.sym} 3400 -40 0 0 {name=R9
w=2e-6
l=20e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3400 -70 0 0 {name=l486 lab=bot9}
C {lab_pin.sym} 3400 -10 0 0 {name=l487 lab=bot8}
C {sg13g2_pr/rppd.sym} 3800 -40 0 0 {name=R10
w=2e-6
l=20e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3800 -70 0 0 {name=l488 lab=bot10}
C {lab_pin.sym} 3800 -10 0 0 {name=l489 lab=bot9}
C {sg13g2_pr/rppd.sym} 4200 -40 0 0 {name=R11
w=2e-6
l=20e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 4200 -70 0 0 {name=l490 lab=bot11}
C {lab_pin.sym} 4200 -10 0 0 {name=l491 lab=bot10}
C {sg13g2_pr/rppd.sym} 4600 -40 0 0 {name=R12
w=2e-6
l=20e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 4600 -70 0 0 {name=l492 lab=bot12}
C {lab_pin.sym} 4600 -10 0 0 {name=l493 lab=bot11}
C {sg13g2_pr/rppd.sym} 2600 220 0 0 {name=R13
w=2e-6
l=20e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2600 190 0 0 {name=l494 lab=bot13}
C {lab_pin.sym} 2600 250 0 0 {name=l495 lab=bot12}
C {sg13g2_pr/rppd.sym} 3000 220 0 0 {name=R14
w=2e-6
l=20e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3000 190 0 0 {name=l496 lab=bot14}
C {lab_pin.sym} 3000 250 0 0 {name=l497 lab=bot13}
C {sg13g2_pr/rppd.sym} 3400 220 0 0 {name=R15
w=2e-6
l=20e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3400 190 0 0 {name=l498 lab=bot15}
C {lab_pin.sym} 3400 250 0 0 {name=l499 lab=bot14}
C {sg13g2_pr/rppd.sym} 3800 220 0 0 {name=R16
w=2e-6
l=20e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3800 190 0 0 {name=l500 lab=bot16}
C {lab_pin.sym} 3800 250 0 0 {name=l501 lab=bot15}
C {sg13g2_pr/rppd.sym} 4200 220 0 0 {name=R17
w=2e-6
l=20e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 4200 190 0 0 {name=l502 lab=bot17}
C {lab_pin.sym} 4200 250 0 0 {name=l503 lab=bot16}
C {sg13g2_pr/rppd.sym} 4600 220 0 0 {name=R18
w=2e-6
l=20e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 4600 190 0 0 {name=l504 lab=bot18}
C {lab_pin.sym} 4600 250 0 0 {name=l505 lab=bot17}
C {sg13g2_pr/rppd.sym} 2600 480 0 0 {name=R19
w=2e-6
l=20e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2600 450 0 0 {name=l506 lab=tap0}
C {lab_pin.sym} 2600 510 0 0 {name=l507 lab=bot18}
C {sg13g2_pr/rppd.sym} 3000 480 0 0 {name=R20
w=2e-6
l=20e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3000 450 0 0 {name=l508 lab=tap1}
C {lab_pin.sym} 3000 510 0 0 {name=l509 lab=tap0}
T {one unit a step, 22.7 mV at 8.7 uA} 3040 520 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3400 480 0 0 {name=R21
w=2e-6
l=20e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3400 450 0 0 {name=l510 lab=tap2}
C {lab_pin.sym} 3400 510 0 0 {name=l511 lab=tap1}
C {sg13g2_pr/rppd.sym} 3800 480 0 0 {name=R22
w=2e-6
l=20e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3800 450 0 0 {name=l512 lab=tap3}
C {lab_pin.sym} 3800 510 0 0 {name=l513 lab=tap2}
C {sg13g2_pr/rppd.sym} 4200 480 0 0 {name=R23
w=2e-6
l=20e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 4200 450 0 0 {name=l514 lab=tap4}
C {lab_pin.sym} 4200 510 0 0 {name=l515 lab=tap3}
C {sg13g2_pr/rppd.sym} 4600 480 0 0 {name=R24
w=2e-6
l=20e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 4600 450 0 0 {name=l516 lab=tap5}
C {lab_pin.sym} 4600 510 0 0 {name=l517 lab=tap4}
C {sg13g2_pr/rppd.sym} 2600 740 0 0 {name=R25
w=2e-6
l=20e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2600 710 0 0 {name=l518 lab=tap6}
C {lab_pin.sym} 2600 770 0 0 {name=l519 lab=tap5}
C {sg13g2_pr/rppd.sym} 3000 740 0 0 {name=R26
w=2e-6
l=20e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3000 710 0 0 {name=l520 lab=tap7}
C {lab_pin.sym} 3000 770 0 0 {name=l521 lab=tap6}
C {sg13g2_pr/rppd.sym} 3400 740 0 0 {name=R27
w=2e-6
l=9.8e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3400 710 0 0 {name=l522 lab=mid}
C {lab_pin.sym} 3400 770 0 0 {name=l523 lab=tap7}
T {half units put the middle at vmid} 3440 780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3800 740 0 0 {name=R28
w=2e-6
l=9.8e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3800 710 0 0 {name=l524 lab=tap8}
C {lab_pin.sym} 3800 770 0 0 {name=l525 lab=mid}
C {sg13g2_pr/rppd.sym} 4200 740 0 0 {name=R29
w=2e-6
l=20e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 4200 710 0 0 {name=l526 lab=tap9}
C {lab_pin.sym} 4200 770 0 0 {name=l527 lab=tap8}
C {sg13g2_pr/rppd.sym} 4600 740 0 0 {name=R30
w=2e-6
l=20e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 4600 710 0 0 {name=l528 lab=tap10}
C {lab_pin.sym} 4600 770 0 0 {name=l529 lab=tap9}
C {sg13g2_pr/rppd.sym} 2600 1000 0 0 {name=R31
w=2e-6
l=20e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2600 970 0 0 {name=l530 lab=tap11}
C {lab_pin.sym} 2600 1030 0 0 {name=l531 lab=tap10}
C {sg13g2_pr/rppd.sym} 3000 1000 0 0 {name=R32
w=2e-6
l=20e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3000 970 0 0 {name=l532 lab=tap12}
C {lab_pin.sym} 3000 1030 0 0 {name=l533 lab=tap11}
C {sg13g2_pr/rppd.sym} 3400 1000 0 0 {name=R33
w=2e-6
l=20e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3400 970 0 0 {name=l534 lab=tap13}
C {lab_pin.sym} 3400 1030 0 0 {name=l535 lab=tap12}
C {sg13g2_pr/rppd.sym} 3800 1000 0 0 {name=R34
w=2e-6
l=20e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3800 970 0 0 {name=l536 lab=tap14}
C {lab_pin.sym} 3800 1030 0 0 {name=l537 lab=tap13}
C {sg13g2_pr/rppd.sym} 4200 1000 0 0 {name=R35
w=2e-6
l=20e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 4200 970 0 0 {name=l538 lab=tap15}
C {lab_pin.sym} 4200 1030 0 0 {name=l539 lab=tap14}
C {sg13g2_pr/rppd.sym} 4600 1000 0 0 {name=R36
w=2e-6
l=20e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 4600 970 0 0 {name=l540 lab=top1}
C {lab_pin.sym} 4600 1030 0 0 {name=l541 lab=tap15}
T {12 units: Vbe plus 12 units of the PTAT drop is flat over temperature} 4640 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2600 1260 0 0 {name=R37
w=2e-6
l=20e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2600 1230 0 0 {name=l542 lab=top2}
C {lab_pin.sym} 2600 1290 0 0 {name=l543 lab=top1}
C {sg13g2_pr/rppd.sym} 3000 1260 0 0 {name=R38
w=2e-6
l=20e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3000 1230 0 0 {name=l544 lab=top3}
C {lab_pin.sym} 3000 1290 0 0 {name=l545 lab=top2}
C {sg13g2_pr/rppd.sym} 3400 1260 0 0 {name=R39
w=2e-6
l=20e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3400 1230 0 0 {name=l546 lab=top4}
C {lab_pin.sym} 3400 1290 0 0 {name=l547 lab=top3}
C {sg13g2_pr/rppd.sym} 3800 1260 0 0 {name=R40
w=2e-6
l=20e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3800 1230 0 0 {name=l548 lab=top5}
C {lab_pin.sym} 3800 1290 0 0 {name=l549 lab=top4}
C {sg13g2_pr/rppd.sym} 4200 1260 0 0 {name=R41
w=2e-6
l=20e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 4200 1230 0 0 {name=l550 lab=top6}
C {lab_pin.sym} 4200 1290 0 0 {name=l551 lab=top5}
C {sg13g2_pr/rppd.sym} 4600 1260 0 0 {name=R42
w=2e-6
l=20e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 4600 1230 0 0 {name=l552 lab=top7}
C {lab_pin.sym} 4600 1290 0 0 {name=l553 lab=top6}
C {sg13g2_pr/rppd.sym} 2600 1520 0 0 {name=R43
w=2e-6
l=20e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2600 1490 0 0 {name=l554 lab=top8}
C {lab_pin.sym} 2600 1550 0 0 {name=l555 lab=top7}
C {sg13g2_pr/rppd.sym} 3000 1520 0 0 {name=R44
w=2e-6
l=20e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3000 1490 0 0 {name=l556 lab=top9}
C {lab_pin.sym} 3000 1550 0 0 {name=l557 lab=top8}
C {sg13g2_pr/rppd.sym} 3400 1520 0 0 {name=R45
w=2e-6
l=20e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3400 1490 0 0 {name=l558 lab=top10}
C {lab_pin.sym} 3400 1550 0 0 {name=l559 lab=top9}
C {sg13g2_pr/rppd.sym} 3800 1520 0 0 {name=R46
w=2e-6
l=20e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3800 1490 0 0 {name=l560 lab=top11}
C {lab_pin.sym} 3800 1550 0 0 {name=l561 lab=top10}
C {sg13g2_pr/rppd.sym} 4200 1520 0 0 {name=R47
w=2e-6
l=20e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 4200 1490 0 0 {name=l562 lab=dio}
C {lab_pin.sym} 4200 1550 0 0 {name=l563 lab=top11}
C {sg13g2_pr/npn13G2.sym} 4600 1520 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 4620 1490 0 0 {name=l564 lab=dio}
C {lab_pin.sym} 4580 1520 0 1 {name=l565 lab=dio}
C {lab_pin.sym} 4620 1550 0 0 {name=l566 lab=vss}
C {lab_pin.sym} 4620 1520 0 0 {name=l567 lab=vss}
T {Vbe at 11 uA, the falling part of the ladder top} 4640 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1780 0 0 {name=M90
l=4u
w=40u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2620 1750 0 0 {name=l568 lab=vdd}
C {lab_pin.sym} 2580 1780 0 1 {name=l569 lab=pref}
C {lab_pin.sym} 2620 1810 0 0 {name=l570 lab=dio}
C {lab_pin.sym} 2620 1780 0 0 {name=l571 lab=vdd}
T {feeds the diode, copy of M71} 2640 1820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1780 0 0 {name=M91
l=4u
w=40u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3020 1750 0 0 {name=l572 lab=vdd}
C {lab_pin.sym} 2980 1780 0 1 {name=l573 lab=pref}
C {lab_pin.sym} 3020 1810 0 0 {name=l574 lab=s2}
C {lab_pin.sym} 3020 1780 0 0 {name=l575 lab=vdd}
T {PTAT current into tap 15, copy of M71} 3040 1820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 1780 0 0 {name=M92
l=0.5u
w=20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3420 1750 0 0 {name=l576 lab=s2}
C {lab_pin.sym} 3380 1780 0 1 {name=l577 lab=pcas}
C {lab_pin.sym} 3420 1810 0 0 {name=l578 lab=tap15}
C {lab_pin.sym} 3420 1780 0 0 {name=l579 lab=vdd}
T {wide cascode, 0.15 V left to tap 15 at 1.14 V} 3440 1820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3800 1780 0 0 {name=M93
l=0.5u
w=20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3820 1750 0 0 {name=l580 lab=s71}
C {lab_pin.sym} 3780 1780 0 1 {name=l581 lab=pcas}
C {lab_pin.sym} 3820 1810 0 0 {name=l582 lab=pref}
C {lab_pin.sym} 3820 1780 0 0 {name=l583 lab=vdd}
T {cascode of M71, same as the tap 15 one} 3840 1820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 1780 0 0 {name=M94
l=0.5u
w=20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4220 1750 0 0 {name=l584 lab=s72}
C {lab_pin.sym} 4180 1780 0 1 {name=l585 lab=pcas}
C {lab_pin.sym} 4220 1810 0 0 {name=l586 lab=nb}
C {lab_pin.sym} 4220 1780 0 0 {name=l587 lab=vdd}
T {cascode of M72, nb gets exactly the reference} 4240 1820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 1780 0 0 {name=M95
l=10u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4620 1750 0 0 {name=l588 lab=vdd}
C {lab_pin.sym} 4580 1780 0 1 {name=l589 lab=pcas}
C {lab_pin.sym} 4620 1810 0 0 {name=l590 lab=pcas}
C {lab_pin.sym} 4620 1780 0 0 {name=l591 lab=vdd}
T {cascode gate about 0.65 V under vdd} 4640 1820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2600 2040 0 0 {name=R48
w=1e-6
l=200e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2600 2010 0 0 {name=l592 lab=pcas}
C {lab_pin.sym} 2600 2070 0 0 {name=l593 lab=pcasr}
T {about 5 uA for the cascode gate} 2640 2080 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3000 2040 0 0 {name=R49
w=1e-6
l=200e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3000 2010 0 0 {name=l594 lab=pcasr}
C {lab_pin.sym} 3000 2070 0 0 {name=l595 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 2040 0 0 {name=M96
l=1u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3420 2010 0 0 {name=l596 lab=pref}
C {lab_pin.sym} 3380 2040 0 1 {name=l597 lab=refg}
C {lab_pin.sym} 3420 2070 0 0 {name=l598 lab=icmp_ref}
C {lab_pin.sym} 3420 2040 0 0 {name=l599 lab=vss}
T {cascode, icmp_ref 0.3 V at every supply} 3440 2080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3800 2040 0 0 {name=M97
l=4u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3820 2010 0 0 {name=l600 lab=refg}
C {lab_pin.sym} 3780 2040 0 1 {name=l601 lab=refg}
C {lab_pin.sym} 3820 2070 0 0 {name=l602 lab=vss}
C {lab_pin.sym} 3820 2040 0 0 {name=l603 lab=vss}
T {narrow diode, gate 0.6 V} 3840 2080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 2040 0 0 {name=M98
l=4u
w=40u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4220 2010 0 0 {name=l604 lab=vdd}
C {lab_pin.sym} 4180 2040 0 1 {name=l605 lab=pref}
C {lab_pin.sym} 4220 2070 0 0 {name=l606 lab=refg}
C {lab_pin.sym} 4220 2040 0 0 {name=l607 lab=vdd}
T {copy of M71 into the diode} 4240 2080 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4600 2040 0 0 {name=R50
w=1e-6
l=385e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 4600 2010 0 0 {name=l608 lab=start}
C {lab_pin.sym} 4600 2070 0 0 {name=l609 lab=refs}
T {start-up, 3 uA with the mirror off} 4640 2080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5000 2040 0 0 {name=M101
l=4u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 5020 2010 0 0 {name=l642 lab=vdd}
C {lab_pin.sym} 4980 2040 0 1 {name=l643 lab=pref}
C {lab_pin.sym} 5020 2070 0 0 {name=l644 lab=running}
C {lab_pin.sym} 5020 2040 0 0 {name=l645 lab=vdd}
T {eighth copy of M71, senses the running reference} 5040 2080 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 5400 2040 0 0 {name=R102
w=0.5e-6
l=338e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 5400 2010 0 0 {name=l646 lab=running}
C {lab_pin.sym} 5400 2070 0 0 {name=l647 lab=vss}
T {1 MOhm pull-down, so that the start-up stops once the reference is well on; a resistor, because a weak nmos made the node too stiff for the whole core's operating point} 5440 2080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5800 2040 0 0 {name=M103
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 5820 2010 0 0 {name=l650 lab=vdd}
C {lab_pin.sym} 5780 2040 0 1 {name=l651 lab=running}
C {lab_pin.sym} 5820 2070 0 0 {name=l652 lab=start}
C {lab_pin.sym} 5820 2040 0 0 {name=l653 lab=vdd}
T {start-up on only while the reference is off, so that vdd does not reach refg in operation} 5840 2080 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2600 2300 0 0 {name=R51
w=1e-6
l=385e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2600 2270 0 0 {name=l610 lab=refs}
C {lab_pin.sym} 2600 2330 0 0 {name=l611 lab=refg}
C {sg13g2_pr/rppd.sym} 3000 2300 0 0 {name=R52
w=1e-6
l=190e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3000 2270 0 0 {name=l612 lab=lp1}
C {lab_pin.sym} 3000 2330 0 0 {name=l613 lab=mid}
T {491 kOhm with C1 puts the vmid pole at 43 kHz} 3040 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3400 2300 0 0 {name=R53
w=1e-6
l=190e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3400 2270 0 0 {name=l614 lab=lp2}
C {lab_pin.sym} 3400 2330 0 0 {name=l615 lab=lp1}
C {sg13g2_pr/rppd.sym} 3800 2300 0 0 {name=R54
w=1e-6
l=190e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3800 2270 0 0 {name=l616 lab=lp3}
C {lab_pin.sym} 3800 2330 0 0 {name=l617 lab=lp2}
C {sg13g2_pr/rppd.sym} 4200 2300 0 0 {name=R55
w=1e-6
l=190e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 4200 2270 0 0 {name=l618 lab=lp4}
C {lab_pin.sym} 4200 2330 0 0 {name=l619 lab=lp3}
C {sg13g2_pr/rppd.sym} 4600 2300 0 0 {name=R56
w=1e-6
l=190e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 4600 2270 0 0 {name=l620 lab=lp5}
C {lab_pin.sym} 4600 2330 0 0 {name=l621 lab=lp4}
C {sg13g2_pr/rppd.sym} 2600 2560 0 0 {name=R57
w=1e-6
l=190e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2600 2530 0 0 {name=l622 lab=lp6}
C {lab_pin.sym} 2600 2590 0 0 {name=l623 lab=lp5}
C {sg13g2_pr/rppd.sym} 3000 2560 0 0 {name=R58
w=1e-6
l=190e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3000 2530 0 0 {name=l624 lab=lp7}
C {lab_pin.sym} 3000 2590 0 0 {name=l625 lab=lp6}
C {sg13g2_pr/rppd.sym} 3400 2560 0 0 {name=R59
w=1e-6
l=190e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3400 2530 0 0 {name=l626 lab=lp8}
C {lab_pin.sym} 3400 2590 0 0 {name=l627 lab=lp7}
C {sg13g2_pr/rppd.sym} 3800 2560 0 0 {name=R60
w=1e-6
l=190e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3800 2530 0 0 {name=l628 lab=lp9}
C {lab_pin.sym} 3800 2590 0 0 {name=l629 lab=lp8}
C {sg13g2_pr/rppd.sym} 4200 2560 0 0 {name=R61
w=1e-6
l=190e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 4200 2530 0 0 {name=l630 lab=vmid}
C {lab_pin.sym} 4200 2590 0 0 {name=l631 lab=lp9}
C {sg13g2_pr/cap_cmim.sym} 4600 2560 0 0 {name=C1
model=cap_cmim
w=70e-6
l=70e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 4600 2530 0 0 {name=l632 lab=vmid}
C {lab_pin.sym} 4600 2590 0 0 {name=l633 lab=vss}
T {7.5 pF} 4640 2600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 2820 0 0 {name=M99
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2620 2790 0 0 {name=l634 lab=vmid}
C {lab_pin.sym} 2580 2820 0 1 {name=l635 lab=hold}
C {lab_pin.sym} 2620 2850 0 0 {name=l636 lab=mid}
C {lab_pin.sym} 2620 2820 0 0 {name=l637 lab=vss}
T {bypass during hold, so vmid settles with the ladder} 2640 2860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 2820 0 0 {name=M100
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3020 2790 0 0 {name=l638 lab=mid}
C {lab_pin.sym} 2980 2820 0 1 {name=l639 lab=hold_b}
C {lab_pin.sym} 3020 2850 0 0 {name=l640 lab=vmid}
C {lab_pin.sym} 3020 2820 0 0 {name=l641 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1520 0 0 {name=M1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 1490 0 0 {name=l106 lab=vdd}
C {lab_pin.sym} 2080 1520 0 1 {name=l107 lab=hold}
C {lab_pin.sym} 2120 1550 0 0 {name=l108 lab=hold_b}
C {lab_pin.sym} 2120 1520 0 0 {name=l109 lab=vdd}
T {minimum inverters} 2140 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1780 0 0 {name=M2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 1750 0 0 {name=l110 lab=hold_b}
C {lab_pin.sym} 80 1780 0 1 {name=l111 lab=hold}
C {lab_pin.sym} 120 1810 0 0 {name=l112 lab=vss}
C {lab_pin.sym} 120 1780 0 0 {name=l113 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1780 0 0 {name=M3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 1750 0 0 {name=l114 lab=vdd}
C {lab_pin.sym} 480 1780 0 1 {name=l115 lab=preset0}
C {lab_pin.sym} 520 1810 0 0 {name=l116 lab=preset0_b}
C {lab_pin.sym} 520 1780 0 0 {name=l117 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1780 0 0 {name=M4
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 1750 0 0 {name=l118 lab=preset0_b}
C {lab_pin.sym} 880 1780 0 1 {name=l119 lab=preset0}
C {lab_pin.sym} 920 1810 0 0 {name=l120 lab=vss}
C {lab_pin.sym} 920 1780 0 0 {name=l121 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1780 0 0 {name=M5
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 1750 0 0 {name=l122 lab=vdd}
C {lab_pin.sym} 1280 1780 0 1 {name=l123 lab=preset1}
C {lab_pin.sym} 1320 1810 0 0 {name=l124 lab=preset1_b}
C {lab_pin.sym} 1320 1780 0 0 {name=l125 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1780 0 0 {name=M6
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1720 1750 0 0 {name=l126 lab=preset1_b}
C {lab_pin.sym} 1680 1780 0 1 {name=l127 lab=preset1}
C {lab_pin.sym} 1720 1810 0 0 {name=l128 lab=vss}
C {lab_pin.sym} 1720 1780 0 0 {name=l129 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1780 0 0 {name=M7
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 1750 0 0 {name=l130 lab=vdd}
C {lab_pin.sym} 2080 1780 0 1 {name=l131 lab=preset2}
C {lab_pin.sym} 2120 1810 0 0 {name=l132 lab=preset2_b}
C {lab_pin.sym} 2120 1780 0 0 {name=l133 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2040 0 0 {name=M8
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 2010 0 0 {name=l134 lab=preset2_b}
C {lab_pin.sym} 80 2040 0 1 {name=l135 lab=preset2}
C {lab_pin.sym} 120 2070 0 0 {name=l136 lab=vss}
C {lab_pin.sym} 120 2040 0 0 {name=l137 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2040 0 0 {name=M9
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 2010 0 0 {name=l138 lab=vdd}
C {lab_pin.sym} 480 2040 0 1 {name=l139 lab=preset3}
C {lab_pin.sym} 520 2070 0 0 {name=l140 lab=preset3_b}
C {lab_pin.sym} 520 2040 0 0 {name=l141 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2040 0 0 {name=M10
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 2010 0 0 {name=l142 lab=preset3_b}
C {lab_pin.sym} 880 2040 0 1 {name=l143 lab=preset3}
C {lab_pin.sym} 920 2070 0 0 {name=l144 lab=vss}
C {lab_pin.sym} 920 2040 0 0 {name=l145 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2040 0 0 {name=M11
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 2010 0 0 {name=l146 lab=tap0}
C {lab_pin.sym} 1280 2040 0 1 {name=l147 lab=preset0_b}
C {lab_pin.sym} 1320 2070 0 0 {name=l148 lab=m0_0}
C {lab_pin.sym} 1320 2040 0 0 {name=l149 lab=vss}
T {binary tree, gate loads only} 1340 2080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 2040 0 0 {name=M12
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1720 2010 0 0 {name=l150 lab=m0_0}
C {lab_pin.sym} 1680 2040 0 1 {name=l151 lab=preset0}
C {lab_pin.sym} 1720 2070 0 0 {name=l152 lab=tap0}
C {lab_pin.sym} 1720 2040 0 0 {name=l153 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2040 0 0 {name=M13
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 2010 0 0 {name=l154 lab=tap1}
C {lab_pin.sym} 2080 2040 0 1 {name=l155 lab=preset0}
C {lab_pin.sym} 2120 2070 0 0 {name=l156 lab=m0_0}
C {lab_pin.sym} 2120 2040 0 0 {name=l157 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2300 0 0 {name=M14
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 2270 0 0 {name=l158 lab=m0_0}
C {lab_pin.sym} 80 2300 0 1 {name=l159 lab=preset0_b}
C {lab_pin.sym} 120 2330 0 0 {name=l160 lab=tap1}
C {lab_pin.sym} 120 2300 0 0 {name=l161 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2300 0 0 {name=M15
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 2270 0 0 {name=l162 lab=tap2}
C {lab_pin.sym} 480 2300 0 1 {name=l163 lab=preset0_b}
C {lab_pin.sym} 520 2330 0 0 {name=l164 lab=m0_1}
C {lab_pin.sym} 520 2300 0 0 {name=l165 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2300 0 0 {name=M16
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 2270 0 0 {name=l166 lab=m0_1}
C {lab_pin.sym} 880 2300 0 1 {name=l167 lab=preset0}
C {lab_pin.sym} 920 2330 0 0 {name=l168 lab=tap2}
C {lab_pin.sym} 920 2300 0 0 {name=l169 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2300 0 0 {name=M17
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 2270 0 0 {name=l170 lab=tap3}
C {lab_pin.sym} 1280 2300 0 1 {name=l171 lab=preset0}
C {lab_pin.sym} 1320 2330 0 0 {name=l172 lab=m0_1}
C {lab_pin.sym} 1320 2300 0 0 {name=l173 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 2300 0 0 {name=M18
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1720 2270 0 0 {name=l174 lab=m0_1}
C {lab_pin.sym} 1680 2300 0 1 {name=l175 lab=preset0_b}
C {lab_pin.sym} 1720 2330 0 0 {name=l176 lab=tap3}
C {lab_pin.sym} 1720 2300 0 0 {name=l177 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2300 0 0 {name=M19
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 2270 0 0 {name=l178 lab=tap4}
C {lab_pin.sym} 2080 2300 0 1 {name=l179 lab=preset0_b}
C {lab_pin.sym} 2120 2330 0 0 {name=l180 lab=m0_2}
C {lab_pin.sym} 2120 2300 0 0 {name=l181 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2560 0 0 {name=M20
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 2530 0 0 {name=l182 lab=m0_2}
C {lab_pin.sym} 80 2560 0 1 {name=l183 lab=preset0}
C {lab_pin.sym} 120 2590 0 0 {name=l184 lab=tap4}
C {lab_pin.sym} 120 2560 0 0 {name=l185 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2560 0 0 {name=M21
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 2530 0 0 {name=l186 lab=tap5}
C {lab_pin.sym} 480 2560 0 1 {name=l187 lab=preset0}
C {lab_pin.sym} 520 2590 0 0 {name=l188 lab=m0_2}
C {lab_pin.sym} 520 2560 0 0 {name=l189 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2560 0 0 {name=M22
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 2530 0 0 {name=l190 lab=m0_2}
C {lab_pin.sym} 880 2560 0 1 {name=l191 lab=preset0_b}
C {lab_pin.sym} 920 2590 0 0 {name=l192 lab=tap5}
C {lab_pin.sym} 920 2560 0 0 {name=l193 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2560 0 0 {name=M23
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 2530 0 0 {name=l194 lab=tap6}
C {lab_pin.sym} 1280 2560 0 1 {name=l195 lab=preset0_b}
C {lab_pin.sym} 1320 2590 0 0 {name=l196 lab=m0_3}
C {lab_pin.sym} 1320 2560 0 0 {name=l197 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 2560 0 0 {name=M24
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1720 2530 0 0 {name=l198 lab=m0_3}
C {lab_pin.sym} 1680 2560 0 1 {name=l199 lab=preset0}
C {lab_pin.sym} 1720 2590 0 0 {name=l200 lab=tap6}
C {lab_pin.sym} 1720 2560 0 0 {name=l201 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2560 0 0 {name=M25
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 2530 0 0 {name=l202 lab=tap7}
C {lab_pin.sym} 2080 2560 0 1 {name=l203 lab=preset0}
C {lab_pin.sym} 2120 2590 0 0 {name=l204 lab=m0_3}
C {lab_pin.sym} 2120 2560 0 0 {name=l205 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2820 0 0 {name=M26
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 2790 0 0 {name=l206 lab=m0_3}
C {lab_pin.sym} 80 2820 0 1 {name=l207 lab=preset0_b}
C {lab_pin.sym} 120 2850 0 0 {name=l208 lab=tap7}
C {lab_pin.sym} 120 2820 0 0 {name=l209 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2820 0 0 {name=M27
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 2790 0 0 {name=l210 lab=tap8}
C {lab_pin.sym} 480 2820 0 1 {name=l211 lab=preset0_b}
C {lab_pin.sym} 520 2850 0 0 {name=l212 lab=m0_4}
C {lab_pin.sym} 520 2820 0 0 {name=l213 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2820 0 0 {name=M28
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 2790 0 0 {name=l214 lab=m0_4}
C {lab_pin.sym} 880 2820 0 1 {name=l215 lab=preset0}
C {lab_pin.sym} 920 2850 0 0 {name=l216 lab=tap8}
C {lab_pin.sym} 920 2820 0 0 {name=l217 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2820 0 0 {name=M29
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 2790 0 0 {name=l218 lab=tap9}
C {lab_pin.sym} 1280 2820 0 1 {name=l219 lab=preset0}
C {lab_pin.sym} 1320 2850 0 0 {name=l220 lab=m0_4}
C {lab_pin.sym} 1320 2820 0 0 {name=l221 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 2820 0 0 {name=M30
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1720 2790 0 0 {name=l222 lab=m0_4}
C {lab_pin.sym} 1680 2820 0 1 {name=l223 lab=preset0_b}
C {lab_pin.sym} 1720 2850 0 0 {name=l224 lab=tap9}
C {lab_pin.sym} 1720 2820 0 0 {name=l225 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2820 0 0 {name=M31
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 2790 0 0 {name=l226 lab=tap10}
C {lab_pin.sym} 2080 2820 0 1 {name=l227 lab=preset0_b}
C {lab_pin.sym} 2120 2850 0 0 {name=l228 lab=m0_5}
C {lab_pin.sym} 2120 2820 0 0 {name=l229 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 3080 0 0 {name=M32
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 3050 0 0 {name=l230 lab=m0_5}
C {lab_pin.sym} 80 3080 0 1 {name=l231 lab=preset0}
C {lab_pin.sym} 120 3110 0 0 {name=l232 lab=tap10}
C {lab_pin.sym} 120 3080 0 0 {name=l233 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 3080 0 0 {name=M33
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 3050 0 0 {name=l234 lab=tap11}
C {lab_pin.sym} 480 3080 0 1 {name=l235 lab=preset0}
C {lab_pin.sym} 520 3110 0 0 {name=l236 lab=m0_5}
C {lab_pin.sym} 520 3080 0 0 {name=l237 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 3080 0 0 {name=M34
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 3050 0 0 {name=l238 lab=m0_5}
C {lab_pin.sym} 880 3080 0 1 {name=l239 lab=preset0_b}
C {lab_pin.sym} 920 3110 0 0 {name=l240 lab=tap11}
C {lab_pin.sym} 920 3080 0 0 {name=l241 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 3080 0 0 {name=M35
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 3050 0 0 {name=l242 lab=tap12}
C {lab_pin.sym} 1280 3080 0 1 {name=l243 lab=preset0_b}
C {lab_pin.sym} 1320 3110 0 0 {name=l244 lab=m0_6}
C {lab_pin.sym} 1320 3080 0 0 {name=l245 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 3080 0 0 {name=M36
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1720 3050 0 0 {name=l246 lab=m0_6}
C {lab_pin.sym} 1680 3080 0 1 {name=l247 lab=preset0}
C {lab_pin.sym} 1720 3110 0 0 {name=l248 lab=tap12}
C {lab_pin.sym} 1720 3080 0 0 {name=l249 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 3080 0 0 {name=M37
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 3050 0 0 {name=l250 lab=tap13}
C {lab_pin.sym} 2080 3080 0 1 {name=l251 lab=preset0}
C {lab_pin.sym} 2120 3110 0 0 {name=l252 lab=m0_6}
C {lab_pin.sym} 2120 3080 0 0 {name=l253 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 3340 0 0 {name=M38
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 3310 0 0 {name=l254 lab=m0_6}
C {lab_pin.sym} 80 3340 0 1 {name=l255 lab=preset0_b}
C {lab_pin.sym} 120 3370 0 0 {name=l256 lab=tap13}
C {lab_pin.sym} 120 3340 0 0 {name=l257 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 3340 0 0 {name=M39
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 3310 0 0 {name=l258 lab=tap14}
C {lab_pin.sym} 480 3340 0 1 {name=l259 lab=preset0_b}
C {lab_pin.sym} 520 3370 0 0 {name=l260 lab=m0_7}
C {lab_pin.sym} 520 3340 0 0 {name=l261 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 3340 0 0 {name=M40
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 3310 0 0 {name=l262 lab=m0_7}
C {lab_pin.sym} 880 3340 0 1 {name=l263 lab=preset0}
C {lab_pin.sym} 920 3370 0 0 {name=l264 lab=tap14}
C {lab_pin.sym} 920 3340 0 0 {name=l265 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 3340 0 0 {name=M41
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 3310 0 0 {name=l266 lab=tap15}
C {lab_pin.sym} 1280 3340 0 1 {name=l267 lab=preset0}
C {lab_pin.sym} 1320 3370 0 0 {name=l268 lab=m0_7}
C {lab_pin.sym} 1320 3340 0 0 {name=l269 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 3340 0 0 {name=M42
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1720 3310 0 0 {name=l270 lab=m0_7}
C {lab_pin.sym} 1680 3340 0 1 {name=l271 lab=preset0_b}
C {lab_pin.sym} 1720 3370 0 0 {name=l272 lab=tap15}
C {lab_pin.sym} 1720 3340 0 0 {name=l273 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 3340 0 0 {name=M43
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 3310 0 0 {name=l274 lab=m0_0}
C {lab_pin.sym} 2080 3340 0 1 {name=l275 lab=preset1_b}
C {lab_pin.sym} 2120 3370 0 0 {name=l276 lab=m1_0}
C {lab_pin.sym} 2120 3340 0 0 {name=l277 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 3600 0 0 {name=M44
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 3570 0 0 {name=l278 lab=m1_0}
C {lab_pin.sym} 80 3600 0 1 {name=l279 lab=preset1}
C {lab_pin.sym} 120 3630 0 0 {name=l280 lab=m0_0}
C {lab_pin.sym} 120 3600 0 0 {name=l281 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 3600 0 0 {name=M45
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 3570 0 0 {name=l282 lab=m0_1}
C {lab_pin.sym} 480 3600 0 1 {name=l283 lab=preset1}
C {lab_pin.sym} 520 3630 0 0 {name=l284 lab=m1_0}
C {lab_pin.sym} 520 3600 0 0 {name=l285 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 3600 0 0 {name=M46
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 3570 0 0 {name=l286 lab=m1_0}
C {lab_pin.sym} 880 3600 0 1 {name=l287 lab=preset1_b}
C {lab_pin.sym} 920 3630 0 0 {name=l288 lab=m0_1}
C {lab_pin.sym} 920 3600 0 0 {name=l289 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 3600 0 0 {name=M47
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 3570 0 0 {name=l290 lab=m0_2}
C {lab_pin.sym} 1280 3600 0 1 {name=l291 lab=preset1_b}
C {lab_pin.sym} 1320 3630 0 0 {name=l292 lab=m1_1}
C {lab_pin.sym} 1320 3600 0 0 {name=l293 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 3600 0 0 {name=M48
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1720 3570 0 0 {name=l294 lab=m1_1}
C {lab_pin.sym} 1680 3600 0 1 {name=l295 lab=preset1}
C {lab_pin.sym} 1720 3630 0 0 {name=l296 lab=m0_2}
C {lab_pin.sym} 1720 3600 0 0 {name=l297 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 3600 0 0 {name=M49
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 3570 0 0 {name=l298 lab=m0_3}
C {lab_pin.sym} 2080 3600 0 1 {name=l299 lab=preset1}
C {lab_pin.sym} 2120 3630 0 0 {name=l300 lab=m1_1}
C {lab_pin.sym} 2120 3600 0 0 {name=l301 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 3860 0 0 {name=M50
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 3830 0 0 {name=l302 lab=m1_1}
C {lab_pin.sym} 80 3860 0 1 {name=l303 lab=preset1_b}
C {lab_pin.sym} 120 3890 0 0 {name=l304 lab=m0_3}
C {lab_pin.sym} 120 3860 0 0 {name=l305 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 3860 0 0 {name=M51
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 3830 0 0 {name=l306 lab=m0_4}
C {lab_pin.sym} 480 3860 0 1 {name=l307 lab=preset1_b}
C {lab_pin.sym} 520 3890 0 0 {name=l308 lab=m1_2}
C {lab_pin.sym} 520 3860 0 0 {name=l309 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 3860 0 0 {name=M52
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 3830 0 0 {name=l310 lab=m1_2}
C {lab_pin.sym} 880 3860 0 1 {name=l311 lab=preset1}
C {lab_pin.sym} 920 3890 0 0 {name=l312 lab=m0_4}
C {lab_pin.sym} 920 3860 0 0 {name=l313 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 3860 0 0 {name=M53
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 3830 0 0 {name=l314 lab=m0_5}
C {lab_pin.sym} 1280 3860 0 1 {name=l315 lab=preset1}
C {lab_pin.sym} 1320 3890 0 0 {name=l316 lab=m1_2}
C {lab_pin.sym} 1320 3860 0 0 {name=l317 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 3860 0 0 {name=M54
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1720 3830 0 0 {name=l318 lab=m1_2}
C {lab_pin.sym} 1680 3860 0 1 {name=l319 lab=preset1_b}
C {lab_pin.sym} 1720 3890 0 0 {name=l320 lab=m0_5}
C {lab_pin.sym} 1720 3860 0 0 {name=l321 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 3860 0 0 {name=M55
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 3830 0 0 {name=l322 lab=m0_6}
C {lab_pin.sym} 2080 3860 0 1 {name=l323 lab=preset1_b}
C {lab_pin.sym} 2120 3890 0 0 {name=l324 lab=m1_3}
C {lab_pin.sym} 2120 3860 0 0 {name=l325 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 4120 0 0 {name=M56
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 4090 0 0 {name=l326 lab=m1_3}
C {lab_pin.sym} 80 4120 0 1 {name=l327 lab=preset1}
C {lab_pin.sym} 120 4150 0 0 {name=l328 lab=m0_6}
C {lab_pin.sym} 120 4120 0 0 {name=l329 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 4120 0 0 {name=M57
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 4090 0 0 {name=l330 lab=m0_7}
C {lab_pin.sym} 480 4120 0 1 {name=l331 lab=preset1}
C {lab_pin.sym} 520 4150 0 0 {name=l332 lab=m1_3}
C {lab_pin.sym} 520 4120 0 0 {name=l333 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 4120 0 0 {name=M58
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 4090 0 0 {name=l334 lab=m1_3}
C {lab_pin.sym} 880 4120 0 1 {name=l335 lab=preset1_b}
C {lab_pin.sym} 920 4150 0 0 {name=l336 lab=m0_7}
C {lab_pin.sym} 920 4120 0 0 {name=l337 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 4120 0 0 {name=M59
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 4090 0 0 {name=l338 lab=m1_0}
C {lab_pin.sym} 1280 4120 0 1 {name=l339 lab=preset2_b}
C {lab_pin.sym} 1320 4150 0 0 {name=l340 lab=m2_0}
C {lab_pin.sym} 1320 4120 0 0 {name=l341 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 4120 0 0 {name=M60
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1720 4090 0 0 {name=l342 lab=m2_0}
C {lab_pin.sym} 1680 4120 0 1 {name=l343 lab=preset2}
C {lab_pin.sym} 1720 4150 0 0 {name=l344 lab=m1_0}
C {lab_pin.sym} 1720 4120 0 0 {name=l345 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 4120 0 0 {name=M61
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 4090 0 0 {name=l346 lab=m1_1}
C {lab_pin.sym} 2080 4120 0 1 {name=l347 lab=preset2}
C {lab_pin.sym} 2120 4150 0 0 {name=l348 lab=m2_0}
C {lab_pin.sym} 2120 4120 0 0 {name=l349 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 4380 0 0 {name=M62
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 4350 0 0 {name=l350 lab=m2_0}
C {lab_pin.sym} 80 4380 0 1 {name=l351 lab=preset2_b}
C {lab_pin.sym} 120 4410 0 0 {name=l352 lab=m1_1}
C {lab_pin.sym} 120 4380 0 0 {name=l353 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 4380 0 0 {name=M63
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 4350 0 0 {name=l354 lab=m1_2}
C {lab_pin.sym} 480 4380 0 1 {name=l355 lab=preset2_b}
C {lab_pin.sym} 520 4410 0 0 {name=l356 lab=m2_1}
C {lab_pin.sym} 520 4380 0 0 {name=l357 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 4380 0 0 {name=M64
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 4350 0 0 {name=l358 lab=m2_1}
C {lab_pin.sym} 880 4380 0 1 {name=l359 lab=preset2}
C {lab_pin.sym} 920 4410 0 0 {name=l360 lab=m1_2}
C {lab_pin.sym} 920 4380 0 0 {name=l361 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 4380 0 0 {name=M65
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 4350 0 0 {name=l362 lab=m1_3}
C {lab_pin.sym} 1280 4380 0 1 {name=l363 lab=preset2}
C {lab_pin.sym} 1320 4410 0 0 {name=l364 lab=m2_1}
C {lab_pin.sym} 1320 4380 0 0 {name=l365 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 4380 0 0 {name=M66
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1720 4350 0 0 {name=l366 lab=m2_1}
C {lab_pin.sym} 1680 4380 0 1 {name=l367 lab=preset2_b}
C {lab_pin.sym} 1720 4410 0 0 {name=l368 lab=m1_3}
C {lab_pin.sym} 1720 4380 0 0 {name=l369 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 4380 0 0 {name=M67
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 4350 0 0 {name=l370 lab=m2_0}
C {lab_pin.sym} 2080 4380 0 1 {name=l371 lab=preset3_b}
C {lab_pin.sym} 2120 4410 0 0 {name=l372 lab=sel}
C {lab_pin.sym} 2120 4380 0 0 {name=l373 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 4640 0 0 {name=M68
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 4610 0 0 {name=l374 lab=sel}
C {lab_pin.sym} 80 4640 0 1 {name=l375 lab=preset3}
C {lab_pin.sym} 120 4670 0 0 {name=l376 lab=m2_0}
C {lab_pin.sym} 120 4640 0 0 {name=l377 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 4640 0 0 {name=M69
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 4610 0 0 {name=l378 lab=m2_1}
C {lab_pin.sym} 480 4640 0 1 {name=l379 lab=preset3}
C {lab_pin.sym} 520 4670 0 0 {name=l380 lab=sel}
C {lab_pin.sym} 520 4640 0 0 {name=l381 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 4640 0 0 {name=M70
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 4610 0 0 {name=l382 lab=sel}
C {lab_pin.sym} 880 4640 0 1 {name=l383 lab=preset3_b}
C {lab_pin.sym} 920 4670 0 0 {name=l384 lab=m2_1}
C {lab_pin.sym} 920 4640 0 0 {name=l385 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 4640 0 0 {name=M71
l=4u
w=40u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 4610 0 0 {name=l386 lab=vdd}
C {lab_pin.sym} 1280 4640 0 1 {name=l387 lab=pref}
C {lab_pin.sym} 1320 4670 0 0 {name=l388 lab=s71}
C {lab_pin.sym} 1320 4640 0 0 {name=l389 lab=vdd}
T {10 uA reference, low Vsg leaves the cascodes room at 1.14 V} 1340 4680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 4640 0 0 {name=M72
l=4u
w=40u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1720 4610 0 0 {name=l390 lab=vdd}
C {lab_pin.sym} 1680 4640 0 1 {name=l391 lab=pref}
C {lab_pin.sym} 1720 4670 0 0 {name=l392 lab=s72}
C {lab_pin.sym} 1720 4640 0 0 {name=l393 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 4640 0 0 {name=M73
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 4610 0 0 {name=l394 lab=nb}
C {lab_pin.sym} 2080 4640 0 1 {name=l395 lab=nb}
C {lab_pin.sym} 2120 4670 0 0 {name=l396 lab=vss}
C {lab_pin.sym} 2120 4640 0 0 {name=l397 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 4900 0 0 {name=M74
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 4870 0 0 {name=l398 lab=ct}
C {lab_pin.sym} 80 4900 0 1 {name=l399 lab=nb}
C {lab_pin.sym} 120 4930 0 0 {name=l400 lab=vss}
C {lab_pin.sym} 120 4900 0 0 {name=l401 lab=vss}
T {10 uA tail} 140 4940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 4900 0 0 {name=M75
l=1u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 4870 0 0 {name=l402 lab=ca}
C {lab_pin.sym} 480 4900 0 1 {name=l403 lab=vctrl}
C {lab_pin.sym} 520 4930 0 0 {name=l404 lab=ct}
C {lab_pin.sym} 520 4900 0 0 {name=l405 lab=vss}
T {wide pair for offset and input down to 0.4 V} 540 4940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 4900 0 0 {name=M76
l=1u
w=10u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 4870 0 0 {name=l406 lab=cb}
C {lab_pin.sym} 880 4900 0 1 {name=l407 lab=sel}
C {lab_pin.sym} 920 4930 0 0 {name=l408 lab=ct}
C {lab_pin.sym} 920 4900 0 0 {name=l409 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 4900 0 0 {name=M77
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 4870 0 0 {name=l410 lab=vdd}
C {lab_pin.sym} 1280 4900 0 1 {name=l411 lab=ca}
C {lab_pin.sym} 1320 4930 0 0 {name=l412 lab=ca}
C {lab_pin.sym} 1320 4900 0 0 {name=l413 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 4900 0 0 {name=M78
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1720 4870 0 0 {name=l414 lab=vdd}
C {lab_pin.sym} 1680 4900 0 1 {name=l415 lab=ca}
C {lab_pin.sym} 1720 4930 0 0 {name=l416 lab=cb}
C {lab_pin.sym} 1720 4900 0 0 {name=l417 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 4900 0 0 {name=M79
l=1u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2120 4870 0 0 {name=l418 lab=vdd}
C {lab_pin.sym} 2080 4900 0 1 {name=l419 lab=cb}
C {lab_pin.sym} 2120 4930 0 0 {name=l420 lab=cc}
C {lab_pin.sym} 2120 4900 0 0 {name=l421 lab=vdd}
T {twice the load, no systematic offset} 2140 4940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 5160 0 0 {name=M80
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 5130 0 0 {name=l422 lab=cc}
C {lab_pin.sym} 80 5160 0 1 {name=l423 lab=nb}
C {lab_pin.sym} 120 5190 0 0 {name=l424 lab=vss}
C {lab_pin.sym} 120 5160 0 0 {name=l425 lab=vss}
T {10 uA} 140 5200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 5160 0 0 {name=M81
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 5130 0 0 {name=l426 lab=vdd}
C {lab_pin.sym} 480 5160 0 1 {name=l427 lab=cc}
C {lab_pin.sym} 520 5190 0 0 {name=l428 lab=cmp_out}
C {lab_pin.sym} 520 5160 0 0 {name=l429 lab=vdd}
T {output inverter} 540 5200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 5160 0 0 {name=M82
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 5130 0 0 {name=l430 lab=cmp_out}
C {lab_pin.sym} 880 5160 0 1 {name=l431 lab=cc}
C {lab_pin.sym} 920 5190 0 0 {name=l432 lab=vss}
C {lab_pin.sym} 920 5160 0 0 {name=l433 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 5160 0 0 {name=M83
l=1u
w=4u
ng=1
m=10
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 5130 0 0 {name=l434 lab=bt}
C {lab_pin.sym} 1280 5160 0 1 {name=l435 lab=nb}
C {lab_pin.sym} 1320 5190 0 0 {name=l436 lab=vss}
C {lab_pin.sym} 1320 5160 0 0 {name=l437 lab=vss}
T {100 uA slews the 71.8 pF filter at 1.4 V/us} 1340 5200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 5160 0 0 {name=M84
l=4u
w=80u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1720 5130 0 0 {name=l438 lab=ba}
C {lab_pin.sym} 1680 5160 0 1 {name=l439 lab=sel}
C {lab_pin.sym} 1720 5190 0 0 {name=l440 lab=bt}
C {lab_pin.sym} 1720 5160 0 0 {name=l441 lab=vss}
T {long pair, its drains sit 0.4 V apart} 1740 5200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 5160 0 0 {name=M85
l=4u
w=80u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 5130 0 0 {name=l442 lab=bout}
C {lab_pin.sym} 2080 5160 0 1 {name=l443 lab=bout}
C {lab_pin.sym} 2120 5190 0 0 {name=l444 lab=bt}
C {lab_pin.sym} 2120 5160 0 0 {name=l445 lab=vss}
T {follower, loop closed before the hold gate} 2140 5200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 5420 0 0 {name=M86
l=2u
w=80u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 5390 0 0 {name=l446 lab=vdd}
C {lab_pin.sym} 80 5420 0 1 {name=l447 lab=ba}
C {lab_pin.sym} 120 5450 0 0 {name=l448 lab=ba}
C {lab_pin.sym} 120 5420 0 0 {name=l449 lab=vdd}
T {long loads for gain} 140 5460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 5420 0 0 {name=M87
l=2u
w=80u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 5390 0 0 {name=l450 lab=vdd}
C {lab_pin.sym} 480 5420 0 1 {name=l451 lab=ba}
C {lab_pin.sym} 520 5450 0 0 {name=l452 lab=bout}
C {lab_pin.sym} 520 5420 0 0 {name=l453 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 5420 0 0 {name=M88
l=0.13u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 5390 0 0 {name=l454 lab=bout}
C {lab_pin.sym} 880 5420 0 1 {name=l455 lab=hold}
C {lab_pin.sym} 920 5450 0 0 {name=l456 lab=vctrl}
C {lab_pin.sym} 920 5420 0 0 {name=l457 lab=vss}
T {about 150 Ohm into the 71.8 pF filter} 940 5460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 5420 0 0 {name=M89
l=0.13u
w=40u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 5390 0 0 {name=l458 lab=vctrl}
C {lab_pin.sym} 1280 5420 0 1 {name=l459 lab=hold_b}
C {lab_pin.sym} 1320 5450 0 0 {name=l460 lab=bout}
C {lab_pin.sym} 1320 5420 0 0 {name=l461 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 1700 5420 0 0 {name=C2
model=cparasitic
C=30f
spiceprefix=X
}
C {lab_pin.sym} 1700 5390 0 0 {name=l462 lab=vctrl}
C {lab_pin.sym} 1700 5450 0 0 {name=l463 lab=vss}
T {estimated wire loads} 1740 5460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 5420 0 0 {name=C3
model=cparasitic
C=20f
spiceprefix=X
}
C {lab_pin.sym} 2100 5390 0 0 {name=l464 lab=sel}
C {lab_pin.sym} 2100 5450 0 0 {name=l465 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 100 5680 0 0 {name=C4
model=cparasitic
C=20f
spiceprefix=X
}
C {lab_pin.sym} 100 5650 0 0 {name=l466 lab=bout}
C {lab_pin.sym} 100 5710 0 0 {name=l467 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 5680 0 0 {name=C5
model=cparasitic
C=20f
spiceprefix=X
}
C {lab_pin.sym} 500 5650 0 0 {name=l468 lab=vmid}
C {lab_pin.sym} 500 5710 0 0 {name=l469 lab=vss}
