v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=node}
C {iopin.sym} -600 -430 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -460 0 0 {name=p3 lab=band[7]}
C {ipin.sym} -600 -490 0 0 {name=p4 lab=band[6]}
C {ipin.sym} -600 -520 0 0 {name=p5 lab=band[5]}
C {ipin.sym} -600 -550 0 0 {name=p6 lab=band[4]}
C {ipin.sym} -600 -580 0 0 {name=p7 lab=band[3]}
C {ipin.sym} -600 -610 0 0 {name=p8 lab=band[2]}
C {ipin.sym} -600 -640 0 0 {name=p9 lab=band[1]}
C {ipin.sym} -600 -670 0 0 {name=p10 lab=band[0]}
T {Binary switched capacitors: code 0 leaves every capacitor floating} 0 0 0 0 0.25 0.25 {}
C {nc_cap.sym} 0 160 0 0 {name=Cfix value=\{5f*cfac\}}
C {lab_pin.sym} 0 130 0 0 {name=l1 lab=node}
C {lab_pin.sym} 0 190 0 0 {name=l2 lab=vss}
T {fixed load: keeps the band step under 1.5% at ss} 70 195 0 0 0.15 0.15 {}
C {nc_cap.sym} 0 320 0 0 {name=Cb0 value=\{1.07f*cfac\}}
C {lab_pin.sym} 0 290 0 0 {name=l3 lab=node}
C {lab_pin.sym} 0 350 0 0 {name=l4 lab=b0}
T {sized so on minus off capacitance is binary} 70 355 0 0 0.15 0.15 {}
C {nc_nfet.sym} 420 320 0 0 {name=Nb0 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 290 0 0 {name=l5 lab=b0}
C {lab_pin.sym} 400 320 0 0 {name=l6 lab=band[0]}
C {lab_pin.sym} 440 350 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 440 320 0 0 {name=l8 lab=vss}
T {1 fins: same RC per bit, ron*C well under the edge time} 490 355 0 0 0.15 0.15 {}
C {nc_cap.sym} 840 320 0 0 {name=Cw1 value=\{0.15f*cfac\}}
C {lab_pin.sym} 840 290 0 0 {name=l9 lab=b0}
C {lab_pin.sym} 840 350 0 0 {name=l10 lab=vss}
C {nc_cap.sym} 0 480 0 0 {name=Cb1 value=\{2.26f*cfac\}}
C {lab_pin.sym} 0 450 0 0 {name=l11 lab=node}
C {lab_pin.sym} 0 510 0 0 {name=l12 lab=b1}
T {sized so on minus off capacitance is binary} 70 515 0 0 0.15 0.15 {}
C {nc_nfet.sym} 420 480 0 0 {name=Nb1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 440 450 0 0 {name=l13 lab=b1}
C {lab_pin.sym} 400 480 0 0 {name=l14 lab=band[1]}
C {lab_pin.sym} 440 510 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 440 480 0 0 {name=l16 lab=vss}
T {2 fins: same RC per bit, ron*C well under the edge time} 490 515 0 0 0.15 0.15 {}
C {nc_cap.sym} 840 480 0 0 {name=Cw2 value=\{0.15f*cfac\}}
C {lab_pin.sym} 840 450 0 0 {name=l17 lab=b1}
C {lab_pin.sym} 840 510 0 0 {name=l18 lab=vss}
C {nc_cap.sym} 0 640 0 0 {name=Cb2 value=\{4.52f*cfac\}}
C {lab_pin.sym} 0 610 0 0 {name=l19 lab=node}
C {lab_pin.sym} 0 670 0 0 {name=l20 lab=b2}
T {sized so on minus off capacitance is binary} 70 675 0 0 0.15 0.15 {}
C {nc_nfet.sym} 420 640 0 0 {name=Nb2 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 440 610 0 0 {name=l21 lab=b2}
C {lab_pin.sym} 400 640 0 0 {name=l22 lab=band[2]}
C {lab_pin.sym} 440 670 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 440 640 0 0 {name=l24 lab=vss}
T {4 fins: same RC per bit, ron*C well under the edge time} 490 675 0 0 0.15 0.15 {}
C {nc_cap.sym} 840 640 0 0 {name=Cw3 value=\{0.15f*cfac\}}
C {lab_pin.sym} 840 610 0 0 {name=l25 lab=b2}
C {lab_pin.sym} 840 670 0 0 {name=l26 lab=vss}
C {nc_cap.sym} 0 800 0 0 {name=Cb3 value=\{8.89f*cfac\}}
C {lab_pin.sym} 0 770 0 0 {name=l27 lab=node}
C {lab_pin.sym} 0 830 0 0 {name=l28 lab=b3}
T {weight 8} 70 835 0 0 0.15 0.15 {}
C {nc_nfet.sym} 420 800 0 0 {name=Nb3 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 440 770 0 0 {name=l29 lab=b3}
C {lab_pin.sym} 400 800 0 0 {name=l30 lab=band[3]}
C {lab_pin.sym} 440 830 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 440 800 0 0 {name=l32 lab=vss}
T {8 fins: same RC per bit, ron*C well under the edge time} 490 835 0 0 0.15 0.15 {}
C {nc_cap.sym} 840 800 0 0 {name=Cw4 value=\{0.15f*cfac\}}
C {lab_pin.sym} 840 770 0 0 {name=l33 lab=b3}
C {lab_pin.sym} 840 830 0 0 {name=l34 lab=vss}
C {nc_cap.sym} 0 960 0 0 {name=Cb4 value=\{17.6f*cfac\}}
C {lab_pin.sym} 0 930 0 0 {name=l35 lab=node}
C {lab_pin.sym} 0 990 0 0 {name=l36 lab=b4}
T {weight 16} 70 995 0 0 0.15 0.15 {}
C {nc_nfet.sym} 420 960 0 0 {name=Nb4 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 440 930 0 0 {name=l37 lab=b4}
C {lab_pin.sym} 400 960 0 0 {name=l38 lab=band[4]}
C {lab_pin.sym} 440 990 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 440 960 0 0 {name=l40 lab=vss}
T {16 fins: same RC per bit, ron*C well under the edge time} 490 995 0 0 0.15 0.15 {}
C {nc_cap.sym} 840 960 0 0 {name=Cw5 value=\{0.15f*cfac\}}
C {lab_pin.sym} 840 930 0 0 {name=l41 lab=b4}
C {lab_pin.sym} 840 990 0 0 {name=l42 lab=vss}
C {nc_cap.sym} 0 1120 0 0 {name=Cb5 value=\{35.1f*cfac\}}
C {lab_pin.sym} 0 1090 0 0 {name=l43 lab=node}
C {lab_pin.sym} 0 1150 0 0 {name=l44 lab=b5}
T {weight 32} 70 1155 0 0 0.15 0.15 {}
C {nc_nfet.sym} 420 1120 0 0 {name=Nb5 model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 440 1090 0 0 {name=l45 lab=b5}
C {lab_pin.sym} 400 1120 0 0 {name=l46 lab=band[5]}
C {lab_pin.sym} 440 1150 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 440 1120 0 0 {name=l48 lab=vss}
T {32 fins: same RC per bit, ron*C well under the edge time} 490 1155 0 0 0.15 0.15 {}
C {nc_cap.sym} 840 1120 0 0 {name=Cw6 value=\{0.15f*cfac\}}
C {lab_pin.sym} 840 1090 0 0 {name=l49 lab=b5}
C {lab_pin.sym} 840 1150 0 0 {name=l50 lab=vss}
C {nc_cap.sym} 0 1280 0 0 {name=Cb6 value=\{70.0f*cfac\}}
C {lab_pin.sym} 0 1250 0 0 {name=l51 lab=node}
C {lab_pin.sym} 0 1310 0 0 {name=l52 lab=b6}
T {weight 64} 70 1315 0 0 0.15 0.15 {}
C {nc_nfet.sym} 420 1280 0 0 {name=Nb6 model=nmos_lvt l=20n nfin=64}
C {lab_pin.sym} 440 1250 0 0 {name=l53 lab=b6}
C {lab_pin.sym} 400 1280 0 0 {name=l54 lab=band[6]}
C {lab_pin.sym} 440 1310 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 440 1280 0 0 {name=l56 lab=vss}
T {64 fins: same RC per bit, ron*C well under the edge time} 490 1315 0 0 0.15 0.15 {}
C {nc_cap.sym} 840 1280 0 0 {name=Cw7 value=\{0.15f*cfac\}}
C {lab_pin.sym} 840 1250 0 0 {name=l57 lab=b6}
C {lab_pin.sym} 840 1310 0 0 {name=l58 lab=vss}
C {nc_cap.sym} 0 1440 0 0 {name=Cb7 value=\{140f*cfac\}}
C {lab_pin.sym} 0 1410 0 0 {name=l59 lab=node}
C {lab_pin.sym} 0 1470 0 0 {name=l60 lab=b7}
T {weight 128} 70 1475 0 0 0.15 0.15 {}
C {nc_nfet.sym} 420 1440 0 0 {name=Nb7 model=nmos_lvt l=20n nfin=128}
C {lab_pin.sym} 440 1410 0 0 {name=l61 lab=b7}
C {lab_pin.sym} 400 1440 0 0 {name=l62 lab=band[7]}
C {lab_pin.sym} 440 1470 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 440 1440 0 0 {name=l64 lab=vss}
T {128 fins: same RC per bit, ron*C well under the edge time} 490 1475 0 0 0.15 0.15 {}
C {nc_cap.sym} 840 1440 0 0 {name=Cw8 value=\{0.15f*cfac\}}
C {lab_pin.sym} 840 1410 0 0 {name=l65 lab=b7}
C {lab_pin.sym} 840 1470 0 0 {name=l66 lab=vss}
