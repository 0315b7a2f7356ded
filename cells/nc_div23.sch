v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=fi}
C {opin.sym} -400 -310 0 0 {name=p4 lab=fo}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=modi}
C {opin.sym} -400 -250 0 0 {name=p6 lab=modo}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=p}
C {ipin.sym} -400 -190 0 0 {name=p8 lab=hold}
C {nc_pfet.sym} 0 0 0 0 {name=Nhp model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=hold}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=holdb}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {1 fin: drives one reset gate} 60 -10 0 0 0.15 0.15 {}
C {nc_nfet.sym} 500 0 0 0 {name=Nhn model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=holdb}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=hold}
C {lab_pin.sym} 520 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 520 0 0 0 {name=l8 lab=vss}
T {1 fin: drives one reset gate} 560 -10 0 0 0.15 0.15 {}
C {nc_pfet.sym} 1000 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1020 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=fo}
C {lab_pin.sym} 1020 30 0 0 {name=l11 lab=u1}
C {lab_pin.sym} 1020 0 0 0 {name=l12 lab=vdd}
T {4 fins: three in series charge a1 within half a 6.3 GHz period at ss} 1060 -10 0 0 0.15 0.15 {}
C {nc_pfet.sym} 1500 0 0 0 {name=N2 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1520 -30 0 0 {name=l13 lab=u1}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=modo}
C {lab_pin.sym} 1520 30 0 0 {name=l15 lab=u2}
C {lab_pin.sym} 1520 0 0 0 {name=l16 lab=vdd}
T {4 fins: as N1} 1560 -10 0 0 0.15 0.15 {}
C {nc_pfet.sym} 2000 0 0 0 {name=N3 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2020 -30 0 0 {name=l17 lab=u1}
C {lab_pin.sym} 1980 0 0 0 {name=l18 lab=p}
C {lab_pin.sym} 2020 30 0 0 {name=l19 lab=u2}
C {lab_pin.sym} 2020 0 0 0 {name=l20 lab=vdd}
T {4 fins: as N1} 2060 -10 0 0 0.15 0.15 {}
C {nc_pfet.sym} 0 200 0 0 {name=N4 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 170 0 0 {name=l21 lab=u2}
C {lab_pin.sym} -20 200 0 0 {name=l22 lab=fi}
C {lab_pin.sym} 20 230 0 0 {name=l23 lab=a1}
C {lab_pin.sym} 20 200 0 0 {name=l24 lab=vdd}
T {4 fins: as N1} 60 190 0 0 0.15 0.15 {}
C {nc_nfet.sym} 500 200 0 0 {name=N5 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 520 170 0 0 {name=l25 lab=a1}
C {lab_pin.sym} 480 200 0 0 {name=l26 lab=fo}
C {lab_pin.sym} 520 230 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 520 200 0 0 {name=l28 lab=vss}
T {2 fins: a lone pull-down is quick enough} 560 190 0 0 0.15 0.15 {}
C {nc_nfet.sym} 1000 200 0 0 {name=N6 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1020 170 0 0 {name=l29 lab=a1}
C {lab_pin.sym} 980 200 0 0 {name=l30 lab=p}
C {lab_pin.sym} 1020 230 0 0 {name=l31 lab=x1}
C {lab_pin.sym} 1020 200 0 0 {name=l32 lab=vss}
T {static p next to a1, so x1 cannot share charge with a1 while p is low} 1060 190 0 0 0.15 0.15 {}
C {nc_nfet.sym} 1500 200 0 0 {name=N7 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1520 170 0 0 {name=l33 lab=x1}
C {lab_pin.sym} 1480 200 0 0 {name=l34 lab=modo}
C {lab_pin.sym} 1520 230 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1520 200 0 0 {name=l36 lab=vss}
T {2 fins: the swallow pull-down} 1560 190 0 0 0.15 0.15 {}
C {nc_pfet.sym} 2000 200 0 0 {name=N8 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2020 170 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1980 200 0 0 {name=l38 lab=fi}
C {lab_pin.sym} 2020 230 0 0 {name=l39 lab=b1}
C {lab_pin.sym} 2020 200 0 0 {name=l40 lab=vdd}
T {3 fins: precharge within the low phase} 2060 190 0 0 0.15 0.15 {}
C {nc_nfet.sym} 0 400 0 0 {name=N9 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 370 0 0 {name=l41 lab=b1}
C {lab_pin.sym} -20 400 0 0 {name=l42 lab=a1}
C {lab_pin.sym} 20 430 0 0 {name=l43 lab=e1}
C {lab_pin.sym} 20 400 0 0 {name=l44 lab=vss}
T {3 fins: evaluates well before modo can move a1} 60 390 0 0 0.15 0.15 {}
C {nc_nfet.sym} 500 400 0 0 {name=N10 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 520 370 0 0 {name=l45 lab=e1}
C {lab_pin.sym} 480 400 0 0 {name=l46 lab=fi}
C {lab_pin.sym} 520 430 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 520 400 0 0 {name=l48 lab=vss}
T {3 fins: as N9} 560 390 0 0 0.15 0.15 {}
C {nc_pfet.sym} 1000 400 0 0 {name=N11 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1020 370 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 980 400 0 0 {name=l50 lab=b1}
C {lab_pin.sym} 1020 430 0 0 {name=l51 lab=q1}
C {lab_pin.sym} 1020 400 0 0 {name=l52 lab=vdd}
T {3 fins: q1 rise} 1060 390 0 0 0.15 0.15 {}
C {nc_nfet.sym} 1500 400 0 0 {name=N12 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1520 370 0 0 {name=l53 lab=q1}
C {lab_pin.sym} 1480 400 0 0 {name=l54 lab=fi}
C {lab_pin.sym} 1520 430 0 0 {name=l55 lab=g1}
C {lab_pin.sym} 1520 400 0 0 {name=l56 lab=vss}
T {3 fins: q1 fall through two in series} 1560 390 0 0 0.15 0.15 {}
C {nc_nfet.sym} 2000 400 0 0 {name=N13 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2020 370 0 0 {name=l57 lab=g1}
C {lab_pin.sym} 1980 400 0 0 {name=l58 lab=b1}
C {lab_pin.sym} 2020 430 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 2020 400 0 0 {name=l60 lab=vss}
T {3 fins: as N12} 2060 390 0 0 0.15 0.15 {}
C {nc_nfet.sym} 0 600 0 0 {name=N14 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 570 0 0 {name=l61 lab=q1}
C {lab_pin.sym} -20 600 0 0 {name=l62 lab=hold}
C {lab_pin.sym} 20 630 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l64 lab=vss}
T {reset q1 = 0; with fi held low nothing opposes it} 60 590 0 0 0.15 0.15 {}
C {nc_pfet.sym} 500 600 0 0 {name=N15 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 520 570 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 480 600 0 0 {name=l66 lab=q1}
C {lab_pin.sym} 520 630 0 0 {name=l67 lab=q1b}
C {lab_pin.sym} 520 600 0 0 {name=l68 lab=vdd}
T {2 fins: small load on the dynamic q1} 560 590 0 0 0.15 0.15 {}
C {nc_nfet.sym} 1000 600 0 0 {name=N16 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1020 570 0 0 {name=l69 lab=q1b}
C {lab_pin.sym} 980 600 0 0 {name=l70 lab=q1}
C {lab_pin.sym} 1020 630 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1020 600 0 0 {name=l72 lab=vss}
T {2 fins: small load on the dynamic q1} 1060 590 0 0 0.15 0.15 {}
C {nc_pfet.sym} 1500 600 0 0 {name=N17 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1520 570 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1480 600 0 0 {name=l74 lab=q1b}
C {lab_pin.sym} 1520 630 0 0 {name=l75 lab=fo}
C {lab_pin.sym} 1520 600 0 0 {name=l76 lab=vdd}
T {8 fins: fo clocks the next cell, about 25 fins of gates} 1560 590 0 0 0.15 0.15 {}
C {nc_nfet.sym} 2000 600 0 0 {name=N18 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 2020 570 0 0 {name=l77 lab=fo}
C {lab_pin.sym} 1980 600 0 0 {name=l78 lab=q1b}
C {lab_pin.sym} 2020 630 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 2020 600 0 0 {name=l80 lab=vss}
T {6 fins: fall matched to the rise} 2060 590 0 0 0.15 0.15 {}
C {nc_pfet.sym} 0 800 0 0 {name=N19 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 770 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l82 lab=modi}
C {lab_pin.sym} 20 830 0 0 {name=l83 lab=u3}
C {lab_pin.sym} 20 800 0 0 {name=l84 lab=vdd}
T {3 fins: two in series charge am within half a period} 60 790 0 0 0.15 0.15 {}
C {nc_pfet.sym} 500 800 0 0 {name=N20 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 520 770 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 480 800 0 0 {name=l86 lab=fo}
C {lab_pin.sym} 520 830 0 0 {name=l87 lab=u3}
C {lab_pin.sym} 520 800 0 0 {name=l88 lab=vdd}
T {3 fins: as N19} 560 790 0 0 0.15 0.15 {}
C {nc_pfet.sym} 1000 800 0 0 {name=N21 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1020 770 0 0 {name=l89 lab=u3}
C {lab_pin.sym} 980 800 0 0 {name=l90 lab=fi}
C {lab_pin.sym} 1020 830 0 0 {name=l91 lab=am}
C {lab_pin.sym} 1020 800 0 0 {name=l92 lab=vdd}
T {3 fins: as N19} 1060 790 0 0 0.15 0.15 {}
C {nc_nfet.sym} 1500 800 0 0 {name=N22 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1520 770 0 0 {name=l93 lab=am}
C {lab_pin.sym} 1480 800 0 0 {name=l94 lab=fo}
C {lab_pin.sym} 1520 830 0 0 {name=l95 lab=d3}
C {lab_pin.sym} 1520 800 0 0 {name=l96 lab=vss}
T {3 fins: two in series} 1560 790 0 0 0.15 0.15 {}
C {nc_nfet.sym} 2000 800 0 0 {name=N23 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2020 770 0 0 {name=l97 lab=d3}
C {lab_pin.sym} 1980 800 0 0 {name=l98 lab=modi}
C {lab_pin.sym} 2020 830 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 2020 800 0 0 {name=l100 lab=vss}
T {3 fins: two in series} 2060 790 0 0 0.15 0.15 {}
C {nc_nfet.sym} 0 1000 0 0 {name=N24 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 970 0 0 {name=l101 lab=d3}
C {lab_pin.sym} -20 1000 0 0 {name=l102 lab=hold}
C {lab_pin.sym} 20 1030 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 20 1000 0 0 {name=l104 lab=vss}
T {defines d3 under hold, when fo and modi are both low} 60 990 0 0 0.15 0.15 {}
C {nc_pfet.sym} 500 1000 0 0 {name=N25 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 520 970 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 480 1000 0 0 {name=l106 lab=fi}
C {lab_pin.sym} 520 1030 0 0 {name=l107 lab=bm}
C {lab_pin.sym} 520 1000 0 0 {name=l108 lab=vdd}
T {2 fins: precharge} 560 990 0 0 0.15 0.15 {}
C {nc_nfet.sym} 1000 1000 0 0 {name=N26 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1020 970 0 0 {name=l109 lab=bm}
C {lab_pin.sym} 980 1000 0 0 {name=l110 lab=am}
C {lab_pin.sym} 1020 1030 0 0 {name=l111 lab=e3}
C {lab_pin.sym} 1020 1000 0 0 {name=l112 lab=vss}
T {3 fins: evaluate} 1060 990 0 0 0.15 0.15 {}
C {nc_nfet.sym} 1500 1000 0 0 {name=N27 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1520 970 0 0 {name=l113 lab=e3}
C {lab_pin.sym} 1480 1000 0 0 {name=l114 lab=fi}
C {lab_pin.sym} 1520 1030 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1520 1000 0 0 {name=l116 lab=vss}
T {3 fins: evaluate} 1560 990 0 0 0.15 0.15 {}
C {nc_pfet.sym} 2000 1000 0 0 {name=N28 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2020 970 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 1980 1000 0 0 {name=l118 lab=bm}
C {lab_pin.sym} 2020 1030 0 0 {name=l119 lab=mob}
C {lab_pin.sym} 2020 1000 0 0 {name=l120 lab=vdd}
T {3 fins: mob rise} 2060 990 0 0 0.15 0.15 {}
C {nc_nfet.sym} 0 1200 0 0 {name=N29 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 1170 0 0 {name=l121 lab=mob}
C {lab_pin.sym} -20 1200 0 0 {name=l122 lab=fi}
C {lab_pin.sym} 20 1230 0 0 {name=l123 lab=g3}
C {lab_pin.sym} 20 1200 0 0 {name=l124 lab=vss}
T {3 fins: mob fall sets the fb timing in the first cell} 60 1190 0 0 0.15 0.15 {}
C {nc_nfet.sym} 500 1200 0 0 {name=N30 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 520 1170 0 0 {name=l125 lab=g3}
C {lab_pin.sym} 480 1200 0 0 {name=l126 lab=bm}
C {lab_pin.sym} 520 1230 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 520 1200 0 0 {name=l128 lab=vss}
T {3 fins: as N29} 560 1190 0 0 0.15 0.15 {}
C {nc_pfet.sym} 1000 1200 0 0 {name=N31 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 1170 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 980 1200 0 0 {name=l130 lab=holdb}
C {lab_pin.sym} 1020 1230 0 0 {name=l131 lab=mob}
C {lab_pin.sym} 1020 1200 0 0 {name=l132 lab=vdd}
T {reset mob = 1; with fi held low nothing opposes it} 1060 1190 0 0 0.15 0.15 {}
C {nc_pfet.sym} 1500 1200 0 0 {name=N32 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1520 1170 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 1480 1200 0 0 {name=l134 lab=mob}
C {lab_pin.sym} 1520 1230 0 0 {name=l135 lab=modo}
C {lab_pin.sym} 1520 1200 0 0 {name=l136 lab=vdd}
T {4 fins: the lower cell, the fb latch or the modulus register clocks} 1560 1190 0 0 0.15 0.15 {}
C {nc_nfet.sym} 2000 1200 0 0 {name=N33 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2020 1170 0 0 {name=l137 lab=modo}
C {lab_pin.sym} 1980 1200 0 0 {name=l138 lab=mob}
C {lab_pin.sym} 2020 1230 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 2020 1200 0 0 {name=l140 lab=vss}
T {3 fins: fall matched to the rise} 2060 1190 0 0 0.15 0.15 {}
C {nc_cap.sym} 0 1600 0 0 {name=C1 value=\{0.15f*cfac\}}
C {lab_pin.sym} 0 1570 0 0 {name=l141 lab=holdb}
C {lab_pin.sym} 0 1630 0 0 {name=l142 lab=vss}
C {nc_cap.sym} 200 1600 0 0 {name=C2 value=\{0.15f*cfac\}}
C {lab_pin.sym} 200 1570 0 0 {name=l143 lab=u1}
C {lab_pin.sym} 200 1630 0 0 {name=l144 lab=vss}
C {nc_cap.sym} 400 1600 0 0 {name=C3 value=\{0.15f*cfac\}}
C {lab_pin.sym} 400 1570 0 0 {name=l145 lab=u2}
C {lab_pin.sym} 400 1630 0 0 {name=l146 lab=vss}
C {nc_cap.sym} 600 1600 0 0 {name=C4 value=\{0.15f*cfac\}}
C {lab_pin.sym} 600 1570 0 0 {name=l147 lab=a1}
C {lab_pin.sym} 600 1630 0 0 {name=l148 lab=vss}
C {nc_cap.sym} 800 1600 0 0 {name=C5 value=\{0.15f*cfac\}}
C {lab_pin.sym} 800 1570 0 0 {name=l149 lab=x1}
C {lab_pin.sym} 800 1630 0 0 {name=l150 lab=vss}
C {nc_cap.sym} 1000 1600 0 0 {name=C6 value=\{0.15f*cfac\}}
C {lab_pin.sym} 1000 1570 0 0 {name=l151 lab=b1}
C {lab_pin.sym} 1000 1630 0 0 {name=l152 lab=vss}
C {nc_cap.sym} 1200 1600 0 0 {name=C7 value=\{0.15f*cfac\}}
C {lab_pin.sym} 1200 1570 0 0 {name=l153 lab=e1}
C {lab_pin.sym} 1200 1630 0 0 {name=l154 lab=vss}
C {nc_cap.sym} 1400 1600 0 0 {name=C8 value=\{0.15f*cfac\}}
C {lab_pin.sym} 1400 1570 0 0 {name=l155 lab=q1}
C {lab_pin.sym} 1400 1630 0 0 {name=l156 lab=vss}
C {nc_cap.sym} 1600 1600 0 0 {name=C9 value=\{0.15f*cfac\}}
C {lab_pin.sym} 1600 1570 0 0 {name=l157 lab=g1}
C {lab_pin.sym} 1600 1630 0 0 {name=l158 lab=vss}
C {nc_cap.sym} 1800 1600 0 0 {name=C10 value=\{0.15f*cfac\}}
C {lab_pin.sym} 1800 1570 0 0 {name=l159 lab=q1b}
C {lab_pin.sym} 1800 1630 0 0 {name=l160 lab=vss}
C {nc_cap.sym} 0 1750 0 0 {name=C11 value=\{0.15f*cfac\}}
C {lab_pin.sym} 0 1720 0 0 {name=l161 lab=u3}
C {lab_pin.sym} 0 1780 0 0 {name=l162 lab=vss}
C {nc_cap.sym} 200 1750 0 0 {name=C12 value=\{0.15f*cfac\}}
C {lab_pin.sym} 200 1720 0 0 {name=l163 lab=am}
C {lab_pin.sym} 200 1780 0 0 {name=l164 lab=vss}
C {nc_cap.sym} 400 1750 0 0 {name=C13 value=\{0.15f*cfac\}}
C {lab_pin.sym} 400 1720 0 0 {name=l165 lab=d3}
C {lab_pin.sym} 400 1780 0 0 {name=l166 lab=vss}
C {nc_cap.sym} 600 1750 0 0 {name=C14 value=\{0.15f*cfac\}}
C {lab_pin.sym} 600 1720 0 0 {name=l167 lab=bm}
C {lab_pin.sym} 600 1780 0 0 {name=l168 lab=vss}
C {nc_cap.sym} 800 1750 0 0 {name=C15 value=\{0.15f*cfac\}}
C {lab_pin.sym} 800 1720 0 0 {name=l169 lab=e3}
C {lab_pin.sym} 800 1780 0 0 {name=l170 lab=vss}
C {nc_cap.sym} 1000 1750 0 0 {name=C16 value=\{0.15f*cfac\}}
C {lab_pin.sym} 1000 1720 0 0 {name=l171 lab=mob}
C {lab_pin.sym} 1000 1780 0 0 {name=l172 lab=vss}
C {nc_cap.sym} 1200 1750 0 0 {name=C17 value=\{0.15f*cfac\}}
C {lab_pin.sym} 1200 1720 0 0 {name=l173 lab=g3}
C {lab_pin.sym} 1200 1780 0 0 {name=l174 lab=vss}
T {wire load 0.15 fF on every local net} 0 1520 0 0 0.2 0.2 {}
T {TSPC 2/3 cell: q1 <= nor(q1, mo & p), mo <= modi & q1, on the rising edge of fi; fo = q1, modo = mo} 0 -600 0 0 0.2 0.2 {}
T {hold expects fi held low: q1 = mo = 0, and every stage 1 and 2 node follows from its inputs} 0 -570 0 0 0.2 0.2 {}
