v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=mo}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=fo2}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=fo3}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=fo4}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=hold}
C {opin.sym} -400 -190 0 0 {name=p8 lab=x}
C {nc_pfet.sym} 0 0 0 0 {name=Nf1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=hold}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=holdb}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {1 fin: drives one gate} 60 -10 0 0 0.15 0.15 {}
C {nc_nfet.sym} 500 0 0 0 {name=Nf2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=holdb}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=hold}
C {lab_pin.sym} 520 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 520 0 0 0 {name=l8 lab=vss}
T {1 fin: drives one gate} 560 -10 0 0 0.15 0.15 {}
C {nc_pfet.sym} 1000 0 0 0 {name=Nf3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=fo4}
C {lab_pin.sym} 1020 30 0 0 {name=l11 lab=fo4b}
C {lab_pin.sym} 1020 0 0 0 {name=l12 lab=vdd}
T {1 fin: slow signal} 1060 -10 0 0 0.15 0.15 {}
C {nc_nfet.sym} 1500 0 0 0 {name=Nf4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 -30 0 0 {name=l13 lab=fo4b}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=fo4}
C {lab_pin.sym} 1520 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l16 lab=vss}
T {1 fin: slow signal} 1560 -10 0 0 0.15 0.15 {}
C {nc_pfet.sym} 2000 0 0 0 {name=Nf5 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2020 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1980 0 0 0 {name=l18 lab=mo}
C {lab_pin.sym} 2020 30 0 0 {name=l19 lab=sb}
C {lab_pin.sym} 2020 0 0 0 {name=l20 lab=vdd}
T {3 fins: on the fb rise path} 2060 -10 0 0 0.15 0.15 {}
C {nc_nfet.sym} 0 200 0 0 {name=Nf6 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 170 0 0 {name=l21 lab=sb}
C {lab_pin.sym} -20 200 0 0 {name=l22 lab=mo}
C {lab_pin.sym} 20 230 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l24 lab=vss}
T {3 fins: on the fb rise path} 60 190 0 0 0.15 0.15 {}
C {nc_pfet.sym} 500 200 0 0 {name=Nf7 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 520 170 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 480 200 0 0 {name=l26 lab=sb}
C {lab_pin.sym} 520 230 0 0 {name=l27 lab=x}
C {lab_pin.sym} 520 200 0 0 {name=l28 lab=vdd}
T {4 fins: sets x into the 10-fin output stage} 560 190 0 0 0.15 0.15 {}
C {nc_pfet.sym} 1000 200 0 0 {name=Nf8 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1020 170 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 980 200 0 0 {name=l30 lab=y}
C {lab_pin.sym} 1020 230 0 0 {name=l31 lab=x}
C {lab_pin.sym} 1020 200 0 0 {name=l32 lab=vdd}
T {2 fins: holds x high} 1060 190 0 0 0.15 0.15 {}
C {nc_nfet.sym} 1500 200 0 0 {name=Nf9 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1520 170 0 0 {name=l33 lab=x}
C {lab_pin.sym} 1480 200 0 0 {name=l34 lab=sb}
C {lab_pin.sym} 1520 230 0 0 {name=l35 lab=xn}
C {lab_pin.sym} 1520 200 0 0 {name=l36 lab=vss}
T {3 fins: two in series} 1560 190 0 0 0.15 0.15 {}
C {nc_nfet.sym} 2000 200 0 0 {name=Nf10 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2020 170 0 0 {name=l37 lab=xn}
C {lab_pin.sym} 1980 200 0 0 {name=l38 lab=y}
C {lab_pin.sym} 2020 230 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 2020 200 0 0 {name=l40 lab=vss}
T {3 fins: two in series} 2060 190 0 0 0.15 0.15 {}
C {nc_pfet.sym} 0 400 0 0 {name=Nf11 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 370 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l42 lab=fo4b}
C {lab_pin.sym} 20 430 0 0 {name=l43 lab=y1}
C {lab_pin.sym} 20 400 0 0 {name=l44 lab=vdd}
T {2 fins: three in series, y timing is loose} 60 390 0 0 0.15 0.15 {}
C {nc_pfet.sym} 500 400 0 0 {name=Nf12 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 520 370 0 0 {name=l45 lab=y1}
C {lab_pin.sym} 480 400 0 0 {name=l46 lab=fo3}
C {lab_pin.sym} 520 430 0 0 {name=l47 lab=y2}
C {lab_pin.sym} 520 400 0 0 {name=l48 lab=vdd}
T {2 fins: as Nf11} 560 390 0 0 0.15 0.15 {}
C {nc_pfet.sym} 1000 400 0 0 {name=Nf13 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1020 370 0 0 {name=l49 lab=y2}
C {lab_pin.sym} 980 400 0 0 {name=l50 lab=fo2}
C {lab_pin.sym} 1020 430 0 0 {name=l51 lab=y}
C {lab_pin.sym} 1020 400 0 0 {name=l52 lab=vdd}
T {2 fins: as Nf11} 1060 390 0 0 0.15 0.15 {}
C {nc_pfet.sym} 1500 400 0 0 {name=Nf14 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 370 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1480 400 0 0 {name=l54 lab=x}
C {lab_pin.sym} 1520 430 0 0 {name=l55 lab=y}
C {lab_pin.sym} 1520 400 0 0 {name=l56 lab=vdd}
T {1 fin: holds y high} 1560 390 0 0 0.15 0.15 {}
C {nc_pfet.sym} 2000 400 0 0 {name=Nf15 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2020 370 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1980 400 0 0 {name=l58 lab=holdb}
C {lab_pin.sym} 2020 430 0 0 {name=l59 lab=y}
C {lab_pin.sym} 2020 400 0 0 {name=l60 lab=vdd}
T {3 fins: hold overrides the latch} 2060 390 0 0 0.15 0.15 {}
C {nc_nfet.sym} 0 600 0 0 {name=Nf16 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 570 0 0 {name=l61 lab=y}
C {lab_pin.sym} -20 600 0 0 {name=l62 lab=fo4b}
C {lab_pin.sym} 20 630 0 0 {name=l63 lab=y3}
C {lab_pin.sym} 20 600 0 0 {name=l64 lab=vss}
T {2 fins: holds y low} 60 590 0 0 0.15 0.15 {}
C {nc_nfet.sym} 500 600 0 0 {name=Nf17 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 520 570 0 0 {name=l65 lab=y}
C {lab_pin.sym} 480 600 0 0 {name=l66 lab=fo3}
C {lab_pin.sym} 520 630 0 0 {name=l67 lab=y3}
C {lab_pin.sym} 520 600 0 0 {name=l68 lab=vss}
T {2 fins: as Nf16} 560 590 0 0 0.15 0.15 {}
C {nc_nfet.sym} 1000 600 0 0 {name=Nf18 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1020 570 0 0 {name=l69 lab=y}
C {lab_pin.sym} 980 600 0 0 {name=l70 lab=fo2}
C {lab_pin.sym} 1020 630 0 0 {name=l71 lab=y3}
C {lab_pin.sym} 1020 600 0 0 {name=l72 lab=vss}
T {2 fins: as Nf16} 1060 590 0 0 0.15 0.15 {}
C {nc_nfet.sym} 1500 600 0 0 {name=Nf19 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1520 570 0 0 {name=l73 lab=y3}
C {lab_pin.sym} 1480 600 0 0 {name=l74 lab=x}
C {lab_pin.sym} 1520 630 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1520 600 0 0 {name=l76 lab=vss}
T {2 fins: as Nf16} 1560 590 0 0 0.15 0.15 {}
C {nc_cap.sym} 0 1000 0 0 {name=C1 value=\{0.15f*cfac\}}
C {lab_pin.sym} 0 970 0 0 {name=l77 lab=holdb}
C {lab_pin.sym} 0 1030 0 0 {name=l78 lab=vss}
C {nc_cap.sym} 200 1000 0 0 {name=C2 value=\{0.15f*cfac\}}
C {lab_pin.sym} 200 970 0 0 {name=l79 lab=fo4b}
C {lab_pin.sym} 200 1030 0 0 {name=l80 lab=vss}
C {nc_cap.sym} 400 1000 0 0 {name=C3 value=\{0.15f*cfac\}}
C {lab_pin.sym} 400 970 0 0 {name=l81 lab=sb}
C {lab_pin.sym} 400 1030 0 0 {name=l82 lab=vss}
C {nc_cap.sym} 600 1000 0 0 {name=C4 value=\{0.15f*cfac\}}
C {lab_pin.sym} 600 970 0 0 {name=l83 lab=y}
C {lab_pin.sym} 600 1030 0 0 {name=l84 lab=vss}
C {nc_cap.sym} 800 1000 0 0 {name=C5 value=\{0.15f*cfac\}}
C {lab_pin.sym} 800 970 0 0 {name=l85 lab=xn}
C {lab_pin.sym} 800 1030 0 0 {name=l86 lab=vss}
C {nc_cap.sym} 1000 1000 0 0 {name=C6 value=\{0.15f*cfac\}}
C {lab_pin.sym} 1000 970 0 0 {name=l87 lab=y1}
C {lab_pin.sym} 1000 1030 0 0 {name=l88 lab=vss}
C {nc_cap.sym} 1200 1000 0 0 {name=C7 value=\{0.15f*cfac\}}
C {lab_pin.sym} 1200 970 0 0 {name=l89 lab=y2}
C {lab_pin.sym} 1200 1030 0 0 {name=l90 lab=vss}
C {nc_cap.sym} 1400 1000 0 0 {name=C8 value=\{0.15f*cfac\}}
C {lab_pin.sym} 1400 970 0 0 {name=l91 lab=y3}
C {lab_pin.sym} 1400 1030 0 0 {name=l92 lab=vss}
T {wire load 0.15 fF on every local net} 0 920 0 0 0.2 0.2 {}
T {fb latch: set when mo rises, cleared while fo4 & !fo3 & !fo2, cleared by hold} 0 -600 0 0 0.2 0.2 {}
T {Cells 3 and 4 move only while fo2 is high, so the clear term has no glitch} 0 -570 0 0 0.2 0.2 {}
