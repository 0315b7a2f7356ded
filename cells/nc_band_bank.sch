v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=node}
C {iopin.sym} -600 -430 0 0 {name=p2 lab=vdd}
C {iopin.sym} -600 -460 0 0 {name=p3 lab=vss}
C {ipin.sym} -600 -490 0 0 {name=p4 lab=band[7]}
C {ipin.sym} -600 -520 0 0 {name=p5 lab=band[6]}
C {ipin.sym} -600 -550 0 0 {name=p6 lab=band[5]}
C {ipin.sym} -600 -580 0 0 {name=p7 lab=band[4]}
C {ipin.sym} -600 -610 0 0 {name=p8 lab=band[3]}
C {ipin.sym} -600 -640 0 0 {name=p9 lab=band[2]}
C {ipin.sym} -600 -670 0 0 {name=p10 lab=band[1]}
C {ipin.sym} -600 -700 0 0 {name=p11 lab=band[0]}
T {Binary switched capacitors, code 0 fastest. A PMOS ties the plate of an off capacitor to the node} 0 0 0 0 0.25 0.25 {}
C {nc_cap.sym} 0 160 0 0 {name=Cfix value=\{5f*cfac\}}
C {lab_pin.sym} 0 130 0 0 {name=l1 lab=node}
C {lab_pin.sym} 0 190 0 0 {name=l2 lab=vss}
T {fixed load: with the ring's own load, sets the top of the range} 70 195 0 0 0.15 0.15 {}
C {nc_cap.sym} 0 320 0 0 {name=Cb0 value=\{1.07f*cfac\}}
C {lab_pin.sym} 0 290 0 0 {name=l3 lab=node}
C {lab_pin.sym} 0 350 0 0 {name=l4 lab=b0}
T {on minus off binary} 70 355 0 0 0.15 0.15 {}
C {nc_nfet.sym} 420 320 0 0 {name=Nb0 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 290 0 0 {name=l5 lab=b0}
C {lab_pin.sym} 400 320 0 0 {name=l6 lab=band[0]}
C {lab_pin.sym} 440 350 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 440 320 0 0 {name=l8 lab=vss}
T {1 fin: equal RC per bit, well under an edge} 490 355 0 0 0.15 0.15 {}
C {nc_pfet.sym} 840 320 0 0 {name=Np0 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 290 0 0 {name=l9 lab=node}
C {lab_pin.sym} 820 320 0 0 {name=l10 lab=band[0]}
C {lab_pin.sym} 860 350 0 0 {name=l11 lab=b0}
C {lab_pin.sym} 860 320 0 0 {name=l12 lab=vdd}
T {1 fin: one per 8 fF, plate reaches the node in a few cycles} 910 355 0 0 0.15 0.15 {}
C {nc_cap.sym} 1260 320 0 0 {name=Cw1 value=\{0.15f*cfac\}}
C {lab_pin.sym} 1260 290 0 0 {name=l13 lab=b0}
C {lab_pin.sym} 1260 350 0 0 {name=l14 lab=vss}
C {nc_cap.sym} 0 480 0 0 {name=Cb1 value=\{2.26f*cfac\}}
C {lab_pin.sym} 0 450 0 0 {name=l15 lab=node}
C {lab_pin.sym} 0 510 0 0 {name=l16 lab=b1}
T {on minus off binary} 70 515 0 0 0.15 0.15 {}
C {nc_nfet.sym} 420 480 0 0 {name=Nb1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 440 450 0 0 {name=l17 lab=b1}
C {lab_pin.sym} 400 480 0 0 {name=l18 lab=band[1]}
C {lab_pin.sym} 440 510 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 440 480 0 0 {name=l20 lab=vss}
T {2 fins: equal RC per bit, well under an edge} 490 515 0 0 0.15 0.15 {}
C {nc_pfet.sym} 840 480 0 0 {name=Np1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 450 0 0 {name=l21 lab=node}
C {lab_pin.sym} 820 480 0 0 {name=l22 lab=band[1]}
C {lab_pin.sym} 860 510 0 0 {name=l23 lab=b1}
C {lab_pin.sym} 860 480 0 0 {name=l24 lab=vdd}
T {1 fin: one per 8 fF, plate reaches the node in a few cycles} 910 515 0 0 0.15 0.15 {}
C {nc_cap.sym} 1260 480 0 0 {name=Cw2 value=\{0.15f*cfac\}}
C {lab_pin.sym} 1260 450 0 0 {name=l25 lab=b1}
C {lab_pin.sym} 1260 510 0 0 {name=l26 lab=vss}
C {nc_cap.sym} 0 640 0 0 {name=Cb2 value=\{4.52f*cfac\}}
C {lab_pin.sym} 0 610 0 0 {name=l27 lab=node}
C {lab_pin.sym} 0 670 0 0 {name=l28 lab=b2}
T {on minus off binary} 70 675 0 0 0.15 0.15 {}
C {nc_nfet.sym} 420 640 0 0 {name=Nb2 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 440 610 0 0 {name=l29 lab=b2}
C {lab_pin.sym} 400 640 0 0 {name=l30 lab=band[2]}
C {lab_pin.sym} 440 670 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 440 640 0 0 {name=l32 lab=vss}
T {4 fins: equal RC per bit, well under an edge} 490 675 0 0 0.15 0.15 {}
C {nc_pfet.sym} 840 640 0 0 {name=Np2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 610 0 0 {name=l33 lab=node}
C {lab_pin.sym} 820 640 0 0 {name=l34 lab=band[2]}
C {lab_pin.sym} 860 670 0 0 {name=l35 lab=b2}
C {lab_pin.sym} 860 640 0 0 {name=l36 lab=vdd}
T {1 fin: one per 8 fF, plate reaches the node in a few cycles} 910 675 0 0 0.15 0.15 {}
C {nc_cap.sym} 1260 640 0 0 {name=Cw3 value=\{0.15f*cfac\}}
C {lab_pin.sym} 1260 610 0 0 {name=l37 lab=b2}
C {lab_pin.sym} 1260 670 0 0 {name=l38 lab=vss}
C {nc_cap.sym} 0 800 0 0 {name=Cb3 value=\{8.89f*cfac\}}
C {lab_pin.sym} 0 770 0 0 {name=l39 lab=node}
C {lab_pin.sym} 0 830 0 0 {name=l40 lab=b3}
T {on minus off binary} 70 835 0 0 0.15 0.15 {}
C {nc_nfet.sym} 420 800 0 0 {name=Nb3 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 440 770 0 0 {name=l41 lab=b3}
C {lab_pin.sym} 400 800 0 0 {name=l42 lab=band[3]}
C {lab_pin.sym} 440 830 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 440 800 0 0 {name=l44 lab=vss}
T {8 fins: equal RC per bit, well under an edge} 490 835 0 0 0.15 0.15 {}
C {nc_pfet.sym} 840 800 0 0 {name=Np3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 770 0 0 {name=l45 lab=node}
C {lab_pin.sym} 820 800 0 0 {name=l46 lab=band[3]}
C {lab_pin.sym} 860 830 0 0 {name=l47 lab=b3}
C {lab_pin.sym} 860 800 0 0 {name=l48 lab=vdd}
T {1 fin: one per 8 fF, plate reaches the node in a few cycles} 910 835 0 0 0.15 0.15 {}
C {nc_cap.sym} 1260 800 0 0 {name=Cw4 value=\{0.15f*cfac\}}
C {lab_pin.sym} 1260 770 0 0 {name=l49 lab=b3}
C {lab_pin.sym} 1260 830 0 0 {name=l50 lab=vss}
C {nc_cap.sym} 0 960 0 0 {name=Cb4 value=\{17.6f*cfac\}}
C {lab_pin.sym} 0 930 0 0 {name=l51 lab=node}
C {lab_pin.sym} 0 990 0 0 {name=l52 lab=b4}
T {on minus off binary} 70 995 0 0 0.15 0.15 {}
C {nc_nfet.sym} 420 960 0 0 {name=Nb4 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 440 930 0 0 {name=l53 lab=b4}
C {lab_pin.sym} 400 960 0 0 {name=l54 lab=band[4]}
C {lab_pin.sym} 440 990 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 440 960 0 0 {name=l56 lab=vss}
T {16 fins: equal RC per bit, well under an edge} 490 995 0 0 0.15 0.15 {}
C {nc_pfet.sym} 840 960 0 0 {name=Np4 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 860 930 0 0 {name=l57 lab=node}
C {lab_pin.sym} 820 960 0 0 {name=l58 lab=band[4]}
C {lab_pin.sym} 860 990 0 0 {name=l59 lab=b4}
C {lab_pin.sym} 860 960 0 0 {name=l60 lab=vdd}
T {2 fins: one per 8 fF, plate reaches the node in a few cycles} 910 995 0 0 0.15 0.15 {}
C {nc_cap.sym} 1260 960 0 0 {name=Cw5 value=\{0.15f*cfac\}}
C {lab_pin.sym} 1260 930 0 0 {name=l61 lab=b4}
C {lab_pin.sym} 1260 990 0 0 {name=l62 lab=vss}
C {nc_cap.sym} 0 1120 0 0 {name=Cb5 value=\{34.3f*cfac\}}
C {lab_pin.sym} 0 1090 0 0 {name=l63 lab=node}
C {lab_pin.sym} 0 1150 0 0 {name=l64 lab=b5}
T {weight 32, trimmed for an even carry step at tt} 70 1155 0 0 0.15 0.15 {}
C {nc_nfet.sym} 420 1120 0 0 {name=Nb5 model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 440 1090 0 0 {name=l65 lab=b5}
C {lab_pin.sym} 400 1120 0 0 {name=l66 lab=band[5]}
C {lab_pin.sym} 440 1150 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 440 1120 0 0 {name=l68 lab=vss}
T {32 fins: equal RC per bit, well under an edge} 490 1155 0 0 0.15 0.15 {}
C {nc_pfet.sym} 840 1120 0 0 {name=Np5 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 860 1090 0 0 {name=l69 lab=node}
C {lab_pin.sym} 820 1120 0 0 {name=l70 lab=band[5]}
C {lab_pin.sym} 860 1150 0 0 {name=l71 lab=b5}
C {lab_pin.sym} 860 1120 0 0 {name=l72 lab=vdd}
T {4 fins: one per 8 fF, plate reaches the node in a few cycles} 910 1155 0 0 0.15 0.15 {}
C {nc_cap.sym} 1260 1120 0 0 {name=Cw6 value=\{0.15f*cfac\}}
C {lab_pin.sym} 1260 1090 0 0 {name=l73 lab=b5}
C {lab_pin.sym} 1260 1150 0 0 {name=l74 lab=vss}
C {nc_cap.sym} 0 1280 0 0 {name=Cb6 value=\{68.7f*cfac\}}
C {lab_pin.sym} 0 1250 0 0 {name=l75 lab=node}
C {lab_pin.sym} 0 1310 0 0 {name=l76 lab=b6}
T {weight 64, trimmed for an even carry step at tt} 70 1315 0 0 0.15 0.15 {}
C {nc_nfet.sym} 420 1280 0 0 {name=Nb6 model=nmos_lvt l=20n nfin=64}
C {lab_pin.sym} 440 1250 0 0 {name=l77 lab=b6}
C {lab_pin.sym} 400 1280 0 0 {name=l78 lab=band[6]}
C {lab_pin.sym} 440 1310 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 440 1280 0 0 {name=l80 lab=vss}
T {64 fins: equal RC per bit, well under an edge} 490 1315 0 0 0.15 0.15 {}
C {nc_pfet.sym} 840 1280 0 0 {name=Np6 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 860 1250 0 0 {name=l81 lab=node}
C {lab_pin.sym} 820 1280 0 0 {name=l82 lab=band[6]}
C {lab_pin.sym} 860 1310 0 0 {name=l83 lab=b6}
C {lab_pin.sym} 860 1280 0 0 {name=l84 lab=vdd}
T {8 fins: one per 8 fF, plate reaches the node in a few cycles} 910 1315 0 0 0.15 0.15 {}
C {nc_cap.sym} 1260 1280 0 0 {name=Cw7 value=\{0.15f*cfac\}}
C {lab_pin.sym} 1260 1250 0 0 {name=l85 lab=b6}
C {lab_pin.sym} 1260 1310 0 0 {name=l86 lab=vss}
C {nc_cap.sym} 0 1440 0 0 {name=Cb7 value=\{137.2f*cfac\}}
C {lab_pin.sym} 0 1410 0 0 {name=l87 lab=node}
C {lab_pin.sym} 0 1470 0 0 {name=l88 lab=b7}
T {weight 128, trimmed for an even carry step at tt} 70 1475 0 0 0.15 0.15 {}
C {nc_nfet.sym} 420 1440 0 0 {name=Nb7 model=nmos_lvt l=20n nfin=128}
C {lab_pin.sym} 440 1410 0 0 {name=l89 lab=b7}
C {lab_pin.sym} 400 1440 0 0 {name=l90 lab=band[7]}
C {lab_pin.sym} 440 1470 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 440 1440 0 0 {name=l92 lab=vss}
T {128 fins: equal RC per bit, well under an edge} 490 1475 0 0 0.15 0.15 {}
C {nc_pfet.sym} 840 1440 0 0 {name=Np7 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 860 1410 0 0 {name=l93 lab=node}
C {lab_pin.sym} 820 1440 0 0 {name=l94 lab=band[7]}
C {lab_pin.sym} 860 1470 0 0 {name=l95 lab=b7}
C {lab_pin.sym} 860 1440 0 0 {name=l96 lab=vdd}
T {16 fins: one per 8 fF, plate reaches the node in a few cycles} 910 1475 0 0 0.15 0.15 {}
C {nc_cap.sym} 1260 1440 0 0 {name=Cw8 value=\{0.15f*cfac\}}
C {lab_pin.sym} 1260 1410 0 0 {name=l97 lab=b7}
C {lab_pin.sym} 1260 1470 0 0 {name=l98 lab=vss}
