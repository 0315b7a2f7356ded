v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=clk}
C {opin.sym} -400 -310 0 0 {name=p4 lab=q}
C {opin.sym} -400 -280 0 0 {name=p5 lab=qb}
C {nc_pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=clkn}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {3 fins: the DCO tap sees about 0.3 fF} 60 -10 0 0 0.15 0.15 {}
C {nc_nfet.sym} 500 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=clkn}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 520 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 520 0 0 0 {name=l8 lab=vss}
T {2 fins: the DCO tap sees about 0.3 fF} 560 -10 0 0 0.15 0.15 {}
C {nc_pfet.sym} 1000 0 0 0 {name=N3 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1020 30 0 0 {name=l9 lab=ck}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=clkn}
C {lab_pin.sym} 1020 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l12 lab=vdd}
T {8 fins: four gate devices and the ckb inverter, 26 fins in all} 1060 -10 0 0 0.15 0.15 {}
C {nc_nfet.sym} 1500 0 0 0 {name=N4 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1520 -30 0 0 {name=l13 lab=ck}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=clkn}
C {lab_pin.sym} 1520 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l16 lab=vss}
T {6 fins: rise matched to fall} 1560 -10 0 0 0.15 0.15 {}
C {nc_pfet.sym} 2000 0 0 0 {name=N5 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2020 30 0 0 {name=l17 lab=ckb}
C {lab_pin.sym} 1980 0 0 0 {name=l18 lab=ck}
C {lab_pin.sym} 2020 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 2020 0 0 0 {name=l20 lab=vdd}
T {8 fins: ckb follows ck within a few ps into four gate devices} 2060 -10 0 0 0.15 0.15 {}
C {nc_nfet.sym} 2500 0 0 0 {name=N6 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 2520 -30 0 0 {name=l21 lab=ckb}
C {lab_pin.sym} 2480 0 0 0 {name=l22 lab=ck}
C {lab_pin.sym} 2520 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 2520 0 0 0 {name=l24 lab=vss}
T {6 fins: rise matched to fall} 2560 -10 0 0 0.15 0.15 {}
C {nc_nfet.sym} 0 200 0 0 {name=N7 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=m}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=ckb}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=nsb}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=vss}
T {master gate, 3 fins: open while ck is low} 60 190 0 0 0.15 0.15 {}
C {nc_pfet.sym} 500 200 0 0 {name=N8 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 520 230 0 0 {name=l29 lab=m}
C {lab_pin.sym} 480 200 0 0 {name=l30 lab=ck}
C {lab_pin.sym} 520 170 0 0 {name=l31 lab=nsb}
C {lab_pin.sym} 520 200 0 0 {name=l32 lab=vdd}
T {3 fins: passes the high level} 560 190 0 0 0.15 0.15 {}
C {nc_nfet.sym} 1000 200 0 0 {name=N9 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1020 170 0 0 {name=l33 lab=mb}
C {lab_pin.sym} 980 200 0 0 {name=l34 lab=ckb}
C {lab_pin.sym} 1020 230 0 0 {name=l35 lab=ns}
C {lab_pin.sym} 1020 200 0 0 {name=l36 lab=vss}
T {3 fins: mirror of m} 1060 190 0 0 0.15 0.15 {}
C {nc_pfet.sym} 1500 200 0 0 {name=N10 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1520 230 0 0 {name=l37 lab=mb}
C {lab_pin.sym} 1480 200 0 0 {name=l38 lab=ck}
C {lab_pin.sym} 1520 170 0 0 {name=l39 lab=ns}
C {lab_pin.sym} 1520 200 0 0 {name=l40 lab=vdd}
T {3 fins: mirror of m} 1560 190 0 0 0.15 0.15 {}
C {nc_pfet.sym} 2000 200 0 0 {name=N11 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2020 230 0 0 {name=l41 lab=m}
C {lab_pin.sym} 1980 200 0 0 {name=l42 lab=mb}
C {lab_pin.sym} 2020 170 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 2020 200 0 0 {name=l44 lab=vdd}
T {keeper, 1 fin: the gates overdrive it} 2060 190 0 0 0.15 0.15 {}
C {nc_nfet.sym} 2500 200 0 0 {name=N12 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2520 170 0 0 {name=l45 lab=m}
C {lab_pin.sym} 2480 200 0 0 {name=l46 lab=mb}
C {lab_pin.sym} 2520 230 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 2520 200 0 0 {name=l48 lab=vss}
T {keeper, 1 fin} 2560 190 0 0 0.15 0.15 {}
C {nc_pfet.sym} 0 400 0 0 {name=N13 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 430 0 0 {name=l49 lab=mb}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=m}
C {lab_pin.sym} 20 370 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l52 lab=vdd}
T {keeper, 1 fin} 60 390 0 0 0.15 0.15 {}
C {nc_nfet.sym} 500 400 0 0 {name=N14 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 520 370 0 0 {name=l53 lab=mb}
C {lab_pin.sym} 480 400 0 0 {name=l54 lab=m}
C {lab_pin.sym} 520 430 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 520 400 0 0 {name=l56 lab=vss}
T {keeper, 1 fin} 560 390 0 0 0.15 0.15 {}
C {nc_pfet.sym} 1000 400 0 0 {name=N15 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1020 430 0 0 {name=l57 lab=nm}
C {lab_pin.sym} 980 400 0 0 {name=l58 lab=m}
C {lab_pin.sym} 1020 370 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1020 400 0 0 {name=l60 lab=vdd}
T {4 fins: writes the slave through its gate} 1060 390 0 0 0.15 0.15 {}
C {nc_nfet.sym} 1500 400 0 0 {name=N16 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1520 370 0 0 {name=l61 lab=nm}
C {lab_pin.sym} 1480 400 0 0 {name=l62 lab=m}
C {lab_pin.sym} 1520 430 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1520 400 0 0 {name=l64 lab=vss}
T {3 fins: rise matched to fall} 1560 390 0 0 0.15 0.15 {}
C {nc_pfet.sym} 2000 400 0 0 {name=N17 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2020 430 0 0 {name=l65 lab=nmb}
C {lab_pin.sym} 1980 400 0 0 {name=l66 lab=mb}
C {lab_pin.sym} 2020 370 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 2020 400 0 0 {name=l68 lab=vdd}
T {4 fins: mirror of nm} 2060 390 0 0 0.15 0.15 {}
C {nc_nfet.sym} 2500 400 0 0 {name=N18 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2520 370 0 0 {name=l69 lab=nmb}
C {lab_pin.sym} 2480 400 0 0 {name=l70 lab=mb}
C {lab_pin.sym} 2520 430 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 2520 400 0 0 {name=l72 lab=vss}
T {3 fins: mirror of nm} 2560 390 0 0 0.15 0.15 {}
C {nc_nfet.sym} 0 600 0 0 {name=N19 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 570 0 0 {name=l73 lab=s}
C {lab_pin.sym} -20 600 0 0 {name=l74 lab=ck}
C {lab_pin.sym} 20 630 0 0 {name=l75 lab=nm}
C {lab_pin.sym} 20 600 0 0 {name=l76 lab=vss}
T {slave gate, 3 fins: open while ck is high} 60 590 0 0 0.15 0.15 {}
C {nc_pfet.sym} 500 600 0 0 {name=N20 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 520 630 0 0 {name=l77 lab=s}
C {lab_pin.sym} 480 600 0 0 {name=l78 lab=ckb}
C {lab_pin.sym} 520 570 0 0 {name=l79 lab=nm}
C {lab_pin.sym} 520 600 0 0 {name=l80 lab=vdd}
T {3 fins: passes the high level} 560 590 0 0 0.15 0.15 {}
C {nc_nfet.sym} 1000 600 0 0 {name=N21 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1020 570 0 0 {name=l81 lab=sb}
C {lab_pin.sym} 980 600 0 0 {name=l82 lab=ck}
C {lab_pin.sym} 1020 630 0 0 {name=l83 lab=nmb}
C {lab_pin.sym} 1020 600 0 0 {name=l84 lab=vss}
T {3 fins: mirror of s} 1060 590 0 0 0.15 0.15 {}
C {nc_pfet.sym} 1500 600 0 0 {name=N22 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1520 630 0 0 {name=l85 lab=sb}
C {lab_pin.sym} 1480 600 0 0 {name=l86 lab=ckb}
C {lab_pin.sym} 1520 570 0 0 {name=l87 lab=nmb}
C {lab_pin.sym} 1520 600 0 0 {name=l88 lab=vdd}
T {3 fins: mirror of s} 1560 590 0 0 0.15 0.15 {}
C {nc_pfet.sym} 2000 600 0 0 {name=N23 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2020 630 0 0 {name=l89 lab=s}
C {lab_pin.sym} 1980 600 0 0 {name=l90 lab=sb}
C {lab_pin.sym} 2020 570 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 2020 600 0 0 {name=l92 lab=vdd}
T {keeper, 1 fin: the gates overdrive it} 2060 590 0 0 0.15 0.15 {}
C {nc_nfet.sym} 2500 600 0 0 {name=N24 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2520 570 0 0 {name=l93 lab=s}
C {lab_pin.sym} 2480 600 0 0 {name=l94 lab=sb}
C {lab_pin.sym} 2520 630 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 2520 600 0 0 {name=l96 lab=vss}
T {keeper, 1 fin} 2560 590 0 0 0.15 0.15 {}
C {nc_pfet.sym} 0 800 0 0 {name=N25 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 830 0 0 {name=l97 lab=sb}
C {lab_pin.sym} -20 800 0 0 {name=l98 lab=s}
C {lab_pin.sym} 20 770 0 0 {name=l99 lab=vdd}
C {lab_pin.sym} 20 800 0 0 {name=l100 lab=vdd}
T {keeper, 1 fin} 60 790 0 0 0.15 0.15 {}
C {nc_nfet.sym} 500 800 0 0 {name=N26 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 520 770 0 0 {name=l101 lab=sb}
C {lab_pin.sym} 480 800 0 0 {name=l102 lab=s}
C {lab_pin.sym} 520 830 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 520 800 0 0 {name=l104 lab=vss}
T {keeper, 1 fin} 560 790 0 0 0.15 0.15 {}
C {nc_pfet.sym} 1000 800 0 0 {name=N27 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1020 830 0 0 {name=l105 lab=ns}
C {lab_pin.sym} 980 800 0 0 {name=l106 lab=s}
C {lab_pin.sym} 1020 770 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 1020 800 0 0 {name=l108 lab=vdd}
T {6 fins: ns and nsb see equal loads} 1060 790 0 0 0.15 0.15 {}
C {nc_nfet.sym} 1500 800 0 0 {name=N28 model=nmos_lvt l=20n nfin=5}
C {lab_pin.sym} 1520 770 0 0 {name=l109 lab=ns}
C {lab_pin.sym} 1480 800 0 0 {name=l110 lab=s}
C {lab_pin.sym} 1520 830 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1520 800 0 0 {name=l112 lab=vss}
T {5 fins: rise and fall matched} 1560 790 0 0 0.15 0.15 {}
C {nc_pfet.sym} 2000 800 0 0 {name=N29 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 2020 830 0 0 {name=l113 lab=nsb}
C {lab_pin.sym} 1980 800 0 0 {name=l114 lab=sb}
C {lab_pin.sym} 2020 770 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 2020 800 0 0 {name=l116 lab=vdd}
T {6 fins: mirror of ns} 2060 790 0 0 0.15 0.15 {}
C {nc_nfet.sym} 2500 800 0 0 {name=N30 model=nmos_lvt l=20n nfin=5}
C {lab_pin.sym} 2520 770 0 0 {name=l117 lab=nsb}
C {lab_pin.sym} 2480 800 0 0 {name=l118 lab=sb}
C {lab_pin.sym} 2520 830 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 2520 800 0 0 {name=l120 lab=vss}
T {5 fins: mirror of ns} 2560 790 0 0 0.15 0.15 {}
C {nc_pfet.sym} 0 1000 0 0 {name=N31 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1030 0 0 {name=l121 lab=ns}
C {lab_pin.sym} -20 1000 0 0 {name=l122 lab=nsb}
C {lab_pin.sym} 20 970 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 20 1000 0 0 {name=l124 lab=vdd}
T {cross-coupled, 2 fins: pulls ns and nsb crossings together} 60 990 0 0 0.15 0.15 {}
C {nc_nfet.sym} 500 1000 0 0 {name=N32 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 520 970 0 0 {name=l125 lab=ns}
C {lab_pin.sym} 480 1000 0 0 {name=l126 lab=nsb}
C {lab_pin.sym} 520 1030 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 520 1000 0 0 {name=l128 lab=vss}
T {2 fins: a third of the driver} 560 990 0 0 0.15 0.15 {}
C {nc_pfet.sym} 1000 1000 0 0 {name=N33 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1020 1030 0 0 {name=l129 lab=nsb}
C {lab_pin.sym} 980 1000 0 0 {name=l130 lab=ns}
C {lab_pin.sym} 1020 970 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 1020 1000 0 0 {name=l132 lab=vdd}
T {cross-coupled, 2 fins} 1060 990 0 0 0.15 0.15 {}
C {nc_nfet.sym} 1500 1000 0 0 {name=N34 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1520 970 0 0 {name=l133 lab=nsb}
C {lab_pin.sym} 1480 1000 0 0 {name=l134 lab=ns}
C {lab_pin.sym} 1520 1030 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 1520 1000 0 0 {name=l136 lab=vss}
T {2 fins} 1560 990 0 0 0.15 0.15 {}
C {nc_pfet.sym} 2000 1000 0 0 {name=N35 model=pmos_lvt l=20n nfin=20}
C {lab_pin.sym} 2020 1030 0 0 {name=l137 lab=q}
C {lab_pin.sym} 1980 1000 0 0 {name=l138 lab=ns}
C {lab_pin.sym} 2020 970 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 2020 1000 0 0 {name=l140 lab=vdd}
T {output, 20 fins: 25 mV/sqrt(fins) keeps mismatch skew low} 2060 990 0 0 0.15 0.15 {}
C {nc_nfet.sym} 2500 1000 0 0 {name=N36 model=nmos_lvt l=20n nfin=18}
C {lab_pin.sym} 2520 970 0 0 {name=l141 lab=q}
C {lab_pin.sym} 2480 1000 0 0 {name=l142 lab=ns}
C {lab_pin.sym} 2520 1030 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 2520 1000 0 0 {name=l144 lab=vss}
T {18 fins: rise matched to fall} 2560 990 0 0 0.15 0.15 {}
C {nc_pfet.sym} 0 1200 0 0 {name=N37 model=pmos_lvt l=20n nfin=20}
C {lab_pin.sym} 20 1230 0 0 {name=l145 lab=qb}
C {lab_pin.sym} -20 1200 0 0 {name=l146 lab=nsb}
C {lab_pin.sym} 20 1170 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 20 1200 0 0 {name=l148 lab=vdd}
T {output, 20 fins: mirror of q} 60 1190 0 0 0.15 0.15 {}
C {nc_nfet.sym} 500 1200 0 0 {name=N38 model=nmos_lvt l=20n nfin=18}
C {lab_pin.sym} 520 1170 0 0 {name=l149 lab=qb}
C {lab_pin.sym} 480 1200 0 0 {name=l150 lab=nsb}
C {lab_pin.sym} 520 1230 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 520 1200 0 0 {name=l152 lab=vss}
T {18 fins: mirror of q} 560 1190 0 0 0.15 0.15 {}
C {nc_pfet.sym} 1000 1200 0 0 {name=N39 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1020 1230 0 0 {name=l153 lab=q}
C {lab_pin.sym} 980 1200 0 0 {name=l154 lab=qb}
C {lab_pin.sym} 1020 1170 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 1020 1200 0 0 {name=l156 lab=vdd}
T {cross-coupled, 6 fins: q and qb cross at mid-swing} 1060 1190 0 0 0.15 0.15 {}
C {nc_nfet.sym} 1500 1200 0 0 {name=N40 model=nmos_lvt l=20n nfin=5}
C {lab_pin.sym} 1520 1170 0 0 {name=l157 lab=q}
C {lab_pin.sym} 1480 1200 0 0 {name=l158 lab=qb}
C {lab_pin.sym} 1520 1230 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 1520 1200 0 0 {name=l160 lab=vss}
T {5 fins} 1560 1190 0 0 0.15 0.15 {}
C {nc_pfet.sym} 2000 1200 0 0 {name=N41 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 2020 1230 0 0 {name=l161 lab=qb}
C {lab_pin.sym} 1980 1200 0 0 {name=l162 lab=q}
C {lab_pin.sym} 2020 1170 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 2020 1200 0 0 {name=l164 lab=vdd}
T {cross-coupled, 6 fins} 2060 1190 0 0 0.15 0.15 {}
C {nc_nfet.sym} 2500 1200 0 0 {name=N42 model=nmos_lvt l=20n nfin=5}
C {lab_pin.sym} 2520 1170 0 0 {name=l165 lab=qb}
C {lab_pin.sym} 2480 1200 0 0 {name=l166 lab=q}
C {lab_pin.sym} 2520 1230 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 2520 1200 0 0 {name=l168 lab=vss}
T {5 fins} 2560 1190 0 0 0.15 0.15 {}
C {nc_cap.sym} 0 1700 0 0 {name=C1 value=\{0.15f*cfac\}}
C {lab_pin.sym} 0 1670 0 0 {name=l169 lab=clkn}
C {lab_pin.sym} 0 1730 0 0 {name=l170 lab=vss}
C {nc_cap.sym} 200 1700 0 0 {name=C2 value=\{0.15f*cfac\}}
C {lab_pin.sym} 200 1670 0 0 {name=l171 lab=ck}
C {lab_pin.sym} 200 1730 0 0 {name=l172 lab=vss}
C {nc_cap.sym} 400 1700 0 0 {name=C3 value=\{0.15f*cfac\}}
C {lab_pin.sym} 400 1670 0 0 {name=l173 lab=ckb}
C {lab_pin.sym} 400 1730 0 0 {name=l174 lab=vss}
C {nc_cap.sym} 600 1700 0 0 {name=C4 value=\{0.15f*cfac\}}
C {lab_pin.sym} 600 1670 0 0 {name=l175 lab=m}
C {lab_pin.sym} 600 1730 0 0 {name=l176 lab=vss}
C {nc_cap.sym} 800 1700 0 0 {name=C5 value=\{0.15f*cfac\}}
C {lab_pin.sym} 800 1670 0 0 {name=l177 lab=mb}
C {lab_pin.sym} 800 1730 0 0 {name=l178 lab=vss}
C {nc_cap.sym} 1000 1700 0 0 {name=C6 value=\{0.15f*cfac\}}
C {lab_pin.sym} 1000 1670 0 0 {name=l179 lab=nm}
C {lab_pin.sym} 1000 1730 0 0 {name=l180 lab=vss}
C {nc_cap.sym} 1200 1700 0 0 {name=C7 value=\{0.15f*cfac\}}
C {lab_pin.sym} 1200 1670 0 0 {name=l181 lab=nmb}
C {lab_pin.sym} 1200 1730 0 0 {name=l182 lab=vss}
C {nc_cap.sym} 1400 1700 0 0 {name=C8 value=\{0.15f*cfac\}}
C {lab_pin.sym} 1400 1670 0 0 {name=l183 lab=s}
C {lab_pin.sym} 1400 1730 0 0 {name=l184 lab=vss}
C {nc_cap.sym} 1600 1700 0 0 {name=C9 value=\{0.15f*cfac\}}
C {lab_pin.sym} 1600 1670 0 0 {name=l185 lab=sb}
C {lab_pin.sym} 1600 1730 0 0 {name=l186 lab=vss}
C {nc_cap.sym} 1800 1700 0 0 {name=C10 value=\{0.15f*cfac\}}
C {lab_pin.sym} 1800 1670 0 0 {name=l187 lab=ns}
C {lab_pin.sym} 1800 1730 0 0 {name=l188 lab=vss}
C {nc_cap.sym} 0 1850 0 0 {name=C11 value=\{0.15f*cfac\}}
C {lab_pin.sym} 0 1820 0 0 {name=l189 lab=nsb}
C {lab_pin.sym} 0 1880 0 0 {name=l190 lab=vss}
T {wire load 0.15 fF on every local net} 0 1630 0 0 0.2 0.2 {}
T {Static master-slave toggle on the rising clk edge: transmission gates into cross-coupled keepers, so every node sits at a rail with the clock stopped} 0 -600 0 0 0.2 0.2 {}
T {Master and slave are differential, and the cross-coupled pairs after the slave align q with qb, which takes out most of the rise/fall skew} 0 -570 0 0 0.2 0.2 {}
