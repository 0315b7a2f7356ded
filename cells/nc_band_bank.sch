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
C {ipin.sym} -600 -730 0 0 {name=p12 lab=run}
C {ipin.sym} -600 -760 0 0 {name=p13 lab=prev}
T {Binary switched capacitors, code 0 fastest. A PMOS ties the plate of an off capacitor to the node. Each bit reaches its switches through a transmission gate that is open only while the node is low and its stage's input prev is still high, or while the ring is stopped, so a capacitor turns on with both plates near vss and draws no charge from the ring. While the gate is shut, an nmos with its gate on the plate holds an off bit's gate low against the node's swing} 0 0 0 0 0.25 0.25 {}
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
C {lab_pin.sym} 400 320 0 0 {name=l6 lab=g0}
C {lab_pin.sym} 440 350 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 440 320 0 0 {name=l8 lab=vss}
T {1 fin: equal RC per bit, well under an edge} 490 355 0 0 0.15 0.15 {}
C {nc_pfet.sym} 840 320 0 0 {name=Np0 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 290 0 0 {name=l9 lab=node}
C {lab_pin.sym} 820 320 0 0 {name=l10 lab=g0}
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
C {lab_pin.sym} 400 480 0 0 {name=l18 lab=g1}
C {lab_pin.sym} 440 510 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 440 480 0 0 {name=l20 lab=vss}
T {2 fins: equal RC per bit, well under an edge} 490 515 0 0 0.15 0.15 {}
C {nc_pfet.sym} 840 480 0 0 {name=Np1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 450 0 0 {name=l21 lab=node}
C {lab_pin.sym} 820 480 0 0 {name=l22 lab=g1}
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
C {lab_pin.sym} 400 640 0 0 {name=l30 lab=g2}
C {lab_pin.sym} 440 670 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 440 640 0 0 {name=l32 lab=vss}
T {4 fins: equal RC per bit, well under an edge} 490 675 0 0 0.15 0.15 {}
C {nc_pfet.sym} 840 640 0 0 {name=Np2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 610 0 0 {name=l33 lab=node}
C {lab_pin.sym} 820 640 0 0 {name=l34 lab=g2}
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
C {lab_pin.sym} 400 800 0 0 {name=l42 lab=g3}
C {lab_pin.sym} 440 830 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 440 800 0 0 {name=l44 lab=vss}
T {8 fins: equal RC per bit, well under an edge} 490 835 0 0 0.15 0.15 {}
C {nc_pfet.sym} 840 800 0 0 {name=Np3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 770 0 0 {name=l45 lab=node}
C {lab_pin.sym} 820 800 0 0 {name=l46 lab=g3}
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
C {lab_pin.sym} 400 960 0 0 {name=l54 lab=g4}
C {lab_pin.sym} 440 990 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 440 960 0 0 {name=l56 lab=vss}
T {16 fins: equal RC per bit, well under an edge} 490 995 0 0 0.15 0.15 {}
C {nc_pfet.sym} 840 960 0 0 {name=Np4 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 860 930 0 0 {name=l57 lab=node}
C {lab_pin.sym} 820 960 0 0 {name=l58 lab=g4}
C {lab_pin.sym} 860 990 0 0 {name=l59 lab=b4}
C {lab_pin.sym} 860 960 0 0 {name=l60 lab=vdd}
T {2 fins: one per 8 fF, plate reaches the node in a few cycles} 910 995 0 0 0.15 0.15 {}
C {nc_cap.sym} 1260 960 0 0 {name=Cw5 value=\{0.15f*cfac\}}
C {lab_pin.sym} 1260 930 0 0 {name=l61 lab=b4}
C {lab_pin.sym} 1260 990 0 0 {name=l62 lab=vss}
C {nc_cap.sym} 0 1120 0 0 {name=Cb5 value=\{34.02f*cfac\}}
C {lab_pin.sym} 0 1090 0 0 {name=l63 lab=node}
C {lab_pin.sym} 0 1150 0 0 {name=l64 lab=b5}
T {weight 32, trimmed for an even carry step at tt, less 4 x 0.07 fF: the plate keepers' gates load each off plate} 70 1155 0 0 0.15 0.15 {}
C {nc_nfet.sym} 420 1120 0 0 {name=Nb5 model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 440 1090 0 0 {name=l65 lab=b5}
C {lab_pin.sym} 400 1120 0 0 {name=l66 lab=g5}
C {lab_pin.sym} 440 1150 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 440 1120 0 0 {name=l68 lab=vss}
T {32 fins: equal RC per bit, well under an edge} 490 1155 0 0 0.15 0.15 {}
C {nc_pfet.sym} 840 1120 0 0 {name=Np5 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 860 1090 0 0 {name=l69 lab=node}
C {lab_pin.sym} 820 1120 0 0 {name=l70 lab=g5}
C {lab_pin.sym} 860 1150 0 0 {name=l71 lab=b5}
C {lab_pin.sym} 860 1120 0 0 {name=l72 lab=vdd}
T {4 fins: one per 8 fF, plate reaches the node in a few cycles} 910 1155 0 0 0.15 0.15 {}
C {nc_cap.sym} 1260 1120 0 0 {name=Cw6 value=\{0.15f*cfac\}}
C {lab_pin.sym} 1260 1090 0 0 {name=l73 lab=b5}
C {lab_pin.sym} 1260 1150 0 0 {name=l74 lab=vss}
C {nc_cap.sym} 0 1280 0 0 {name=Cb6 value=\{68.07f*cfac\}}
C {lab_pin.sym} 0 1250 0 0 {name=l75 lab=node}
C {lab_pin.sym} 0 1310 0 0 {name=l76 lab=b6}
T {weight 64, trimmed for an even carry step at tt, less 9 x 0.07 fF: the plate keepers' gates load each off plate} 70 1315 0 0 0.15 0.15 {}
C {nc_nfet.sym} 420 1280 0 0 {name=Nb6 model=nmos_lvt l=20n nfin=64}
C {lab_pin.sym} 440 1250 0 0 {name=l77 lab=b6}
C {lab_pin.sym} 400 1280 0 0 {name=l78 lab=g6}
C {lab_pin.sym} 440 1310 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 440 1280 0 0 {name=l80 lab=vss}
T {64 fins: equal RC per bit, well under an edge} 490 1315 0 0 0.15 0.15 {}
C {nc_pfet.sym} 840 1280 0 0 {name=Np6 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 860 1250 0 0 {name=l81 lab=node}
C {lab_pin.sym} 820 1280 0 0 {name=l82 lab=g6}
C {lab_pin.sym} 860 1310 0 0 {name=l83 lab=b6}
C {lab_pin.sym} 860 1280 0 0 {name=l84 lab=vdd}
T {8 fins: one per 8 fF, plate reaches the node in a few cycles} 910 1315 0 0 0.15 0.15 {}
C {nc_cap.sym} 1260 1280 0 0 {name=Cw7 value=\{0.15f*cfac\}}
C {lab_pin.sym} 1260 1250 0 0 {name=l85 lab=b6}
C {lab_pin.sym} 1260 1310 0 0 {name=l86 lab=vss}
C {nc_cap.sym} 0 1440 0 0 {name=Cb7 value=\{135.87f*cfac\}}
C {lab_pin.sym} 0 1410 0 0 {name=l87 lab=node}
C {lab_pin.sym} 0 1470 0 0 {name=l88 lab=b7}
T {weight 128, trimmed for an even carry step at tt, less 19 x 0.07 fF: the plate keepers' gates load each off plate} 70 1475 0 0 0.15 0.15 {}
C {nc_nfet.sym} 420 1440 0 0 {name=Nb7 model=nmos_lvt l=20n nfin=128}
C {lab_pin.sym} 440 1410 0 0 {name=l89 lab=b7}
C {lab_pin.sym} 400 1440 0 0 {name=l90 lab=g7}
C {lab_pin.sym} 440 1470 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 440 1440 0 0 {name=l92 lab=vss}
T {128 fins: equal RC per bit, well under an edge} 490 1475 0 0 0.15 0.15 {}
C {nc_pfet.sym} 840 1440 0 0 {name=Np7 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 860 1410 0 0 {name=l93 lab=node}
C {lab_pin.sym} 820 1440 0 0 {name=l94 lab=g7}
C {lab_pin.sym} 860 1470 0 0 {name=l95 lab=b7}
C {lab_pin.sym} 860 1440 0 0 {name=l96 lab=vdd}
T {16 fins: one per 8 fF, plate reaches the node in a few cycles} 910 1475 0 0 0.15 0.15 {}
C {nc_cap.sym} 1260 1440 0 0 {name=Cw8 value=\{0.15f*cfac\}}
C {lab_pin.sym} 1260 1410 0 0 {name=l97 lab=b7}
C {lab_pin.sym} 1260 1470 0 0 {name=l98 lab=vss}
C {nc_nfet.sym} 1680 320 0 0 {name=Nt0 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1700 290 0 0 {name=l201 lab=band[0]}
C {lab_pin.sym} 1660 320 0 0 {name=l202 lab=en}
C {lab_pin.sym} 1700 350 0 0 {name=l203 lab=g0}
C {lab_pin.sym} 1700 320 0 0 {name=l204 lab=vss}
T {1 fin for 2 fins of switch gate, about one for every 9 and at least one, as the switches scale} 1750 355 0 0 0.15 0.15 {}
C {nc_pfet.sym} 2100 320 0 0 {name=Ntp0 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2120 290 0 0 {name=l205 lab=band[0]}
C {lab_pin.sym} 2080 320 0 0 {name=l206 lab=enb}
C {lab_pin.sym} 2120 350 0 0 {name=l207 lab=g0}
C {lab_pin.sym} 2120 320 0 0 {name=l208 lab=vdd}
T {passes a rising bit while the node is low} 2170 355 0 0 0.15 0.15 {}
C {nc_nfet.sym} 1680 480 0 0 {name=Nt1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1700 450 0 0 {name=l209 lab=band[1]}
C {lab_pin.sym} 1660 480 0 0 {name=l210 lab=en}
C {lab_pin.sym} 1700 510 0 0 {name=l211 lab=g1}
C {lab_pin.sym} 1700 480 0 0 {name=l212 lab=vss}
T {1 fin for 3 fins of switch gate, about one for every 9 and at least one, as the switches scale} 1750 515 0 0 0.15 0.15 {}
C {nc_pfet.sym} 2100 480 0 0 {name=Ntp1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2120 450 0 0 {name=l213 lab=band[1]}
C {lab_pin.sym} 2080 480 0 0 {name=l214 lab=enb}
C {lab_pin.sym} 2120 510 0 0 {name=l215 lab=g1}
C {lab_pin.sym} 2120 480 0 0 {name=l216 lab=vdd}
T {passes a rising bit while the node is low} 2170 515 0 0 0.15 0.15 {}
C {nc_nfet.sym} 1680 640 0 0 {name=Nt2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1700 610 0 0 {name=l217 lab=band[2]}
C {lab_pin.sym} 1660 640 0 0 {name=l218 lab=en}
C {lab_pin.sym} 1700 670 0 0 {name=l219 lab=g2}
C {lab_pin.sym} 1700 640 0 0 {name=l220 lab=vss}
T {1 fin for 5 fins of switch gate, about one for every 9 and at least one, as the switches scale} 1750 675 0 0 0.15 0.15 {}
C {nc_pfet.sym} 2100 640 0 0 {name=Ntp2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2120 610 0 0 {name=l221 lab=band[2]}
C {lab_pin.sym} 2080 640 0 0 {name=l222 lab=enb}
C {lab_pin.sym} 2120 670 0 0 {name=l223 lab=g2}
C {lab_pin.sym} 2120 640 0 0 {name=l224 lab=vdd}
T {passes a rising bit while the node is low} 2170 675 0 0 0.15 0.15 {}
C {nc_nfet.sym} 1680 800 0 0 {name=Nt3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1700 770 0 0 {name=l225 lab=band[3]}
C {lab_pin.sym} 1660 800 0 0 {name=l226 lab=en}
C {lab_pin.sym} 1700 830 0 0 {name=l227 lab=g3}
C {lab_pin.sym} 1700 800 0 0 {name=l228 lab=vss}
T {1 fin for 9 fins of switch gate, about one for every 9 and at least one, as the switches scale} 1750 835 0 0 0.15 0.15 {}
C {nc_pfet.sym} 2100 800 0 0 {name=Ntp3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2120 770 0 0 {name=l229 lab=band[3]}
C {lab_pin.sym} 2080 800 0 0 {name=l230 lab=enb}
C {lab_pin.sym} 2120 830 0 0 {name=l231 lab=g3}
C {lab_pin.sym} 2120 800 0 0 {name=l232 lab=vdd}
T {passes a rising bit while the node is low} 2170 835 0 0 0.15 0.15 {}
C {nc_nfet.sym} 1680 960 0 0 {name=Nt4 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1700 930 0 0 {name=l233 lab=band[4]}
C {lab_pin.sym} 1660 960 0 0 {name=l234 lab=en}
C {lab_pin.sym} 1700 990 0 0 {name=l235 lab=g4}
C {lab_pin.sym} 1700 960 0 0 {name=l236 lab=vss}
T {2 fins for 18 fins of switch gate, about one for every 9 and at least one, as the switches scale} 1750 995 0 0 0.15 0.15 {}
C {nc_pfet.sym} 2100 960 0 0 {name=Ntp4 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2120 930 0 0 {name=l237 lab=band[4]}
C {lab_pin.sym} 2080 960 0 0 {name=l238 lab=enb}
C {lab_pin.sym} 2120 990 0 0 {name=l239 lab=g4}
C {lab_pin.sym} 2120 960 0 0 {name=l240 lab=vdd}
T {passes a rising bit while the node is low} 2170 995 0 0 0.15 0.15 {}
C {nc_nfet.sym} 1680 1120 0 0 {name=Nt5 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1700 1090 0 0 {name=l241 lab=band[5]}
C {lab_pin.sym} 1660 1120 0 0 {name=l242 lab=en}
C {lab_pin.sym} 1700 1150 0 0 {name=l243 lab=g5}
C {lab_pin.sym} 1700 1120 0 0 {name=l244 lab=vss}
T {4 fins for 36 fins of switch gate, about one for every 9 and at least one, as the switches scale} 1750 1155 0 0 0.15 0.15 {}
C {nc_pfet.sym} 2100 1120 0 0 {name=Ntp5 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2120 1090 0 0 {name=l245 lab=band[5]}
C {lab_pin.sym} 2080 1120 0 0 {name=l246 lab=enb}
C {lab_pin.sym} 2120 1150 0 0 {name=l247 lab=g5}
C {lab_pin.sym} 2120 1120 0 0 {name=l248 lab=vdd}
T {passes a rising bit while the node is low} 2170 1155 0 0 0.15 0.15 {}
C {nc_nfet.sym} 1680 1280 0 0 {name=Nt6 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1700 1250 0 0 {name=l249 lab=band[6]}
C {lab_pin.sym} 1660 1280 0 0 {name=l250 lab=en}
C {lab_pin.sym} 1700 1310 0 0 {name=l251 lab=g6}
C {lab_pin.sym} 1700 1280 0 0 {name=l252 lab=vss}
T {8 fins for 72 fins of switch gate, about one for every 9 and at least one, as the switches scale} 1750 1315 0 0 0.15 0.15 {}
C {nc_pfet.sym} 2100 1280 0 0 {name=Ntp6 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2120 1250 0 0 {name=l253 lab=band[6]}
C {lab_pin.sym} 2080 1280 0 0 {name=l254 lab=enb}
C {lab_pin.sym} 2120 1310 0 0 {name=l255 lab=g6}
C {lab_pin.sym} 2120 1280 0 0 {name=l256 lab=vdd}
T {passes a rising bit while the node is low} 2170 1315 0 0 0.15 0.15 {}
C {nc_nfet.sym} 1680 1440 0 0 {name=Nt7 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1700 1410 0 0 {name=l257 lab=band[7]}
C {lab_pin.sym} 1660 1440 0 0 {name=l258 lab=en}
C {lab_pin.sym} 1700 1470 0 0 {name=l259 lab=g7}
C {lab_pin.sym} 1700 1440 0 0 {name=l260 lab=vss}
T {16 fins for 144 fins of switch gate, about one for every 9 and at least one, as the switches scale} 1750 1475 0 0 0.15 0.15 {}
C {nc_pfet.sym} 2100 1440 0 0 {name=Ntp7 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 2120 1410 0 0 {name=l261 lab=band[7]}
C {lab_pin.sym} 2080 1440 0 0 {name=l262 lab=enb}
C {lab_pin.sym} 2120 1470 0 0 {name=l263 lab=g7}
C {lab_pin.sym} 2120 1440 0 0 {name=l264 lab=vdd}
T {passes a rising bit while the node is low} 2170 1475 0 0 0.15 0.15 {}
T {Gate control: en high while the node is low and prev is still high (prev falls a sixth of a cycle before the node rises), or while run is low} 0 1640 0 0 0.25 0.25 {}
C {nc_pfet.sym} 0 1760 0 0 {name=Nxp model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1730 0 0 {name=l301 lab=vdd}
C {lab_pin.sym} -20 1760 0 0 {name=l302 lab=node}
C {lab_pin.sym} 20 1790 0 0 {name=l303 lab=x}
C {lab_pin.sym} 20 1760 0 0 {name=l304 lab=vdd}
T {2 fins: a light load on the ring node} 70 1795 0 0 0.15 0.15 {}
C {nc_nfet.sym} 420 1760 0 0 {name=Nxn model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 440 1730 0 0 {name=l305 lab=x}
C {lab_pin.sym} 400 1760 0 0 {name=l306 lab=node}
C {lab_pin.sym} 440 1790 0 0 {name=l307 lab=vss}
C {lab_pin.sym} 440 1760 0 0 {name=l308 lab=vss}
T {2 fins: x is the node inverted} 490 1795 0 0 0.15 0.15 {}
C {nc_pfet.sym} 840 1760 0 0 {name=Nrp model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 1730 0 0 {name=l309 lab=vdd}
C {lab_pin.sym} 820 1760 0 0 {name=l310 lab=run}
C {lab_pin.sym} 860 1790 0 0 {name=l311 lab=rb}
C {lab_pin.sym} 860 1760 0 0 {name=l312 lab=vdd}
T {1 fin: run is static while the ring runs} 910 1795 0 0 0.15 0.15 {}
C {nc_nfet.sym} 1260 1760 0 0 {name=Nrn model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 1730 0 0 {name=l313 lab=rb}
C {lab_pin.sym} 1240 1760 0 0 {name=l314 lab=run}
C {lab_pin.sym} 1280 1790 0 0 {name=l315 lab=vss}
C {lab_pin.sym} 1280 1760 0 0 {name=l316 lab=vss}
T {1 fin, as its pmos} 1330 1795 0 0 0.15 0.15 {}
C {nc_nfet.sym} 0 1920 0 0 {name=Nan1 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 1890 0 0 {name=l317 lab=enb}
C {lab_pin.sym} -20 1920 0 0 {name=l318 lab=x}
C {lab_pin.sym} 20 1950 0 0 {name=l319 lab=ay}
C {lab_pin.sym} 20 1920 0 0 {name=l320 lab=vss}
T {4 fins: opens the gates after the node falls} 70 1955 0 0 0.15 0.15 {}
C {nc_nfet.sym} 420 1920 0 0 {name=Nan2 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 440 1890 0 0 {name=l321 lab=ay}
C {lab_pin.sym} 400 1920 0 0 {name=l322 lab=prev}
C {lab_pin.sym} 440 1950 0 0 {name=l323 lab=vss}
C {lab_pin.sym} 440 1920 0 0 {name=l324 lab=vss}
T {4 fins: in series with x} 490 1955 0 0 0.15 0.15 {}
C {nc_nfet.sym} 840 1920 0 0 {name=Nan3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 860 1890 0 0 {name=l325 lab=enb}
C {lab_pin.sym} 820 1920 0 0 {name=l326 lab=rb}
C {lab_pin.sym} 860 1950 0 0 {name=l327 lab=vss}
C {lab_pin.sym} 860 1920 0 0 {name=l328 lab=vss}
T {2 fins: holds the gates open while the ring is stopped} 910 1955 0 0 0.15 0.15 {}
C {nc_pfet.sym} 0 2080 0 0 {name=Nap1 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 2050 0 0 {name=l329 lab=vdd}
C {lab_pin.sym} -20 2080 0 0 {name=l330 lab=x}
C {lab_pin.sym} 20 2110 0 0 {name=l331 lab=az}
C {lab_pin.sym} 20 2080 0 0 {name=l332 lab=vdd}
T {4 fins: parallel pull-up of the and term} 70 2115 0 0 0.15 0.15 {}
C {nc_pfet.sym} 420 2080 0 0 {name=Nap2 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 440 2050 0 0 {name=l333 lab=vdd}
C {lab_pin.sym} 400 2080 0 0 {name=l334 lab=prev}
C {lab_pin.sym} 440 2110 0 0 {name=l335 lab=az}
C {lab_pin.sym} 440 2080 0 0 {name=l336 lab=vdd}
T {4 fins: prev falling closes the gates, one stage} 490 2115 0 0 0.15 0.15 {}
C {nc_pfet.sym} 840 2080 0 0 {name=Nap3 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 860 2050 0 0 {name=l337 lab=az}
C {lab_pin.sym} 820 2080 0 0 {name=l338 lab=rb}
C {lab_pin.sym} 860 2110 0 0 {name=l339 lab=enb}
C {lab_pin.sym} 860 2080 0 0 {name=l340 lab=vdd}
T {6 fins: in series, on while the ring runs} 910 2115 0 0 0.15 0.15 {}
C {nc_pfet.sym} 0 2240 0 0 {name=Nep model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 20 2210 0 0 {name=l341 lab=vdd}
C {lab_pin.sym} -20 2240 0 0 {name=l342 lab=enb}
C {lab_pin.sym} 20 2270 0 0 {name=l343 lab=en}
C {lab_pin.sym} 20 2240 0 0 {name=l344 lab=vdd}
T {8 fins: drives 34 fins of gate nmos} 70 2275 0 0 0.15 0.15 {}
C {nc_nfet.sym} 420 2240 0 0 {name=Nen model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 440 2210 0 0 {name=l345 lab=en}
C {lab_pin.sym} 400 2240 0 0 {name=l346 lab=enb}
C {lab_pin.sym} 440 2270 0 0 {name=l347 lab=vss}
C {lab_pin.sym} 440 2240 0 0 {name=l348 lab=vss}
T {8 fins, as its pmos} 490 2275 0 0 0.15 0.15 {}
C {nc_nfet.sym} 2520 320 0 0 {name=Nk0 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2540 290 0 0 {name=l601 lab=g0}
C {lab_pin.sym} 2500 320 0 0 {name=l602 lab=b0}
C {lab_pin.sym} 2540 350 0 0 {name=l603 lab=vss}
C {lab_pin.sym} 2540 320 0 0 {name=l604 lab=vss}
T {1 fin: the off plate follows the node, so this holds g0 at vss while the node is high; an on plate sits at vss and leaves it off} 2590 355 0 0 0.15 0.15 {}
C {nc_nfet.sym} 2520 480 0 0 {name=Nk1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2540 450 0 0 {name=l605 lab=g1}
C {lab_pin.sym} 2500 480 0 0 {name=l606 lab=b1}
C {lab_pin.sym} 2540 510 0 0 {name=l607 lab=vss}
C {lab_pin.sym} 2540 480 0 0 {name=l608 lab=vss}
T {1 fin: the off plate follows the node, so this holds g1 at vss while the node is high; an on plate sits at vss and leaves it off} 2590 515 0 0 0.15 0.15 {}
C {nc_nfet.sym} 2520 640 0 0 {name=Nk2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2540 610 0 0 {name=l609 lab=g2}
C {lab_pin.sym} 2500 640 0 0 {name=l610 lab=b2}
C {lab_pin.sym} 2540 670 0 0 {name=l611 lab=vss}
C {lab_pin.sym} 2540 640 0 0 {name=l612 lab=vss}
T {1 fin: the off plate follows the node, so this holds g2 at vss while the node is high; an on plate sits at vss and leaves it off} 2590 675 0 0 0.15 0.15 {}
C {nc_nfet.sym} 2520 800 0 0 {name=Nk3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2540 770 0 0 {name=l613 lab=g3}
C {lab_pin.sym} 2500 800 0 0 {name=l614 lab=b3}
C {lab_pin.sym} 2540 830 0 0 {name=l615 lab=vss}
C {lab_pin.sym} 2540 800 0 0 {name=l616 lab=vss}
T {1 fin: the off plate follows the node, so this holds g3 at vss while the node is high; an on plate sits at vss and leaves it off} 2590 835 0 0 0.15 0.15 {}
C {nc_nfet.sym} 2520 960 0 0 {name=Nk4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2540 930 0 0 {name=l617 lab=g4}
C {lab_pin.sym} 2500 960 0 0 {name=l618 lab=b4}
C {lab_pin.sym} 2540 990 0 0 {name=l619 lab=vss}
C {lab_pin.sym} 2540 960 0 0 {name=l620 lab=vss}
T {1 fin: the off plate follows the node, so this holds g4 at vss while the node is high; an on plate sits at vss and leaves it off} 2590 995 0 0 0.15 0.15 {}
C {nc_nfet.sym} 2520 1120 0 0 {name=Nk5 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2540 1090 0 0 {name=l621 lab=g5}
C {lab_pin.sym} 2500 1120 0 0 {name=l622 lab=b5}
C {lab_pin.sym} 2540 1150 0 0 {name=l623 lab=vss}
C {lab_pin.sym} 2540 1120 0 0 {name=l624 lab=vss}
T {1 fin: the off plate follows the node, so this holds g5 at vss while the node is high; an on plate sits at vss and leaves it off} 2590 1155 0 0 0.15 0.15 {}
C {nc_nfet.sym} 2520 1280 0 0 {name=Nk6 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2540 1250 0 0 {name=l625 lab=g6}
C {lab_pin.sym} 2500 1280 0 0 {name=l626 lab=b6}
C {lab_pin.sym} 2540 1310 0 0 {name=l627 lab=vss}
C {lab_pin.sym} 2540 1280 0 0 {name=l628 lab=vss}
T {1 fin: the off plate follows the node, so this holds g6 at vss while the node is high; an on plate sits at vss and leaves it off} 2590 1315 0 0 0.15 0.15 {}
C {nc_nfet.sym} 2520 1440 0 0 {name=Nk7 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2540 1410 0 0 {name=l629 lab=g7}
C {lab_pin.sym} 2500 1440 0 0 {name=l630 lab=b7}
C {lab_pin.sym} 2540 1470 0 0 {name=l631 lab=vss}
C {lab_pin.sym} 2540 1440 0 0 {name=l632 lab=vss}
T {1 fin: the off plate follows the node, so this holds g7 at vss while the node is high; an on plate sits at vss and leaves it off} 2590 1475 0 0 0.15 0.15 {}
T {Wire loads of the local nets of the transmission gates and the gate control} 0 2420 0 0 0.25 0.25 {}
C {nc_cap.sym} 0 2560 0 0 {name=Cwl0 value=\{0.15f*cfac\}}
C {lab_pin.sym} 0 2530 0 0 {name=l700 lab=g0}
C {lab_pin.sym} 0 2590 0 0 {name=l701 lab=vss}
T {local net} 70 2595 0 0 0.15 0.15 {}
C {nc_cap.sym} 300 2560 0 0 {name=Cwl1 value=\{0.15f*cfac\}}
C {lab_pin.sym} 300 2530 0 0 {name=l702 lab=g1}
C {lab_pin.sym} 300 2590 0 0 {name=l703 lab=vss}
C {nc_cap.sym} 600 2560 0 0 {name=Cwl2 value=\{0.15f*cfac\}}
C {lab_pin.sym} 600 2530 0 0 {name=l704 lab=g2}
C {lab_pin.sym} 600 2590 0 0 {name=l705 lab=vss}
C {nc_cap.sym} 900 2560 0 0 {name=Cwl3 value=\{0.15f*cfac\}}
C {lab_pin.sym} 900 2530 0 0 {name=l706 lab=g3}
C {lab_pin.sym} 900 2590 0 0 {name=l707 lab=vss}
C {nc_cap.sym} 1200 2560 0 0 {name=Cwl4 value=\{0.15f*cfac\}}
C {lab_pin.sym} 1200 2530 0 0 {name=l708 lab=g4}
C {lab_pin.sym} 1200 2590 0 0 {name=l709 lab=vss}
C {nc_cap.sym} 1500 2560 0 0 {name=Cwl5 value=\{0.15f*cfac\}}
C {lab_pin.sym} 1500 2530 0 0 {name=l710 lab=g5}
C {lab_pin.sym} 1500 2590 0 0 {name=l711 lab=vss}
C {nc_cap.sym} 1800 2560 0 0 {name=Cwl6 value=\{0.15f*cfac\}}
C {lab_pin.sym} 1800 2530 0 0 {name=l712 lab=g6}
C {lab_pin.sym} 1800 2590 0 0 {name=l713 lab=vss}
C {nc_cap.sym} 0 2760 0 0 {name=Cwl7 value=\{0.15f*cfac\}}
C {lab_pin.sym} 0 2730 0 0 {name=l714 lab=g7}
C {lab_pin.sym} 0 2790 0 0 {name=l715 lab=vss}
C {nc_cap.sym} 300 2760 0 0 {name=Cwl8 value=\{0.15f*cfac\}}
C {lab_pin.sym} 300 2730 0 0 {name=l716 lab=x}
C {lab_pin.sym} 300 2790 0 0 {name=l717 lab=vss}
C {nc_cap.sym} 600 2760 0 0 {name=Cwl9 value=\{0.15f*cfac\}}
C {lab_pin.sym} 600 2730 0 0 {name=l718 lab=rb}
C {lab_pin.sym} 600 2790 0 0 {name=l719 lab=vss}
C {nc_cap.sym} 900 2760 0 0 {name=Cwl10 value=\{0.15f*cfac\}}
C {lab_pin.sym} 900 2730 0 0 {name=l720 lab=ay}
C {lab_pin.sym} 900 2790 0 0 {name=l721 lab=vss}
C {nc_cap.sym} 1200 2760 0 0 {name=Cwl11 value=\{0.15f*cfac\}}
C {lab_pin.sym} 1200 2730 0 0 {name=l722 lab=az}
C {lab_pin.sym} 1200 2790 0 0 {name=l723 lab=vss}
C {nc_cap.sym} 1500 2760 0 0 {name=Cwl12 value=\{0.15f*cfac\}}
C {lab_pin.sym} 1500 2730 0 0 {name=l724 lab=enb}
C {lab_pin.sym} 1500 2790 0 0 {name=l725 lab=vss}
C {nc_cap.sym} 1800 2760 0 0 {name=Cwl13 value=\{0.15f*cfac\}}
C {lab_pin.sym} 1800 2730 0 0 {name=l726 lab=en}
C {lab_pin.sym} 1800 2790 0 0 {name=l727 lab=vss}
