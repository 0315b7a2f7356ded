v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -430 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -460 0 0 {name=p3 lab=in}
C {iopin.sym} -600 -490 0 0 {name=p4 lab=node}
C {ipin.sym} -600 -520 0 0 {name=p5 lab=fine_t[14]}
C {ipin.sym} -600 -550 0 0 {name=p6 lab=fine_t[13]}
C {ipin.sym} -600 -580 0 0 {name=p7 lab=fine_t[12]}
C {ipin.sym} -600 -610 0 0 {name=p8 lab=fine_t[11]}
C {ipin.sym} -600 -640 0 0 {name=p9 lab=fine_t[10]}
C {ipin.sym} -600 -670 0 0 {name=p10 lab=fine_t[9]}
C {ipin.sym} -600 -700 0 0 {name=p11 lab=fine_t[8]}
C {ipin.sym} -600 -730 0 0 {name=p12 lab=fine_t[7]}
C {ipin.sym} -600 -760 0 0 {name=p13 lab=fine_t[6]}
C {ipin.sym} -600 -790 0 0 {name=p14 lab=fine_t[5]}
C {ipin.sym} -600 -820 0 0 {name=p15 lab=fine_t[4]}
C {ipin.sym} -600 -850 0 0 {name=p16 lab=fine_t[3]}
C {ipin.sym} -600 -880 0 0 {name=p17 lab=fine_t[2]}
C {ipin.sym} -600 -910 0 0 {name=p18 lab=fine_t[1]}
C {ipin.sym} -600 -940 0 0 {name=p19 lab=fine_t[0]}
C {ipin.sym} -600 -970 0 0 {name=p20 lab=fine_b[4]}
C {ipin.sym} -600 -1000 0 0 {name=p21 lab=fine_b[3]}
C {ipin.sym} -600 -1030 0 0 {name=p22 lab=fine_b[2]}
C {ipin.sym} -600 -1060 0 0 {name=p23 lab=fine_b[1]}
C {ipin.sym} -600 -1090 0 0 {name=p24 lab=fine_b[0]}
C {ipin.sym} -600 -1120 0 0 {name=p25 lab=prop[14]}
C {ipin.sym} -600 -1150 0 0 {name=p26 lab=prop[13]}
C {ipin.sym} -600 -1180 0 0 {name=p27 lab=prop[12]}
C {ipin.sym} -600 -1210 0 0 {name=p28 lab=prop[11]}
C {ipin.sym} -600 -1240 0 0 {name=p29 lab=prop[10]}
C {ipin.sym} -600 -1270 0 0 {name=p30 lab=prop[9]}
C {ipin.sym} -600 -1300 0 0 {name=p31 lab=prop[8]}
C {ipin.sym} -600 -1330 0 0 {name=p32 lab=prop[7]}
C {ipin.sym} -600 -1360 0 0 {name=p33 lab=prop[6]}
C {ipin.sym} -600 -1390 0 0 {name=p34 lab=prop[5]}
C {ipin.sym} -600 -1420 0 0 {name=p35 lab=prop[4]}
C {ipin.sym} -600 -1450 0 0 {name=p36 lab=prop[3]}
C {ipin.sym} -600 -1480 0 0 {name=p37 lab=prop[2]}
C {ipin.sym} -600 -1510 0 0 {name=p38 lab=prop[1]}
C {ipin.sym} -600 -1540 0 0 {name=p39 lab=prop[0]}
C {ipin.sym} -600 -1570 0 0 {name=p40 lab=vbp}
C {ipin.sym} -600 -1600 0 0 {name=p41 lab=vbn}
T {Fixed helpers speed both edges of node. Every code only steers currents inside the DAC, so no code changes a capacitance on node.} 0 0 0 0 0.25 0.25 {}
T {Each switch sits below its source, so the net between them is pulled to vdd while the unit is off and never floats. vbp is not used here.} 0 60 0 0 0.25 0.25 {}
T {Helpers and the DAC sum} 0 160 0 0 0.25 0.25 {}
C {nc_nfet.sym} 0 320 0 0 {name=Nhi model=nmos_lvt l=20n nfin=48}
C {lab_pin.sym} 20 290 0 0 {name=l1 lab=node}
C {lab_pin.sym} -20 320 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 350 0 0 {name=l3 lab=hx}
C {lab_pin.sym} 20 320 0 0 {name=l4 lab=vss}
T {48 fins: input device, on while in is high} 70 355 0 0 0.15 0.15 {}
C {nc_nfet.sym} 420 320 0 0 {name=Nhc model=nmos_lvt l=20n nfin=51}
C {lab_pin.sym} 440 290 0 0 {name=l5 lab=hx}
C {lab_pin.sym} 400 320 0 0 {name=l6 lab=vg}
C {lab_pin.sym} 440 350 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 440 320 0 0 {name=l8 lab=vss}
T {51 fins: stays in saturation at the full DAC sum} 490 355 0 0 0.15 0.15 {}
C {nc_nfet.sym} 840 320 0 0 {name=Nsd model=nmos_lvt l=20n nfin=22}
C {lab_pin.sym} 860 290 0 0 {name=l9 lab=vg}
C {lab_pin.sym} 820 320 0 0 {name=l10 lab=vg}
C {lab_pin.sym} 860 350 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 860 320 0 0 {name=l12 lab=vss}
T {22 fins: takes the DAC sum, helper gain 51/22} 910 355 0 0 0.15 0.15 {}
C {nc_nfet.sym} 1260 320 0 0 {name=Nsm model=nmos_lvt l=20n nfin=11}
C {lab_pin.sym} 1280 290 0 0 {name=l13 lab=vgp}
C {lab_pin.sym} 1240 320 0 0 {name=l14 lab=vg}
C {lab_pin.sym} 1280 350 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1280 320 0 0 {name=l16 lab=vss}
T {11 fins: half the sum, to save current} 1330 355 0 0 0.15 0.15 {}
C {nc_pfet.sym} 1680 320 0 0 {name=Npd model=pmos_lvt l=20n nfin=11}
C {lab_pin.sym} 1700 350 0 0 {name=l17 lab=vgp}
C {lab_pin.sym} 1660 320 0 0 {name=l18 lab=vgp}
C {lab_pin.sym} 1700 290 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 1700 320 0 0 {name=l20 lab=vdd}
T {11 fins: same helper gain on the rising edge} 1750 355 0 0 0.15 0.15 {}
C {nc_pfet.sym} 2100 320 0 0 {name=Nphc model=pmos_lvt l=20n nfin=51}
C {lab_pin.sym} 2120 350 0 0 {name=l21 lab=hy}
C {lab_pin.sym} 2080 320 0 0 {name=l22 lab=vgp}
C {lab_pin.sym} 2120 290 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 2120 320 0 0 {name=l24 lab=vdd}
T {51 fins: rising-edge copy of the DAC sum} 2170 355 0 0 0.15 0.15 {}
C {nc_pfet.sym} 0 480 0 0 {name=Nphi model=pmos_lvt l=20n nfin=48}
C {lab_pin.sym} 20 510 0 0 {name=l25 lab=node}
C {lab_pin.sym} -20 480 0 0 {name=l26 lab=in}
C {lab_pin.sym} 20 450 0 0 {name=l27 lab=hy}
C {lab_pin.sym} 20 480 0 0 {name=l28 lab=vdd}
T {48 fins: input device, on while in is low} 70 515 0 0 0.15 0.15 {}
C {nc_cap.sym} 420 480 0 0 {name=Cvg value=\{50f*cfac\}}
C {lab_pin.sym} 420 450 0 0 {name=l29 lab=vg}
C {lab_pin.sym} 420 510 0 0 {name=l30 lab=vss}
T {holds vg against the helper kickback} 490 515 0 0 0.15 0.15 {}
C {nc_cap.sym} 840 480 0 0 {name=Cvgp value=\{50f*cfac\}}
C {lab_pin.sym} 840 450 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 840 510 0 0 {name=l32 lab=vgp}
T {same filter as vg} 910 515 0 0 0.15 0.15 {}
C {nc_cap.sym} 1260 480 0 0 {name=Cw1 value=\{0.15f*cfac\}}
C {lab_pin.sym} 1260 450 0 0 {name=l33 lab=hx}
C {lab_pin.sym} 1260 510 0 0 {name=l34 lab=vss}
C {nc_cap.sym} 1680 480 0 0 {name=Cw2 value=\{0.15f*cfac\}}
C {lab_pin.sym} 1680 450 0 0 {name=l35 lab=hy}
C {lab_pin.sym} 1680 510 0 0 {name=l36 lab=vss}
C {nc_cap.sym} 2100 480 0 0 {name=Cw3 value=\{0.15f*cfac\}}
C {lab_pin.sym} 2100 450 0 0 {name=l37 lab=vg}
C {lab_pin.sym} 2100 510 0 0 {name=l38 lab=vss}
C {nc_cap.sym} 0 640 0 0 {name=Cw4 value=\{0.15f*cfac\}}
C {lab_pin.sym} 0 610 0 0 {name=l39 lab=vgp}
C {lab_pin.sym} 0 670 0 0 {name=l40 lab=vss}
T {DAC bias: every source below runs from vbl with the same current a fin} 0 960 0 0 0.25 0.25 {}
C {nc_nfet.sym} 0 1120 0 0 {name=Nbn model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 1090 0 0 {name=l41 lab=vbl}
C {lab_pin.sym} -20 1120 0 0 {name=l42 lab=vbn}
C {lab_pin.sym} 20 1150 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 20 1120 0 0 {name=l44 lab=vss}
T {4 fins: four fins of the reference current, to stiffen vbl against switching nets} 70 1155 0 0 0.15 0.15 {}
C {nc_pfet.sym} 420 1120 0 0 {name=Nbd model=pmos_lvt l=20n nfin=124}
C {lab_pin.sym} 440 1150 0 0 {name=l45 lab=vbl}
C {lab_pin.sym} 400 1120 0 0 {name=l46 lab=vbl}
C {lab_pin.sym} 440 1090 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 440 1120 0 0 {name=l48 lab=vdd}
T {124 fins: sets the current a fin, and with it the fine LSB} 490 1155 0 0 0.15 0.15 {}
C {nc_pfet.sym} 840 1120 0 0 {name=Nfix model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 860 1150 0 0 {name=l49 lab=vg}
C {lab_pin.sym} 820 1120 0 0 {name=l50 lab=vbl}
C {lab_pin.sym} 860 1090 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 860 1120 0 0 {name=l52 lab=vdd}
T {3 fins: keeps vg biased at code 511 with every prop unit on} 910 1155 0 0 0.15 0.15 {}
C {nc_cap.sym} 1260 1120 0 0 {name=Cw5 value=\{0.15f*cfac\}}
C {lab_pin.sym} 1260 1090 0 0 {name=l53 lab=vbl}
C {lab_pin.sym} 1260 1150 0 0 {name=l54 lab=vss}
T {Integral DAC: 15 thermometer units of 32 fins and five binary bits, each switch scaled with its source} 0 1440 0 0 0.25 0.25 {}
C {nc_pfet.sym} 0 1600 0 0 {name=Ntc0 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 20 1630 0 0 {name=l55 lab=tc0}
C {lab_pin.sym} -20 1600 0 0 {name=l56 lab=vbl}
C {lab_pin.sym} 20 1570 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 20 1600 0 0 {name=l58 lab=vdd}
T {32 fins: one unit, exactly 32 times bit 0} 70 1635 0 0 0.15 0.15 {}
C {nc_pfet.sym} 420 1600 0 0 {name=Nts0 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 440 1630 0 0 {name=l59 lab=vg}
C {lab_pin.sym} 400 1600 0 0 {name=l60 lab=fine_t[0]}
C {lab_pin.sym} 440 1570 0 0 {name=l61 lab=tc0}
C {lab_pin.sym} 440 1600 0 0 {name=l62 lab=vdd}
T {32 fins: switch, off when the bit is high} 490 1635 0 0 0.15 0.15 {}
C {nc_cap.sym} 840 1600 0 0 {name=Cw6 value=\{0.15f*cfac\}}
C {lab_pin.sym} 840 1570 0 0 {name=l63 lab=tc0}
C {lab_pin.sym} 840 1630 0 0 {name=l64 lab=vss}
C {nc_pfet.sym} 1260 1600 0 0 {name=Ntc1 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 1280 1630 0 0 {name=l65 lab=tc1}
C {lab_pin.sym} 1240 1600 0 0 {name=l66 lab=vbl}
C {lab_pin.sym} 1280 1570 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1280 1600 0 0 {name=l68 lab=vdd}
T {32 fins: one unit, exactly 32 times bit 0} 1330 1635 0 0 0.15 0.15 {}
C {nc_pfet.sym} 1680 1600 0 0 {name=Nts1 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 1700 1630 0 0 {name=l69 lab=vg}
C {lab_pin.sym} 1660 1600 0 0 {name=l70 lab=fine_t[1]}
C {lab_pin.sym} 1700 1570 0 0 {name=l71 lab=tc1}
C {lab_pin.sym} 1700 1600 0 0 {name=l72 lab=vdd}
T {32 fins: switch, off when the bit is high} 1750 1635 0 0 0.15 0.15 {}
C {nc_cap.sym} 2100 1600 0 0 {name=Cw7 value=\{0.15f*cfac\}}
C {lab_pin.sym} 2100 1570 0 0 {name=l73 lab=tc1}
C {lab_pin.sym} 2100 1630 0 0 {name=l74 lab=vss}
C {nc_pfet.sym} 0 1760 0 0 {name=Ntc2 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 20 1790 0 0 {name=l75 lab=tc2}
C {lab_pin.sym} -20 1760 0 0 {name=l76 lab=vbl}
C {lab_pin.sym} 20 1730 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 20 1760 0 0 {name=l78 lab=vdd}
T {32 fins: one unit, exactly 32 times bit 0} 70 1795 0 0 0.15 0.15 {}
C {nc_pfet.sym} 420 1760 0 0 {name=Nts2 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 440 1790 0 0 {name=l79 lab=vg}
C {lab_pin.sym} 400 1760 0 0 {name=l80 lab=fine_t[2]}
C {lab_pin.sym} 440 1730 0 0 {name=l81 lab=tc2}
C {lab_pin.sym} 440 1760 0 0 {name=l82 lab=vdd}
T {32 fins: switch, off when the bit is high} 490 1795 0 0 0.15 0.15 {}
C {nc_cap.sym} 840 1760 0 0 {name=Cw8 value=\{0.15f*cfac\}}
C {lab_pin.sym} 840 1730 0 0 {name=l83 lab=tc2}
C {lab_pin.sym} 840 1790 0 0 {name=l84 lab=vss}
C {nc_pfet.sym} 1260 1760 0 0 {name=Ntc3 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 1280 1790 0 0 {name=l85 lab=tc3}
C {lab_pin.sym} 1240 1760 0 0 {name=l86 lab=vbl}
C {lab_pin.sym} 1280 1730 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 1280 1760 0 0 {name=l88 lab=vdd}
T {32 fins: one unit, exactly 32 times bit 0} 1330 1795 0 0 0.15 0.15 {}
C {nc_pfet.sym} 1680 1760 0 0 {name=Nts3 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 1700 1790 0 0 {name=l89 lab=vg}
C {lab_pin.sym} 1660 1760 0 0 {name=l90 lab=fine_t[3]}
C {lab_pin.sym} 1700 1730 0 0 {name=l91 lab=tc3}
C {lab_pin.sym} 1700 1760 0 0 {name=l92 lab=vdd}
T {32 fins: switch, off when the bit is high} 1750 1795 0 0 0.15 0.15 {}
C {nc_cap.sym} 2100 1760 0 0 {name=Cw9 value=\{0.15f*cfac\}}
C {lab_pin.sym} 2100 1730 0 0 {name=l93 lab=tc3}
C {lab_pin.sym} 2100 1790 0 0 {name=l94 lab=vss}
C {nc_pfet.sym} 0 1920 0 0 {name=Ntc4 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 20 1950 0 0 {name=l95 lab=tc4}
C {lab_pin.sym} -20 1920 0 0 {name=l96 lab=vbl}
C {lab_pin.sym} 20 1890 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 20 1920 0 0 {name=l98 lab=vdd}
T {32 fins: one unit, exactly 32 times bit 0} 70 1955 0 0 0.15 0.15 {}
C {nc_pfet.sym} 420 1920 0 0 {name=Nts4 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 440 1950 0 0 {name=l99 lab=vg}
C {lab_pin.sym} 400 1920 0 0 {name=l100 lab=fine_t[4]}
C {lab_pin.sym} 440 1890 0 0 {name=l101 lab=tc4}
C {lab_pin.sym} 440 1920 0 0 {name=l102 lab=vdd}
T {32 fins: switch, off when the bit is high} 490 1955 0 0 0.15 0.15 {}
C {nc_cap.sym} 840 1920 0 0 {name=Cw10 value=\{0.15f*cfac\}}
C {lab_pin.sym} 840 1890 0 0 {name=l103 lab=tc4}
C {lab_pin.sym} 840 1950 0 0 {name=l104 lab=vss}
C {nc_pfet.sym} 1260 1920 0 0 {name=Ntc5 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 1280 1950 0 0 {name=l105 lab=tc5}
C {lab_pin.sym} 1240 1920 0 0 {name=l106 lab=vbl}
C {lab_pin.sym} 1280 1890 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 1280 1920 0 0 {name=l108 lab=vdd}
T {32 fins: one unit, exactly 32 times bit 0} 1330 1955 0 0 0.15 0.15 {}
C {nc_pfet.sym} 1680 1920 0 0 {name=Nts5 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 1700 1950 0 0 {name=l109 lab=vg}
C {lab_pin.sym} 1660 1920 0 0 {name=l110 lab=fine_t[5]}
C {lab_pin.sym} 1700 1890 0 0 {name=l111 lab=tc5}
C {lab_pin.sym} 1700 1920 0 0 {name=l112 lab=vdd}
T {32 fins: switch, off when the bit is high} 1750 1955 0 0 0.15 0.15 {}
C {nc_cap.sym} 2100 1920 0 0 {name=Cw11 value=\{0.15f*cfac\}}
C {lab_pin.sym} 2100 1890 0 0 {name=l113 lab=tc5}
C {lab_pin.sym} 2100 1950 0 0 {name=l114 lab=vss}
C {nc_pfet.sym} 0 2080 0 0 {name=Ntc6 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 20 2110 0 0 {name=l115 lab=tc6}
C {lab_pin.sym} -20 2080 0 0 {name=l116 lab=vbl}
C {lab_pin.sym} 20 2050 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 20 2080 0 0 {name=l118 lab=vdd}
T {32 fins: one unit, exactly 32 times bit 0} 70 2115 0 0 0.15 0.15 {}
C {nc_pfet.sym} 420 2080 0 0 {name=Nts6 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 440 2110 0 0 {name=l119 lab=vg}
C {lab_pin.sym} 400 2080 0 0 {name=l120 lab=fine_t[6]}
C {lab_pin.sym} 440 2050 0 0 {name=l121 lab=tc6}
C {lab_pin.sym} 440 2080 0 0 {name=l122 lab=vdd}
T {32 fins: switch, off when the bit is high} 490 2115 0 0 0.15 0.15 {}
C {nc_cap.sym} 840 2080 0 0 {name=Cw12 value=\{0.15f*cfac\}}
C {lab_pin.sym} 840 2050 0 0 {name=l123 lab=tc6}
C {lab_pin.sym} 840 2110 0 0 {name=l124 lab=vss}
C {nc_pfet.sym} 1260 2080 0 0 {name=Ntc7 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 1280 2110 0 0 {name=l125 lab=tc7}
C {lab_pin.sym} 1240 2080 0 0 {name=l126 lab=vbl}
C {lab_pin.sym} 1280 2050 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 1280 2080 0 0 {name=l128 lab=vdd}
T {32 fins: one unit, exactly 32 times bit 0} 1330 2115 0 0 0.15 0.15 {}
C {nc_pfet.sym} 1680 2080 0 0 {name=Nts7 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 1700 2110 0 0 {name=l129 lab=vg}
C {lab_pin.sym} 1660 2080 0 0 {name=l130 lab=fine_t[7]}
C {lab_pin.sym} 1700 2050 0 0 {name=l131 lab=tc7}
C {lab_pin.sym} 1700 2080 0 0 {name=l132 lab=vdd}
T {32 fins: switch, off when the bit is high} 1750 2115 0 0 0.15 0.15 {}
C {nc_cap.sym} 2100 2080 0 0 {name=Cw13 value=\{0.15f*cfac\}}
C {lab_pin.sym} 2100 2050 0 0 {name=l133 lab=tc7}
C {lab_pin.sym} 2100 2110 0 0 {name=l134 lab=vss}
C {nc_pfet.sym} 0 2240 0 0 {name=Ntc8 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 20 2270 0 0 {name=l135 lab=tc8}
C {lab_pin.sym} -20 2240 0 0 {name=l136 lab=vbl}
C {lab_pin.sym} 20 2210 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 20 2240 0 0 {name=l138 lab=vdd}
T {32 fins: one unit, exactly 32 times bit 0} 70 2275 0 0 0.15 0.15 {}
C {nc_pfet.sym} 420 2240 0 0 {name=Nts8 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 440 2270 0 0 {name=l139 lab=vg}
C {lab_pin.sym} 400 2240 0 0 {name=l140 lab=fine_t[8]}
C {lab_pin.sym} 440 2210 0 0 {name=l141 lab=tc8}
C {lab_pin.sym} 440 2240 0 0 {name=l142 lab=vdd}
T {32 fins: switch, off when the bit is high} 490 2275 0 0 0.15 0.15 {}
C {nc_cap.sym} 840 2240 0 0 {name=Cw14 value=\{0.15f*cfac\}}
C {lab_pin.sym} 840 2210 0 0 {name=l143 lab=tc8}
C {lab_pin.sym} 840 2270 0 0 {name=l144 lab=vss}
C {nc_pfet.sym} 1260 2240 0 0 {name=Ntc9 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 1280 2270 0 0 {name=l145 lab=tc9}
C {lab_pin.sym} 1240 2240 0 0 {name=l146 lab=vbl}
C {lab_pin.sym} 1280 2210 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 1280 2240 0 0 {name=l148 lab=vdd}
T {32 fins: one unit, exactly 32 times bit 0} 1330 2275 0 0 0.15 0.15 {}
C {nc_pfet.sym} 1680 2240 0 0 {name=Nts9 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 1700 2270 0 0 {name=l149 lab=vg}
C {lab_pin.sym} 1660 2240 0 0 {name=l150 lab=fine_t[9]}
C {lab_pin.sym} 1700 2210 0 0 {name=l151 lab=tc9}
C {lab_pin.sym} 1700 2240 0 0 {name=l152 lab=vdd}
T {32 fins: switch, off when the bit is high} 1750 2275 0 0 0.15 0.15 {}
C {nc_cap.sym} 2100 2240 0 0 {name=Cw15 value=\{0.15f*cfac\}}
C {lab_pin.sym} 2100 2210 0 0 {name=l153 lab=tc9}
C {lab_pin.sym} 2100 2270 0 0 {name=l154 lab=vss}
C {nc_pfet.sym} 0 2400 0 0 {name=Ntc10 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 20 2430 0 0 {name=l155 lab=tc10}
C {lab_pin.sym} -20 2400 0 0 {name=l156 lab=vbl}
C {lab_pin.sym} 20 2370 0 0 {name=l157 lab=vdd}
C {lab_pin.sym} 20 2400 0 0 {name=l158 lab=vdd}
T {32 fins: one unit, exactly 32 times bit 0} 70 2435 0 0 0.15 0.15 {}
C {nc_pfet.sym} 420 2400 0 0 {name=Nts10 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 440 2430 0 0 {name=l159 lab=vg}
C {lab_pin.sym} 400 2400 0 0 {name=l160 lab=fine_t[10]}
C {lab_pin.sym} 440 2370 0 0 {name=l161 lab=tc10}
C {lab_pin.sym} 440 2400 0 0 {name=l162 lab=vdd}
T {32 fins: switch, off when the bit is high} 490 2435 0 0 0.15 0.15 {}
C {nc_cap.sym} 840 2400 0 0 {name=Cw16 value=\{0.15f*cfac\}}
C {lab_pin.sym} 840 2370 0 0 {name=l163 lab=tc10}
C {lab_pin.sym} 840 2430 0 0 {name=l164 lab=vss}
C {nc_pfet.sym} 1260 2400 0 0 {name=Ntc11 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 1280 2430 0 0 {name=l165 lab=tc11}
C {lab_pin.sym} 1240 2400 0 0 {name=l166 lab=vbl}
C {lab_pin.sym} 1280 2370 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 1280 2400 0 0 {name=l168 lab=vdd}
T {32 fins: one unit, exactly 32 times bit 0} 1330 2435 0 0 0.15 0.15 {}
C {nc_pfet.sym} 1680 2400 0 0 {name=Nts11 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 1700 2430 0 0 {name=l169 lab=vg}
C {lab_pin.sym} 1660 2400 0 0 {name=l170 lab=fine_t[11]}
C {lab_pin.sym} 1700 2370 0 0 {name=l171 lab=tc11}
C {lab_pin.sym} 1700 2400 0 0 {name=l172 lab=vdd}
T {32 fins: switch, off when the bit is high} 1750 2435 0 0 0.15 0.15 {}
C {nc_cap.sym} 2100 2400 0 0 {name=Cw17 value=\{0.15f*cfac\}}
C {lab_pin.sym} 2100 2370 0 0 {name=l173 lab=tc11}
C {lab_pin.sym} 2100 2430 0 0 {name=l174 lab=vss}
C {nc_pfet.sym} 0 2560 0 0 {name=Ntc12 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 20 2590 0 0 {name=l175 lab=tc12}
C {lab_pin.sym} -20 2560 0 0 {name=l176 lab=vbl}
C {lab_pin.sym} 20 2530 0 0 {name=l177 lab=vdd}
C {lab_pin.sym} 20 2560 0 0 {name=l178 lab=vdd}
T {32 fins: one unit, exactly 32 times bit 0} 70 2595 0 0 0.15 0.15 {}
C {nc_pfet.sym} 420 2560 0 0 {name=Nts12 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 440 2590 0 0 {name=l179 lab=vg}
C {lab_pin.sym} 400 2560 0 0 {name=l180 lab=fine_t[12]}
C {lab_pin.sym} 440 2530 0 0 {name=l181 lab=tc12}
C {lab_pin.sym} 440 2560 0 0 {name=l182 lab=vdd}
T {32 fins: switch, off when the bit is high} 490 2595 0 0 0.15 0.15 {}
C {nc_cap.sym} 840 2560 0 0 {name=Cw18 value=\{0.15f*cfac\}}
C {lab_pin.sym} 840 2530 0 0 {name=l183 lab=tc12}
C {lab_pin.sym} 840 2590 0 0 {name=l184 lab=vss}
C {nc_pfet.sym} 1260 2560 0 0 {name=Ntc13 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 1280 2590 0 0 {name=l185 lab=tc13}
C {lab_pin.sym} 1240 2560 0 0 {name=l186 lab=vbl}
C {lab_pin.sym} 1280 2530 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 1280 2560 0 0 {name=l188 lab=vdd}
T {32 fins: one unit, exactly 32 times bit 0} 1330 2595 0 0 0.15 0.15 {}
C {nc_pfet.sym} 1680 2560 0 0 {name=Nts13 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 1700 2590 0 0 {name=l189 lab=vg}
C {lab_pin.sym} 1660 2560 0 0 {name=l190 lab=fine_t[13]}
C {lab_pin.sym} 1700 2530 0 0 {name=l191 lab=tc13}
C {lab_pin.sym} 1700 2560 0 0 {name=l192 lab=vdd}
T {32 fins: switch, off when the bit is high} 1750 2595 0 0 0.15 0.15 {}
C {nc_cap.sym} 2100 2560 0 0 {name=Cw19 value=\{0.15f*cfac\}}
C {lab_pin.sym} 2100 2530 0 0 {name=l193 lab=tc13}
C {lab_pin.sym} 2100 2590 0 0 {name=l194 lab=vss}
C {nc_pfet.sym} 0 2720 0 0 {name=Ntc14 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 20 2750 0 0 {name=l195 lab=tc14}
C {lab_pin.sym} -20 2720 0 0 {name=l196 lab=vbl}
C {lab_pin.sym} 20 2690 0 0 {name=l197 lab=vdd}
C {lab_pin.sym} 20 2720 0 0 {name=l198 lab=vdd}
T {32 fins: one unit, exactly 32 times bit 0} 70 2755 0 0 0.15 0.15 {}
C {nc_pfet.sym} 420 2720 0 0 {name=Nts14 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 440 2750 0 0 {name=l199 lab=vg}
C {lab_pin.sym} 400 2720 0 0 {name=l200 lab=fine_t[14]}
C {lab_pin.sym} 440 2690 0 0 {name=l201 lab=tc14}
C {lab_pin.sym} 440 2720 0 0 {name=l202 lab=vdd}
T {32 fins: switch, off when the bit is high} 490 2755 0 0 0.15 0.15 {}
C {nc_cap.sym} 840 2720 0 0 {name=Cw20 value=\{0.15f*cfac\}}
C {lab_pin.sym} 840 2690 0 0 {name=l203 lab=tc14}
C {lab_pin.sym} 840 2750 0 0 {name=l204 lab=vss}
C {nc_pfet.sym} 1260 2720 0 0 {name=Nbc0 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 2750 0 0 {name=l205 lab=bc0}
C {lab_pin.sym} 1240 2720 0 0 {name=l206 lab=vbl}
C {lab_pin.sym} 1280 2690 0 0 {name=l207 lab=vdd}
C {lab_pin.sym} 1280 2720 0 0 {name=l208 lab=vdd}
T {1 fin: bit 0} 1330 2755 0 0 0.15 0.15 {}
C {nc_pfet.sym} 1680 2720 0 0 {name=Nbs0 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1700 2750 0 0 {name=l209 lab=vg}
C {lab_pin.sym} 1660 2720 0 0 {name=l210 lab=fine_b[0]}
C {lab_pin.sym} 1700 2690 0 0 {name=l211 lab=bc0}
C {lab_pin.sym} 1700 2720 0 0 {name=l212 lab=vdd}
T {1 fin: switch scaled with its source} 1750 2755 0 0 0.15 0.15 {}
C {nc_cap.sym} 2100 2720 0 0 {name=Cw21 value=\{0.15f*cfac\}}
C {lab_pin.sym} 2100 2690 0 0 {name=l213 lab=bc0}
C {lab_pin.sym} 2100 2750 0 0 {name=l214 lab=vss}
C {nc_pfet.sym} 0 2880 0 0 {name=Nbc1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 2910 0 0 {name=l215 lab=bc1}
C {lab_pin.sym} -20 2880 0 0 {name=l216 lab=vbl}
C {lab_pin.sym} 20 2850 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} 20 2880 0 0 {name=l218 lab=vdd}
T {2 fins: bit 1} 70 2915 0 0 0.15 0.15 {}
C {nc_pfet.sym} 420 2880 0 0 {name=Nbs1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 440 2910 0 0 {name=l219 lab=vg}
C {lab_pin.sym} 400 2880 0 0 {name=l220 lab=fine_b[1]}
C {lab_pin.sym} 440 2850 0 0 {name=l221 lab=bc1}
C {lab_pin.sym} 440 2880 0 0 {name=l222 lab=vdd}
T {2 fins: switch scaled with its source} 490 2915 0 0 0.15 0.15 {}
C {nc_cap.sym} 840 2880 0 0 {name=Cw22 value=\{0.15f*cfac\}}
C {lab_pin.sym} 840 2850 0 0 {name=l223 lab=bc1}
C {lab_pin.sym} 840 2910 0 0 {name=l224 lab=vss}
C {nc_pfet.sym} 1260 2880 0 0 {name=Nbc2 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1280 2910 0 0 {name=l225 lab=bc2}
C {lab_pin.sym} 1240 2880 0 0 {name=l226 lab=vbl}
C {lab_pin.sym} 1280 2850 0 0 {name=l227 lab=vdd}
C {lab_pin.sym} 1280 2880 0 0 {name=l228 lab=vdd}
T {4 fins: bit 2} 1330 2915 0 0 0.15 0.15 {}
C {nc_pfet.sym} 1680 2880 0 0 {name=Nbs2 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1700 2910 0 0 {name=l229 lab=vg}
C {lab_pin.sym} 1660 2880 0 0 {name=l230 lab=fine_b[2]}
C {lab_pin.sym} 1700 2850 0 0 {name=l231 lab=bc2}
C {lab_pin.sym} 1700 2880 0 0 {name=l232 lab=vdd}
T {4 fins: switch scaled with its source} 1750 2915 0 0 0.15 0.15 {}
C {nc_cap.sym} 2100 2880 0 0 {name=Cw23 value=\{0.15f*cfac\}}
C {lab_pin.sym} 2100 2850 0 0 {name=l233 lab=bc2}
C {lab_pin.sym} 2100 2910 0 0 {name=l234 lab=vss}
C {nc_pfet.sym} 0 3040 0 0 {name=Nbc3 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 20 3070 0 0 {name=l235 lab=bc3}
C {lab_pin.sym} -20 3040 0 0 {name=l236 lab=vbl}
C {lab_pin.sym} 20 3010 0 0 {name=l237 lab=vdd}
C {lab_pin.sym} 20 3040 0 0 {name=l238 lab=vdd}
T {8 fins: bit 3} 70 3075 0 0 0.15 0.15 {}
C {nc_pfet.sym} 420 3040 0 0 {name=Nbs3 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 440 3070 0 0 {name=l239 lab=vg}
C {lab_pin.sym} 400 3040 0 0 {name=l240 lab=fine_b[3]}
C {lab_pin.sym} 440 3010 0 0 {name=l241 lab=bc3}
C {lab_pin.sym} 440 3040 0 0 {name=l242 lab=vdd}
T {8 fins: switch scaled with its source} 490 3075 0 0 0.15 0.15 {}
C {nc_cap.sym} 840 3040 0 0 {name=Cw24 value=\{0.15f*cfac\}}
C {lab_pin.sym} 840 3010 0 0 {name=l243 lab=bc3}
C {lab_pin.sym} 840 3070 0 0 {name=l244 lab=vss}
C {nc_pfet.sym} 1260 3040 0 0 {name=Nbc4 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1280 3070 0 0 {name=l245 lab=bc4}
C {lab_pin.sym} 1240 3040 0 0 {name=l246 lab=vbl}
C {lab_pin.sym} 1280 3010 0 0 {name=l247 lab=vdd}
C {lab_pin.sym} 1280 3040 0 0 {name=l248 lab=vdd}
T {16 fins: bit 4} 1330 3075 0 0 0.15 0.15 {}
C {nc_pfet.sym} 1680 3040 0 0 {name=Nbs4 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1700 3070 0 0 {name=l249 lab=vg}
C {lab_pin.sym} 1660 3040 0 0 {name=l250 lab=fine_b[4]}
C {lab_pin.sym} 1700 3010 0 0 {name=l251 lab=bc4}
C {lab_pin.sym} 1700 3040 0 0 {name=l252 lab=vdd}
T {16 fins: switch scaled with its source} 1750 3075 0 0 0.15 0.15 {}
C {nc_cap.sym} 2100 3040 0 0 {name=Cw25 value=\{0.15f*cfac\}}
C {lab_pin.sym} 2100 3010 0 0 {name=l253 lab=bc4}
C {lab_pin.sym} 2100 3070 0 0 {name=l254 lab=vss}
T {Proportional DAC: 15 units of one bit 0 each, a ninth of which is taken out of the DAC sum} 0 3360 0 0 0.25 0.25 {}
C {nc_nfet.sym} 0 3520 0 0 {name=Nqd model=nmos_lvt l=20n nfin=9}
C {lab_pin.sym} 20 3490 0 0 {name=l255 lab=vq}
C {lab_pin.sym} -20 3520 0 0 {name=l256 lab=vq}
C {lab_pin.sym} 20 3550 0 0 {name=l257 lab=vss}
C {lab_pin.sym} 20 3520 0 0 {name=l258 lab=vss}
T {9 fins: takes the prop sum} 70 3555 0 0 0.15 0.15 {}
C {nc_nfet.sym} 420 3520 0 0 {name=Nqm model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 3490 0 0 {name=l259 lab=vg}
C {lab_pin.sym} 400 3520 0 0 {name=l260 lab=vq}
C {lab_pin.sym} 440 3550 0 0 {name=l261 lab=vss}
C {lab_pin.sym} 440 3520 0 0 {name=l262 lab=vss}
T {1 fin: prop unit near an eighth of bit 0, as Nqm sits at the higher drain voltage} 490 3555 0 0 0.15 0.15 {}
C {nc_cap.sym} 840 3520 0 0 {name=Cw26 value=\{0.15f*cfac\}}
C {lab_pin.sym} 840 3490 0 0 {name=l263 lab=vq}
C {lab_pin.sym} 840 3550 0 0 {name=l264 lab=vss}
C {nc_pfet.sym} 1260 3520 0 0 {name=Nuc0 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 3550 0 0 {name=l265 lab=uc0}
C {lab_pin.sym} 1240 3520 0 0 {name=l266 lab=vbl}
C {lab_pin.sym} 1280 3490 0 0 {name=l267 lab=vdd}
C {lab_pin.sym} 1280 3520 0 0 {name=l268 lab=vdd}
T {1 fin: one bit 0 of current} 1330 3555 0 0 0.15 0.15 {}
C {nc_nfet.sym} 1680 3520 0 0 {name=Nus0 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1700 3490 0 0 {name=l269 lab=vq}
C {lab_pin.sym} 1660 3520 0 0 {name=l270 lab=prop[0]}
C {lab_pin.sym} 1700 3550 0 0 {name=l271 lab=uc0}
C {lab_pin.sym} 1700 3520 0 0 {name=l272 lab=vss}
T {1 fin: switch, on when the bit is high} 1750 3555 0 0 0.15 0.15 {}
C {nc_cap.sym} 2100 3520 0 0 {name=Cw27 value=\{0.15f*cfac\}}
C {lab_pin.sym} 2100 3490 0 0 {name=l273 lab=uc0}
C {lab_pin.sym} 2100 3550 0 0 {name=l274 lab=vss}
C {nc_pfet.sym} 0 3680 0 0 {name=Nuc1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 3710 0 0 {name=l275 lab=uc1}
C {lab_pin.sym} -20 3680 0 0 {name=l276 lab=vbl}
C {lab_pin.sym} 20 3650 0 0 {name=l277 lab=vdd}
C {lab_pin.sym} 20 3680 0 0 {name=l278 lab=vdd}
T {1 fin: one bit 0 of current} 70 3715 0 0 0.15 0.15 {}
C {nc_nfet.sym} 420 3680 0 0 {name=Nus1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 3650 0 0 {name=l279 lab=vq}
C {lab_pin.sym} 400 3680 0 0 {name=l280 lab=prop[1]}
C {lab_pin.sym} 440 3710 0 0 {name=l281 lab=uc1}
C {lab_pin.sym} 440 3680 0 0 {name=l282 lab=vss}
T {1 fin: switch, on when the bit is high} 490 3715 0 0 0.15 0.15 {}
C {nc_cap.sym} 840 3680 0 0 {name=Cw28 value=\{0.15f*cfac\}}
C {lab_pin.sym} 840 3650 0 0 {name=l283 lab=uc1}
C {lab_pin.sym} 840 3710 0 0 {name=l284 lab=vss}
C {nc_pfet.sym} 1260 3680 0 0 {name=Nuc2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 3710 0 0 {name=l285 lab=uc2}
C {lab_pin.sym} 1240 3680 0 0 {name=l286 lab=vbl}
C {lab_pin.sym} 1280 3650 0 0 {name=l287 lab=vdd}
C {lab_pin.sym} 1280 3680 0 0 {name=l288 lab=vdd}
T {1 fin: one bit 0 of current} 1330 3715 0 0 0.15 0.15 {}
C {nc_nfet.sym} 1680 3680 0 0 {name=Nus2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1700 3650 0 0 {name=l289 lab=vq}
C {lab_pin.sym} 1660 3680 0 0 {name=l290 lab=prop[2]}
C {lab_pin.sym} 1700 3710 0 0 {name=l291 lab=uc2}
C {lab_pin.sym} 1700 3680 0 0 {name=l292 lab=vss}
T {1 fin: switch, on when the bit is high} 1750 3715 0 0 0.15 0.15 {}
C {nc_cap.sym} 2100 3680 0 0 {name=Cw29 value=\{0.15f*cfac\}}
C {lab_pin.sym} 2100 3650 0 0 {name=l293 lab=uc2}
C {lab_pin.sym} 2100 3710 0 0 {name=l294 lab=vss}
C {nc_pfet.sym} 0 3840 0 0 {name=Nuc3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 3870 0 0 {name=l295 lab=uc3}
C {lab_pin.sym} -20 3840 0 0 {name=l296 lab=vbl}
C {lab_pin.sym} 20 3810 0 0 {name=l297 lab=vdd}
C {lab_pin.sym} 20 3840 0 0 {name=l298 lab=vdd}
T {1 fin: one bit 0 of current} 70 3875 0 0 0.15 0.15 {}
C {nc_nfet.sym} 420 3840 0 0 {name=Nus3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 3810 0 0 {name=l299 lab=vq}
C {lab_pin.sym} 400 3840 0 0 {name=l300 lab=prop[3]}
C {lab_pin.sym} 440 3870 0 0 {name=l301 lab=uc3}
C {lab_pin.sym} 440 3840 0 0 {name=l302 lab=vss}
T {1 fin: switch, on when the bit is high} 490 3875 0 0 0.15 0.15 {}
C {nc_cap.sym} 840 3840 0 0 {name=Cw30 value=\{0.15f*cfac\}}
C {lab_pin.sym} 840 3810 0 0 {name=l303 lab=uc3}
C {lab_pin.sym} 840 3870 0 0 {name=l304 lab=vss}
C {nc_pfet.sym} 1260 3840 0 0 {name=Nuc4 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 3870 0 0 {name=l305 lab=uc4}
C {lab_pin.sym} 1240 3840 0 0 {name=l306 lab=vbl}
C {lab_pin.sym} 1280 3810 0 0 {name=l307 lab=vdd}
C {lab_pin.sym} 1280 3840 0 0 {name=l308 lab=vdd}
T {1 fin: one bit 0 of current} 1330 3875 0 0 0.15 0.15 {}
C {nc_nfet.sym} 1680 3840 0 0 {name=Nus4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1700 3810 0 0 {name=l309 lab=vq}
C {lab_pin.sym} 1660 3840 0 0 {name=l310 lab=prop[4]}
C {lab_pin.sym} 1700 3870 0 0 {name=l311 lab=uc4}
C {lab_pin.sym} 1700 3840 0 0 {name=l312 lab=vss}
T {1 fin: switch, on when the bit is high} 1750 3875 0 0 0.15 0.15 {}
C {nc_cap.sym} 2100 3840 0 0 {name=Cw31 value=\{0.15f*cfac\}}
C {lab_pin.sym} 2100 3810 0 0 {name=l313 lab=uc4}
C {lab_pin.sym} 2100 3870 0 0 {name=l314 lab=vss}
C {nc_pfet.sym} 0 4000 0 0 {name=Nuc5 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 4030 0 0 {name=l315 lab=uc5}
C {lab_pin.sym} -20 4000 0 0 {name=l316 lab=vbl}
C {lab_pin.sym} 20 3970 0 0 {name=l317 lab=vdd}
C {lab_pin.sym} 20 4000 0 0 {name=l318 lab=vdd}
T {1 fin: one bit 0 of current} 70 4035 0 0 0.15 0.15 {}
C {nc_nfet.sym} 420 4000 0 0 {name=Nus5 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 3970 0 0 {name=l319 lab=vq}
C {lab_pin.sym} 400 4000 0 0 {name=l320 lab=prop[5]}
C {lab_pin.sym} 440 4030 0 0 {name=l321 lab=uc5}
C {lab_pin.sym} 440 4000 0 0 {name=l322 lab=vss}
T {1 fin: switch, on when the bit is high} 490 4035 0 0 0.15 0.15 {}
C {nc_cap.sym} 840 4000 0 0 {name=Cw32 value=\{0.15f*cfac\}}
C {lab_pin.sym} 840 3970 0 0 {name=l323 lab=uc5}
C {lab_pin.sym} 840 4030 0 0 {name=l324 lab=vss}
C {nc_pfet.sym} 1260 4000 0 0 {name=Nuc6 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 4030 0 0 {name=l325 lab=uc6}
C {lab_pin.sym} 1240 4000 0 0 {name=l326 lab=vbl}
C {lab_pin.sym} 1280 3970 0 0 {name=l327 lab=vdd}
C {lab_pin.sym} 1280 4000 0 0 {name=l328 lab=vdd}
T {1 fin: one bit 0 of current} 1330 4035 0 0 0.15 0.15 {}
C {nc_nfet.sym} 1680 4000 0 0 {name=Nus6 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1700 3970 0 0 {name=l329 lab=vq}
C {lab_pin.sym} 1660 4000 0 0 {name=l330 lab=prop[6]}
C {lab_pin.sym} 1700 4030 0 0 {name=l331 lab=uc6}
C {lab_pin.sym} 1700 4000 0 0 {name=l332 lab=vss}
T {1 fin: switch, on when the bit is high} 1750 4035 0 0 0.15 0.15 {}
C {nc_cap.sym} 2100 4000 0 0 {name=Cw33 value=\{0.15f*cfac\}}
C {lab_pin.sym} 2100 3970 0 0 {name=l333 lab=uc6}
C {lab_pin.sym} 2100 4030 0 0 {name=l334 lab=vss}
C {nc_pfet.sym} 0 4160 0 0 {name=Nuc7 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 4190 0 0 {name=l335 lab=uc7}
C {lab_pin.sym} -20 4160 0 0 {name=l336 lab=vbl}
C {lab_pin.sym} 20 4130 0 0 {name=l337 lab=vdd}
C {lab_pin.sym} 20 4160 0 0 {name=l338 lab=vdd}
T {1 fin: one bit 0 of current} 70 4195 0 0 0.15 0.15 {}
C {nc_nfet.sym} 420 4160 0 0 {name=Nus7 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 4130 0 0 {name=l339 lab=vq}
C {lab_pin.sym} 400 4160 0 0 {name=l340 lab=prop[7]}
C {lab_pin.sym} 440 4190 0 0 {name=l341 lab=uc7}
C {lab_pin.sym} 440 4160 0 0 {name=l342 lab=vss}
T {1 fin: switch, on when the bit is high} 490 4195 0 0 0.15 0.15 {}
C {nc_cap.sym} 840 4160 0 0 {name=Cw34 value=\{0.15f*cfac\}}
C {lab_pin.sym} 840 4130 0 0 {name=l343 lab=uc7}
C {lab_pin.sym} 840 4190 0 0 {name=l344 lab=vss}
C {nc_pfet.sym} 1260 4160 0 0 {name=Nuc8 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 4190 0 0 {name=l345 lab=uc8}
C {lab_pin.sym} 1240 4160 0 0 {name=l346 lab=vbl}
C {lab_pin.sym} 1280 4130 0 0 {name=l347 lab=vdd}
C {lab_pin.sym} 1280 4160 0 0 {name=l348 lab=vdd}
T {1 fin: one bit 0 of current} 1330 4195 0 0 0.15 0.15 {}
C {nc_nfet.sym} 1680 4160 0 0 {name=Nus8 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1700 4130 0 0 {name=l349 lab=vq}
C {lab_pin.sym} 1660 4160 0 0 {name=l350 lab=prop[8]}
C {lab_pin.sym} 1700 4190 0 0 {name=l351 lab=uc8}
C {lab_pin.sym} 1700 4160 0 0 {name=l352 lab=vss}
T {1 fin: switch, on when the bit is high} 1750 4195 0 0 0.15 0.15 {}
C {nc_cap.sym} 2100 4160 0 0 {name=Cw35 value=\{0.15f*cfac\}}
C {lab_pin.sym} 2100 4130 0 0 {name=l353 lab=uc8}
C {lab_pin.sym} 2100 4190 0 0 {name=l354 lab=vss}
C {nc_pfet.sym} 0 4320 0 0 {name=Nuc9 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 4350 0 0 {name=l355 lab=uc9}
C {lab_pin.sym} -20 4320 0 0 {name=l356 lab=vbl}
C {lab_pin.sym} 20 4290 0 0 {name=l357 lab=vdd}
C {lab_pin.sym} 20 4320 0 0 {name=l358 lab=vdd}
T {1 fin: one bit 0 of current} 70 4355 0 0 0.15 0.15 {}
C {nc_nfet.sym} 420 4320 0 0 {name=Nus9 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 4290 0 0 {name=l359 lab=vq}
C {lab_pin.sym} 400 4320 0 0 {name=l360 lab=prop[9]}
C {lab_pin.sym} 440 4350 0 0 {name=l361 lab=uc9}
C {lab_pin.sym} 440 4320 0 0 {name=l362 lab=vss}
T {1 fin: switch, on when the bit is high} 490 4355 0 0 0.15 0.15 {}
C {nc_cap.sym} 840 4320 0 0 {name=Cw36 value=\{0.15f*cfac\}}
C {lab_pin.sym} 840 4290 0 0 {name=l363 lab=uc9}
C {lab_pin.sym} 840 4350 0 0 {name=l364 lab=vss}
C {nc_pfet.sym} 1260 4320 0 0 {name=Nuc10 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 4350 0 0 {name=l365 lab=uc10}
C {lab_pin.sym} 1240 4320 0 0 {name=l366 lab=vbl}
C {lab_pin.sym} 1280 4290 0 0 {name=l367 lab=vdd}
C {lab_pin.sym} 1280 4320 0 0 {name=l368 lab=vdd}
T {1 fin: one bit 0 of current} 1330 4355 0 0 0.15 0.15 {}
C {nc_nfet.sym} 1680 4320 0 0 {name=Nus10 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1700 4290 0 0 {name=l369 lab=vq}
C {lab_pin.sym} 1660 4320 0 0 {name=l370 lab=prop[10]}
C {lab_pin.sym} 1700 4350 0 0 {name=l371 lab=uc10}
C {lab_pin.sym} 1700 4320 0 0 {name=l372 lab=vss}
T {1 fin: switch, on when the bit is high} 1750 4355 0 0 0.15 0.15 {}
C {nc_cap.sym} 2100 4320 0 0 {name=Cw37 value=\{0.15f*cfac\}}
C {lab_pin.sym} 2100 4290 0 0 {name=l373 lab=uc10}
C {lab_pin.sym} 2100 4350 0 0 {name=l374 lab=vss}
C {nc_pfet.sym} 0 4480 0 0 {name=Nuc11 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 4510 0 0 {name=l375 lab=uc11}
C {lab_pin.sym} -20 4480 0 0 {name=l376 lab=vbl}
C {lab_pin.sym} 20 4450 0 0 {name=l377 lab=vdd}
C {lab_pin.sym} 20 4480 0 0 {name=l378 lab=vdd}
T {1 fin: one bit 0 of current} 70 4515 0 0 0.15 0.15 {}
C {nc_nfet.sym} 420 4480 0 0 {name=Nus11 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 4450 0 0 {name=l379 lab=vq}
C {lab_pin.sym} 400 4480 0 0 {name=l380 lab=prop[11]}
C {lab_pin.sym} 440 4510 0 0 {name=l381 lab=uc11}
C {lab_pin.sym} 440 4480 0 0 {name=l382 lab=vss}
T {1 fin: switch, on when the bit is high} 490 4515 0 0 0.15 0.15 {}
C {nc_cap.sym} 840 4480 0 0 {name=Cw38 value=\{0.15f*cfac\}}
C {lab_pin.sym} 840 4450 0 0 {name=l383 lab=uc11}
C {lab_pin.sym} 840 4510 0 0 {name=l384 lab=vss}
C {nc_pfet.sym} 1260 4480 0 0 {name=Nuc12 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 4510 0 0 {name=l385 lab=uc12}
C {lab_pin.sym} 1240 4480 0 0 {name=l386 lab=vbl}
C {lab_pin.sym} 1280 4450 0 0 {name=l387 lab=vdd}
C {lab_pin.sym} 1280 4480 0 0 {name=l388 lab=vdd}
T {1 fin: one bit 0 of current} 1330 4515 0 0 0.15 0.15 {}
C {nc_nfet.sym} 1680 4480 0 0 {name=Nus12 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1700 4450 0 0 {name=l389 lab=vq}
C {lab_pin.sym} 1660 4480 0 0 {name=l390 lab=prop[12]}
C {lab_pin.sym} 1700 4510 0 0 {name=l391 lab=uc12}
C {lab_pin.sym} 1700 4480 0 0 {name=l392 lab=vss}
T {1 fin: switch, on when the bit is high} 1750 4515 0 0 0.15 0.15 {}
C {nc_cap.sym} 2100 4480 0 0 {name=Cw39 value=\{0.15f*cfac\}}
C {lab_pin.sym} 2100 4450 0 0 {name=l393 lab=uc12}
C {lab_pin.sym} 2100 4510 0 0 {name=l394 lab=vss}
C {nc_pfet.sym} 0 4640 0 0 {name=Nuc13 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 4670 0 0 {name=l395 lab=uc13}
C {lab_pin.sym} -20 4640 0 0 {name=l396 lab=vbl}
C {lab_pin.sym} 20 4610 0 0 {name=l397 lab=vdd}
C {lab_pin.sym} 20 4640 0 0 {name=l398 lab=vdd}
T {1 fin: one bit 0 of current} 70 4675 0 0 0.15 0.15 {}
C {nc_nfet.sym} 420 4640 0 0 {name=Nus13 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 4610 0 0 {name=l399 lab=vq}
C {lab_pin.sym} 400 4640 0 0 {name=l400 lab=prop[13]}
C {lab_pin.sym} 440 4670 0 0 {name=l401 lab=uc13}
C {lab_pin.sym} 440 4640 0 0 {name=l402 lab=vss}
T {1 fin: switch, on when the bit is high} 490 4675 0 0 0.15 0.15 {}
C {nc_cap.sym} 840 4640 0 0 {name=Cw40 value=\{0.15f*cfac\}}
C {lab_pin.sym} 840 4610 0 0 {name=l403 lab=uc13}
C {lab_pin.sym} 840 4670 0 0 {name=l404 lab=vss}
C {nc_pfet.sym} 1260 4640 0 0 {name=Nuc14 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 4670 0 0 {name=l405 lab=uc14}
C {lab_pin.sym} 1240 4640 0 0 {name=l406 lab=vbl}
C {lab_pin.sym} 1280 4610 0 0 {name=l407 lab=vdd}
C {lab_pin.sym} 1280 4640 0 0 {name=l408 lab=vdd}
T {1 fin: one bit 0 of current} 1330 4675 0 0 0.15 0.15 {}
C {nc_nfet.sym} 1680 4640 0 0 {name=Nus14 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1700 4610 0 0 {name=l409 lab=vq}
C {lab_pin.sym} 1660 4640 0 0 {name=l410 lab=prop[14]}
C {lab_pin.sym} 1700 4670 0 0 {name=l411 lab=uc14}
C {lab_pin.sym} 1700 4640 0 0 {name=l412 lab=vss}
T {1 fin: switch, on when the bit is high} 1750 4675 0 0 0.15 0.15 {}
C {nc_cap.sym} 2100 4640 0 0 {name=Cw41 value=\{0.15f*cfac\}}
C {lab_pin.sym} 2100 4610 0 0 {name=l413 lab=uc14}
C {lab_pin.sym} 2100 4670 0 0 {name=l414 lab=vss}
