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
w=14.4u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 220 -430 0 0 {name=l40 lab=vcc}
C {lab_pin.sym} 180 -400 0 0 {name=l41 lab=pb}
C {lab_pin.sym} 220 -370 0 0 {name=l42 lab=nd}
C {lab_pin.sym} 220 -400 0 0 {name=l43 lab=vcc}
T {22.5 uA into the nmos reference, so that the ring tails carry their design current} 230 -360 0 0 0.2 0.2 {}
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
T {12 units of 1.875 uA} 490 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 -400 0 0 {name=MM0
l=2u
w=23u
ng=23
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 740 -430 0 0 {name=l301 lab=pdm}
C {lab_pin.sym} 700 -400 0 0 {name=l302 lab=nd}
C {lab_pin.sym} 740 -370 0 0 {name=l303 lab=vss}
C {lab_pin.sym} 740 -400 0 0 {name=l304 lab=vss}
T {fixed main share, 23 units, source at vss as the reference} 750 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -1200 0 0 {name=MB0
l=2u
w=2u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 220 -1230 0 0 {name=l305 lab=d0}
C {lab_pin.sym} 180 -1200 0 0 {name=l306 lab=nd}
C {lab_pin.sym} 220 -1170 0 0 {name=l307 lab=vss}
C {lab_pin.sym} 220 -1200 0 0 {name=l308 lab=vss}
T {bit 0, 2 units, always on} 230 -1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 -1200 0 0 {name=MS0M
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 480 -1230 0 0 {name=l309 lab=pdm}
C {lab_pin.sym} 440 -1200 0 0 {name=l310 lab=lsb0}
C {lab_pin.sym} 480 -1170 0 0 {name=l311 lab=d0}
C {lab_pin.sym} 480 -1200 0 0 {name=l312 lab=vss}
T {steers the bit at its drain} 490 -1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 -1200 0 0 {name=MS0I
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 740 -1230 0 0 {name=l313 lab=pdi}
C {lab_pin.sym} 700 -1200 0 0 {name=l314 lab=ls0}
C {lab_pin.sym} 740 -1170 0 0 {name=l315 lab=d0}
C {lab_pin.sym} 740 -1200 0 0 {name=l316 lab=vss}
T {gate at vcc or vss, so vdd sets no unit current} 750 -1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 -1200 0 0 {name=MLN0
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1000 -1230 0 0 {name=l317 lab=lsb0}
C {lab_pin.sym} 960 -1200 0 0 {name=l318 lab=band0}
C {lab_pin.sym} 1000 -1170 0 0 {name=l319 lab=vss}
C {lab_pin.sym} 1000 -1200 0 0 {name=l320 lab=vss}
T {bit to vcc levels} 1010 -1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 -1200 0 0 {name=MLP0
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1260 -1230 0 0 {name=l321 lab=vcc}
C {lab_pin.sym} 1220 -1200 0 0 {name=l322 lab=ls0}
C {lab_pin.sym} 1260 -1170 0 0 {name=l323 lab=lsb0}
C {lab_pin.sym} 1260 -1200 0 0 {name=l324 lab=vcc}
T {weak, so the nmos wins at vdd 1.14 V} 1270 -1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -1200 0 0 {name=MLNB0
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1520 -1230 0 0 {name=l325 lab=ls0}
C {lab_pin.sym} 1480 -1200 0 0 {name=l326 lab=bandb0}
C {lab_pin.sym} 1520 -1170 0 0 {name=l327 lab=vss}
C {lab_pin.sym} 1520 -1200 0 0 {name=l328 lab=vss}
T {complement side, as MLN0} 1530 -1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 -1200 0 0 {name=MLPB0
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1780 -1230 0 0 {name=l329 lab=vcc}
C {lab_pin.sym} 1740 -1200 0 0 {name=l330 lab=lsb0}
C {lab_pin.sym} 1780 -1170 0 0 {name=l331 lab=ls0}
C {lab_pin.sym} 1780 -1200 0 0 {name=l332 lab=vcc}
T {complement side, as MLP0} 1790 -1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -1400 0 0 {name=MB1
l=2u
w=4u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 220 -1430 0 0 {name=l333 lab=d1}
C {lab_pin.sym} 180 -1400 0 0 {name=l334 lab=nd}
C {lab_pin.sym} 220 -1370 0 0 {name=l335 lab=vss}
C {lab_pin.sym} 220 -1400 0 0 {name=l336 lab=vss}
T {bit 1, 4 units, always on} 230 -1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 -1400 0 0 {name=MS1M
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 480 -1430 0 0 {name=l337 lab=pdm}
C {lab_pin.sym} 440 -1400 0 0 {name=l338 lab=lsb1}
C {lab_pin.sym} 480 -1370 0 0 {name=l339 lab=d1}
C {lab_pin.sym} 480 -1400 0 0 {name=l340 lab=vss}
T {4 um, 1 um of switch a unit} 490 -1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 -1400 0 0 {name=MS1I
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 740 -1430 0 0 {name=l341 lab=pdi}
C {lab_pin.sym} 700 -1400 0 0 {name=l342 lab=ls1}
C {lab_pin.sym} 740 -1370 0 0 {name=l343 lab=d1}
C {lab_pin.sym} 740 -1400 0 0 {name=l344 lab=vss}
T {4 um, as MS1M} 750 -1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 -1400 0 0 {name=MLN1
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1000 -1430 0 0 {name=l345 lab=lsb1}
C {lab_pin.sym} 960 -1400 0 0 {name=l346 lab=band1}
C {lab_pin.sym} 1000 -1370 0 0 {name=l347 lab=vss}
C {lab_pin.sym} 1000 -1400 0 0 {name=l348 lab=vss}
T {as MLN0} 1010 -1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 -1400 0 0 {name=MLP1
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1260 -1430 0 0 {name=l349 lab=vcc}
C {lab_pin.sym} 1220 -1400 0 0 {name=l350 lab=ls1}
C {lab_pin.sym} 1260 -1370 0 0 {name=l351 lab=lsb1}
C {lab_pin.sym} 1260 -1400 0 0 {name=l352 lab=vcc}
T {as MLP0} 1270 -1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -1400 0 0 {name=MLNB1
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1520 -1430 0 0 {name=l353 lab=ls1}
C {lab_pin.sym} 1480 -1400 0 0 {name=l354 lab=bandb1}
C {lab_pin.sym} 1520 -1370 0 0 {name=l355 lab=vss}
C {lab_pin.sym} 1520 -1400 0 0 {name=l356 lab=vss}
T {complement side, as MLN1} 1530 -1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 -1400 0 0 {name=MLPB1
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1780 -1430 0 0 {name=l357 lab=vcc}
C {lab_pin.sym} 1740 -1400 0 0 {name=l358 lab=lsb1}
C {lab_pin.sym} 1780 -1370 0 0 {name=l359 lab=ls1}
C {lab_pin.sym} 1780 -1400 0 0 {name=l360 lab=vcc}
T {complement side, as MLP1} 1790 -1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -1600 0 0 {name=MB2
l=2u
w=8u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 220 -1630 0 0 {name=l361 lab=d2}
C {lab_pin.sym} 180 -1600 0 0 {name=l362 lab=nd}
C {lab_pin.sym} 220 -1570 0 0 {name=l363 lab=vss}
C {lab_pin.sym} 220 -1600 0 0 {name=l364 lab=vss}
T {bit 2, 8 units, always on} 230 -1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 -1600 0 0 {name=MS2M
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 480 -1630 0 0 {name=l365 lab=pdm}
C {lab_pin.sym} 440 -1600 0 0 {name=l366 lab=lsb2}
C {lab_pin.sym} 480 -1570 0 0 {name=l367 lab=d2}
C {lab_pin.sym} 480 -1600 0 0 {name=l368 lab=vss}
T {8 um, 1 um of switch a unit} 490 -1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 -1600 0 0 {name=MS2I
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 740 -1630 0 0 {name=l369 lab=pdi}
C {lab_pin.sym} 700 -1600 0 0 {name=l370 lab=ls2}
C {lab_pin.sym} 740 -1570 0 0 {name=l371 lab=d2}
C {lab_pin.sym} 740 -1600 0 0 {name=l372 lab=vss}
T {8 um, as MS2M} 750 -1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 -1600 0 0 {name=MLN2
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1000 -1630 0 0 {name=l373 lab=lsb2}
C {lab_pin.sym} 960 -1600 0 0 {name=l374 lab=band2}
C {lab_pin.sym} 1000 -1570 0 0 {name=l375 lab=vss}
C {lab_pin.sym} 1000 -1600 0 0 {name=l376 lab=vss}
T {as MLN0} 1010 -1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 -1600 0 0 {name=MLP2
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1260 -1630 0 0 {name=l377 lab=vcc}
C {lab_pin.sym} 1220 -1600 0 0 {name=l378 lab=ls2}
C {lab_pin.sym} 1260 -1570 0 0 {name=l379 lab=lsb2}
C {lab_pin.sym} 1260 -1600 0 0 {name=l380 lab=vcc}
T {as MLP0} 1270 -1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -1600 0 0 {name=MLNB2
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1520 -1630 0 0 {name=l381 lab=ls2}
C {lab_pin.sym} 1480 -1600 0 0 {name=l382 lab=bandb2}
C {lab_pin.sym} 1520 -1570 0 0 {name=l383 lab=vss}
C {lab_pin.sym} 1520 -1600 0 0 {name=l384 lab=vss}
T {complement side, as MLN2} 1530 -1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 -1600 0 0 {name=MLPB2
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1780 -1630 0 0 {name=l385 lab=vcc}
C {lab_pin.sym} 1740 -1600 0 0 {name=l386 lab=lsb2}
C {lab_pin.sym} 1780 -1570 0 0 {name=l387 lab=ls2}
C {lab_pin.sym} 1780 -1600 0 0 {name=l388 lab=vcc}
T {complement side, as MLP2} 1790 -1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -1800 0 0 {name=MB3
l=2u
w=16u
ng=16
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 220 -1830 0 0 {name=l389 lab=d3}
C {lab_pin.sym} 180 -1800 0 0 {name=l390 lab=nd}
C {lab_pin.sym} 220 -1770 0 0 {name=l391 lab=vss}
C {lab_pin.sym} 220 -1800 0 0 {name=l392 lab=vss}
T {bit 3, 16 units, always on} 230 -1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 -1800 0 0 {name=MS3M
l=0.45u
w=16u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 480 -1830 0 0 {name=l393 lab=pdm}
C {lab_pin.sym} 440 -1800 0 0 {name=l394 lab=lsb3}
C {lab_pin.sym} 480 -1770 0 0 {name=l395 lab=d3}
C {lab_pin.sym} 480 -1800 0 0 {name=l396 lab=vss}
T {16 um, 1 um of switch a unit} 490 -1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 -1800 0 0 {name=MS3I
l=0.45u
w=16u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 740 -1830 0 0 {name=l397 lab=pdi}
C {lab_pin.sym} 700 -1800 0 0 {name=l398 lab=ls3}
C {lab_pin.sym} 740 -1770 0 0 {name=l399 lab=d3}
C {lab_pin.sym} 740 -1800 0 0 {name=l400 lab=vss}
T {16 um, as MS3M} 750 -1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 -1800 0 0 {name=MLN3
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1000 -1830 0 0 {name=l401 lab=lsb3}
C {lab_pin.sym} 960 -1800 0 0 {name=l402 lab=band3}
C {lab_pin.sym} 1000 -1770 0 0 {name=l403 lab=vss}
C {lab_pin.sym} 1000 -1800 0 0 {name=l404 lab=vss}
T {as MLN0} 1010 -1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 -1800 0 0 {name=MLP3
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1260 -1830 0 0 {name=l405 lab=vcc}
C {lab_pin.sym} 1220 -1800 0 0 {name=l406 lab=ls3}
C {lab_pin.sym} 1260 -1770 0 0 {name=l407 lab=lsb3}
C {lab_pin.sym} 1260 -1800 0 0 {name=l408 lab=vcc}
T {as MLP0} 1270 -1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -1800 0 0 {name=MLNB3
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 1520 -1830 0 0 {name=l409 lab=ls3}
C {lab_pin.sym} 1480 -1800 0 0 {name=l410 lab=bandb3}
C {lab_pin.sym} 1520 -1770 0 0 {name=l411 lab=vss}
C {lab_pin.sym} 1520 -1800 0 0 {name=l412 lab=vss}
T {complement side, as MLN3} 1530 -1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 -1800 0 0 {name=MLPB3
l=2u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1780 -1830 0 0 {name=l413 lab=vcc}
C {lab_pin.sym} 1740 -1800 0 0 {name=l414 lab=lsb3}
C {lab_pin.sym} 1780 -1770 0 0 {name=l415 lab=ls3}
C {lab_pin.sym} 1780 -1800 0 0 {name=l416 lab=vcc}
T {complement side, as MLP3} 1790 -1760 0 0 0.2 0.2 {}
T {temperature term: steers up to 6.25 uA PTAT from main to interp, because the ring slows when hot} 200 -2090 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -2000 0 0 {name=MPT
l=1u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 220 -2030 0 0 {name=l417 lab=vcc}
C {lab_pin.sym} 180 -2000 0 0 {name=l418 lab=pb}
C {lab_pin.sym} 220 -1970 0 0 {name=l419 lab=tt}
C {lab_pin.sym} 220 -2000 0 0 {name=l420 lab=vcc}
T {tail, 6.25 uA PTAT} 230 -1960 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 460 -2000 0 0 {name=RTC
w=0.5e-6
l=58e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 460 -2030 0 0 {name=l421 lab=tt}
C {lab_pin.sym} 460 -1970 0 0 {name=l422 lab=tc}
T {30 kOhm, so the pair steers over about 50 K below its balance} 490 -1960 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 -2000 0 0 {name=RTP
w=0.5e-6
l=58e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 720 -2030 0 0 {name=l423 lab=tt}
C {lab_pin.sym} 720 -1970 0 0 {name=l424 lab=tp}
T {as RTC} 750 -1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 -2000 0 0 {name=MTC
l=1u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1000 -2030 0 0 {name=l425 lab=tc}
C {lab_pin.sym} 960 -2000 0 0 {name=l426 lab=vc}
C {lab_pin.sym} 1000 -1970 0 0 {name=l427 lab=nfi}
C {lab_pin.sym} 1000 -2000 0 0 {name=l428 lab=tc}
T {Vbe side, to interp as it falls; 8 um in weak inversion, so the degeneration sets the gain} 1010 -1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 -2000 0 0 {name=MTP
l=1u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1260 -2030 0 0 {name=l429 lab=tp}
C {lab_pin.sym} 1220 -2000 0 0 {name=l430 lab=vp}
C {lab_pin.sym} 1260 -1970 0 0 {name=l431 lab=nfm}
C {lab_pin.sym} 1260 -2000 0 0 {name=l432 lab=tp}
T {PTAT side, to main, as MTC} 1270 -1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -2000 0 0 {name=MPC
l=1u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 1520 -2030 0 0 {name=l433 lab=vcc}
C {lab_pin.sym} 1480 -2000 0 0 {name=l434 lab=pb}
C {lab_pin.sym} 1520 -1970 0 0 {name=l435 lab=vc}
C {lab_pin.sym} 1520 -2000 0 0 {name=l436 lab=vcc}
T {6.25 uA into the npn} 1530 -1960 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1760 -2000 0 0 {name=QC
model=npn13G2
spiceprefix=X
Nx=1}
C {lab_pin.sym} 1780 -2030 0 0 {name=l437 lab=vc}
C {lab_pin.sym} 1740 -2000 0 0 {name=l438 lab=vc}
C {lab_pin.sym} 1780 -1970 0 0 {name=l439 lab=vss}
C {lab_pin.sym} 1780 -2000 0 0 {name=l440 lab=vss}
T {Vbe of one emitter, falling as the ring warms} 1790 -1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2020 -2000 0 0 {name=MPP
l=1u
w=8u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {lab_pin.sym} 2040 -2030 0 0 {name=l441 lab=vcc}
C {lab_pin.sym} 2000 -2000 0 0 {name=l442 lab=pb}
C {lab_pin.sym} 2040 -1970 0 0 {name=l443 lab=vp}
C {lab_pin.sym} 2040 -2000 0 0 {name=l444 lab=vcc}
T {12.5 uA PTAT} 2050 -1960 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2280 -2000 0 0 {name=RP
w=0.5e-6
l=70e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2280 -2030 0 0 {name=l445 lab=vp}
C {lab_pin.sym} 2280 -1970 0 0 {name=l446 lab=vss}
T {36 kOhm, equal to the Vbe near 125 C, so the pair is balanced hot and steers to main as it cools} 2310 -1960 0 0 0.2 0.2 {}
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
