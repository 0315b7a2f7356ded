v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=hold}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=d3}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=d2}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=d1}
C {ipin.sym} -400 -190 0 0 {name=p8 lab=d0}
C {opin.sym} -400 -160 0 0 {name=p9 lab=q3}
C {opin.sym} -400 -130 0 0 {name=p10 lab=q2}
C {opin.sym} -400 -100 0 0 {name=p11 lab=q1}
C {opin.sym} -400 -70 0 0 {name=p12 lab=q0}
C {nc_pfet.sym} 0 0 0 0 {name=Nl1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=enb}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {1 fin: four clocked gates} 60 -10 0 0 0.15 0.15 {}
C {nc_nfet.sym} 500 0 0 0 {name=Nl2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=enb}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 520 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 520 0 0 0 {name=l8 lab=vss}
T {1 fin: four clocked gates} 560 -10 0 0 0.15 0.15 {}
C {nc_pfet.sym} 1000 0 0 0 {name=Nl3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=hold}
C {lab_pin.sym} 1020 30 0 0 {name=l11 lab=holdb}
C {lab_pin.sym} 1020 0 0 0 {name=l12 lab=vdd}
T {1 fin: four tie gates} 1060 -10 0 0 0.15 0.15 {}
C {nc_nfet.sym} 1500 0 0 0 {name=Nl4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 -30 0 0 {name=l13 lab=holdb}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=hold}
C {lab_pin.sym} 1520 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l16 lab=vss}
T {1 fin: four tie gates} 1560 -10 0 0 0.15 0.15 {}
C {nc_pfet.sym} 2000 0 0 0 {name=Nl0a model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2020 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1980 0 0 0 {name=l18 lab=d0}
C {lab_pin.sym} 2020 30 0 0 {name=l19 lab=u0}
C {lab_pin.sym} 2020 0 0 0 {name=l20 lab=vdd}
T {1 fin: the latch has eight input cycles to settle} 2060 -10 0 0 0.15 0.15 {}
C {nc_pfet.sym} 0 200 0 0 {name=Nl0b model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 170 0 0 {name=l21 lab=u0}
C {lab_pin.sym} -20 200 0 0 {name=l22 lab=enb}
C {lab_pin.sym} 20 230 0 0 {name=l23 lab=s0}
C {lab_pin.sym} 20 200 0 0 {name=l24 lab=vdd}
T {clock devices next to s, so a write while closed cannot reach it} 60 190 0 0 0.15 0.15 {}
C {nc_nfet.sym} 500 200 0 0 {name=Nl0c model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 520 170 0 0 {name=l25 lab=s0}
C {lab_pin.sym} 480 200 0 0 {name=l26 lab=en}
C {lab_pin.sym} 520 230 0 0 {name=l27 lab=w0}
C {lab_pin.sym} 520 200 0 0 {name=l28 lab=vss}
T {clock device next to s, as the pmos above} 560 190 0 0 0.15 0.15 {}
C {nc_nfet.sym} 1000 200 0 0 {name=Nl0d model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 170 0 0 {name=l29 lab=w0}
C {lab_pin.sym} 980 200 0 0 {name=l30 lab=d0}
C {lab_pin.sym} 1020 230 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1020 200 0 0 {name=l32 lab=vss}
T {1 fin: the latch has eight input cycles to settle} 1060 190 0 0 0.15 0.15 {}
C {nc_nfet.sym} 1500 200 0 0 {name=Nl0e model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 170 0 0 {name=l33 lab=s0}
C {lab_pin.sym} 1480 200 0 0 {name=l34 lab=hold}
C {lab_pin.sym} 1520 230 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1520 200 0 0 {name=l36 lab=vss}
T {reset s = 0, q = 1; en is low under hold} 1560 190 0 0 0.15 0.15 {}
C {nc_pfet.sym} 2000 200 0 0 {name=Nl0f model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2020 170 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1980 200 0 0 {name=l38 lab=holdb}
C {lab_pin.sym} 2020 230 0 0 {name=l39 lab=u0}
C {lab_pin.sym} 2020 200 0 0 {name=l40 lab=vdd}
T {tie: u high under hold, whatever d is} 2060 190 0 0 0.15 0.15 {}
C {nc_nfet.sym} 0 400 0 0 {name=Nl0g model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 370 0 0 {name=l41 lab=w0}
C {lab_pin.sym} -20 400 0 0 {name=l42 lab=hold}
C {lab_pin.sym} 20 430 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l44 lab=vss}
T {tie: w low under hold, whatever d is} 60 390 0 0 0.15 0.15 {}
C {nc_pfet.sym} 500 400 0 0 {name=Nl0h model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 520 370 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 480 400 0 0 {name=l46 lab=s0}
C {lab_pin.sym} 520 430 0 0 {name=l47 lab=q0}
C {lab_pin.sym} 520 400 0 0 {name=l48 lab=vdd}
T {2 fins: drives 6 fins of swallow logic} 560 390 0 0 0.15 0.15 {}
C {nc_nfet.sym} 1000 400 0 0 {name=Nl0i model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1020 370 0 0 {name=l49 lab=q0}
C {lab_pin.sym} 980 400 0 0 {name=l50 lab=s0}
C {lab_pin.sym} 1020 430 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1020 400 0 0 {name=l52 lab=vss}
T {2 fins: drives 6 fins of swallow logic} 1060 390 0 0 0.15 0.15 {}
C {nc_pfet.sym} 1500 400 0 0 {name=Nl1a model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 370 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1480 400 0 0 {name=l54 lab=d1}
C {lab_pin.sym} 1520 430 0 0 {name=l55 lab=u1}
C {lab_pin.sym} 1520 400 0 0 {name=l56 lab=vdd}
T {1 fin: the latch has eight input cycles to settle} 1560 390 0 0 0.15 0.15 {}
C {nc_pfet.sym} 2000 400 0 0 {name=Nl1b model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2020 370 0 0 {name=l57 lab=u1}
C {lab_pin.sym} 1980 400 0 0 {name=l58 lab=enb}
C {lab_pin.sym} 2020 430 0 0 {name=l59 lab=s1}
C {lab_pin.sym} 2020 400 0 0 {name=l60 lab=vdd}
T {clock devices next to s, so a write while closed cannot reach it} 2060 390 0 0 0.15 0.15 {}
C {nc_nfet.sym} 0 600 0 0 {name=Nl1c model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 570 0 0 {name=l61 lab=s1}
C {lab_pin.sym} -20 600 0 0 {name=l62 lab=en}
C {lab_pin.sym} 20 630 0 0 {name=l63 lab=w1}
C {lab_pin.sym} 20 600 0 0 {name=l64 lab=vss}
T {clock device next to s, as the pmos above} 60 590 0 0 0.15 0.15 {}
C {nc_nfet.sym} 500 600 0 0 {name=Nl1d model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 520 570 0 0 {name=l65 lab=w1}
C {lab_pin.sym} 480 600 0 0 {name=l66 lab=d1}
C {lab_pin.sym} 520 630 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 520 600 0 0 {name=l68 lab=vss}
T {1 fin: the latch has eight input cycles to settle} 560 590 0 0 0.15 0.15 {}
C {nc_nfet.sym} 1000 600 0 0 {name=Nl1e model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 570 0 0 {name=l69 lab=s1}
C {lab_pin.sym} 980 600 0 0 {name=l70 lab=hold}
C {lab_pin.sym} 1020 630 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1020 600 0 0 {name=l72 lab=vss}
T {reset s = 0, q = 1; en is low under hold} 1060 590 0 0 0.15 0.15 {}
C {nc_pfet.sym} 1500 600 0 0 {name=Nl1f model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 570 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1480 600 0 0 {name=l74 lab=holdb}
C {lab_pin.sym} 1520 630 0 0 {name=l75 lab=u1}
C {lab_pin.sym} 1520 600 0 0 {name=l76 lab=vdd}
T {tie: u high under hold, whatever d is} 1560 590 0 0 0.15 0.15 {}
C {nc_nfet.sym} 2000 600 0 0 {name=Nl1g model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2020 570 0 0 {name=l77 lab=w1}
C {lab_pin.sym} 1980 600 0 0 {name=l78 lab=hold}
C {lab_pin.sym} 2020 630 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 2020 600 0 0 {name=l80 lab=vss}
T {tie: w low under hold, whatever d is} 2060 590 0 0 0.15 0.15 {}
C {nc_pfet.sym} 0 800 0 0 {name=Nl1h model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 770 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l82 lab=s1}
C {lab_pin.sym} 20 830 0 0 {name=l83 lab=q1}
C {lab_pin.sym} 20 800 0 0 {name=l84 lab=vdd}
T {2 fins: drives 6 fins of swallow logic} 60 790 0 0 0.15 0.15 {}
C {nc_nfet.sym} 500 800 0 0 {name=Nl1i model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 520 770 0 0 {name=l85 lab=q1}
C {lab_pin.sym} 480 800 0 0 {name=l86 lab=s1}
C {lab_pin.sym} 520 830 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 520 800 0 0 {name=l88 lab=vss}
T {2 fins: drives 6 fins of swallow logic} 560 790 0 0 0.15 0.15 {}
C {nc_pfet.sym} 1000 800 0 0 {name=Nl2a model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 770 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 980 800 0 0 {name=l90 lab=d2}
C {lab_pin.sym} 1020 830 0 0 {name=l91 lab=u2}
C {lab_pin.sym} 1020 800 0 0 {name=l92 lab=vdd}
T {1 fin: the latch has eight input cycles to settle} 1060 790 0 0 0.15 0.15 {}
C {nc_pfet.sym} 1500 800 0 0 {name=Nl2b model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 770 0 0 {name=l93 lab=u2}
C {lab_pin.sym} 1480 800 0 0 {name=l94 lab=enb}
C {lab_pin.sym} 1520 830 0 0 {name=l95 lab=s2}
C {lab_pin.sym} 1520 800 0 0 {name=l96 lab=vdd}
T {clock devices next to s, so a write while closed cannot reach it} 1560 790 0 0 0.15 0.15 {}
C {nc_nfet.sym} 2000 800 0 0 {name=Nl2c model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2020 770 0 0 {name=l97 lab=s2}
C {lab_pin.sym} 1980 800 0 0 {name=l98 lab=en}
C {lab_pin.sym} 2020 830 0 0 {name=l99 lab=w2}
C {lab_pin.sym} 2020 800 0 0 {name=l100 lab=vss}
T {clock device next to s, as the pmos above} 2060 790 0 0 0.15 0.15 {}
C {nc_nfet.sym} 0 1000 0 0 {name=Nl2d model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 970 0 0 {name=l101 lab=w2}
C {lab_pin.sym} -20 1000 0 0 {name=l102 lab=d2}
C {lab_pin.sym} 20 1030 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 20 1000 0 0 {name=l104 lab=vss}
T {1 fin: the latch has eight input cycles to settle} 60 990 0 0 0.15 0.15 {}
C {nc_nfet.sym} 500 1000 0 0 {name=Nl2e model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 520 970 0 0 {name=l105 lab=s2}
C {lab_pin.sym} 480 1000 0 0 {name=l106 lab=hold}
C {lab_pin.sym} 520 1030 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 520 1000 0 0 {name=l108 lab=vss}
T {reset s = 0, q = 1; en is low under hold} 560 990 0 0 0.15 0.15 {}
C {nc_pfet.sym} 1000 1000 0 0 {name=Nl2f model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 970 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 980 1000 0 0 {name=l110 lab=holdb}
C {lab_pin.sym} 1020 1030 0 0 {name=l111 lab=u2}
C {lab_pin.sym} 1020 1000 0 0 {name=l112 lab=vdd}
T {tie: u high under hold, whatever d is} 1060 990 0 0 0.15 0.15 {}
C {nc_nfet.sym} 1500 1000 0 0 {name=Nl2g model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 970 0 0 {name=l113 lab=w2}
C {lab_pin.sym} 1480 1000 0 0 {name=l114 lab=hold}
C {lab_pin.sym} 1520 1030 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 1520 1000 0 0 {name=l116 lab=vss}
T {tie: w low under hold, whatever d is} 1560 990 0 0 0.15 0.15 {}
C {nc_pfet.sym} 2000 1000 0 0 {name=Nl2h model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2020 970 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 1980 1000 0 0 {name=l118 lab=s2}
C {lab_pin.sym} 2020 1030 0 0 {name=l119 lab=q2}
C {lab_pin.sym} 2020 1000 0 0 {name=l120 lab=vdd}
T {2 fins: drives 6 fins of swallow logic} 2060 990 0 0 0.15 0.15 {}
C {nc_nfet.sym} 0 1200 0 0 {name=Nl2i model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1170 0 0 {name=l121 lab=q2}
C {lab_pin.sym} -20 1200 0 0 {name=l122 lab=s2}
C {lab_pin.sym} 20 1230 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l124 lab=vss}
T {2 fins: drives 6 fins of swallow logic} 60 1190 0 0 0.15 0.15 {}
C {nc_pfet.sym} 500 1200 0 0 {name=Nl3a model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 520 1170 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 480 1200 0 0 {name=l126 lab=d3}
C {lab_pin.sym} 520 1230 0 0 {name=l127 lab=u3}
C {lab_pin.sym} 520 1200 0 0 {name=l128 lab=vdd}
T {1 fin: the latch has eight input cycles to settle} 560 1190 0 0 0.15 0.15 {}
C {nc_pfet.sym} 1000 1200 0 0 {name=Nl3b model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 1170 0 0 {name=l129 lab=u3}
C {lab_pin.sym} 980 1200 0 0 {name=l130 lab=enb}
C {lab_pin.sym} 1020 1230 0 0 {name=l131 lab=s3}
C {lab_pin.sym} 1020 1200 0 0 {name=l132 lab=vdd}
T {clock devices next to s, so a write while closed cannot reach it} 1060 1190 0 0 0.15 0.15 {}
C {nc_nfet.sym} 1500 1200 0 0 {name=Nl3c model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 1170 0 0 {name=l133 lab=s3}
C {lab_pin.sym} 1480 1200 0 0 {name=l134 lab=en}
C {lab_pin.sym} 1520 1230 0 0 {name=l135 lab=w3}
C {lab_pin.sym} 1520 1200 0 0 {name=l136 lab=vss}
T {clock device next to s, as the pmos above} 1560 1190 0 0 0.15 0.15 {}
C {nc_nfet.sym} 2000 1200 0 0 {name=Nl3d model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2020 1170 0 0 {name=l137 lab=w3}
C {lab_pin.sym} 1980 1200 0 0 {name=l138 lab=d3}
C {lab_pin.sym} 2020 1230 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 2020 1200 0 0 {name=l140 lab=vss}
T {1 fin: the latch has eight input cycles to settle} 2060 1190 0 0 0.15 0.15 {}
C {nc_nfet.sym} 0 1400 0 0 {name=Nl3e model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1370 0 0 {name=l141 lab=s3}
C {lab_pin.sym} -20 1400 0 0 {name=l142 lab=hold}
C {lab_pin.sym} 20 1430 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 20 1400 0 0 {name=l144 lab=vss}
T {reset s = 0, q = 1; en is low under hold} 60 1390 0 0 0.15 0.15 {}
C {nc_pfet.sym} 500 1400 0 0 {name=Nl3f model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 520 1370 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 480 1400 0 0 {name=l146 lab=holdb}
C {lab_pin.sym} 520 1430 0 0 {name=l147 lab=u3}
C {lab_pin.sym} 520 1400 0 0 {name=l148 lab=vdd}
T {tie: u high under hold, whatever d is} 560 1390 0 0 0.15 0.15 {}
C {nc_nfet.sym} 1000 1400 0 0 {name=Nl3g model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 1370 0 0 {name=l149 lab=w3}
C {lab_pin.sym} 980 1400 0 0 {name=l150 lab=hold}
C {lab_pin.sym} 1020 1430 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 1020 1400 0 0 {name=l152 lab=vss}
T {tie: w low under hold, whatever d is} 1060 1390 0 0 0.15 0.15 {}
C {nc_pfet.sym} 1500 1400 0 0 {name=Nl3h model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1520 1370 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 1480 1400 0 0 {name=l154 lab=s3}
C {lab_pin.sym} 1520 1430 0 0 {name=l155 lab=q3}
C {lab_pin.sym} 1520 1400 0 0 {name=l156 lab=vdd}
T {2 fins: drives 6 fins of swallow logic} 1560 1390 0 0 0.15 0.15 {}
C {nc_nfet.sym} 2000 1400 0 0 {name=Nl3i model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2020 1370 0 0 {name=l157 lab=q3}
C {lab_pin.sym} 1980 1400 0 0 {name=l158 lab=s3}
C {lab_pin.sym} 2020 1430 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 2020 1400 0 0 {name=l160 lab=vss}
T {2 fins: drives 6 fins of swallow logic} 2060 1390 0 0 0.15 0.15 {}
C {nc_cap.sym} 0 1800 0 0 {name=C1 value=\{0.15f*cfac\}}
C {lab_pin.sym} 0 1770 0 0 {name=l161 lab=enb}
C {lab_pin.sym} 0 1830 0 0 {name=l162 lab=vss}
C {nc_cap.sym} 200 1800 0 0 {name=C2 value=\{0.15f*cfac\}}
C {lab_pin.sym} 200 1770 0 0 {name=l163 lab=holdb}
C {lab_pin.sym} 200 1830 0 0 {name=l164 lab=vss}
C {nc_cap.sym} 400 1800 0 0 {name=C3 value=\{0.15f*cfac\}}
C {lab_pin.sym} 400 1770 0 0 {name=l165 lab=u0}
C {lab_pin.sym} 400 1830 0 0 {name=l166 lab=vss}
C {nc_cap.sym} 600 1800 0 0 {name=C4 value=\{0.15f*cfac\}}
C {lab_pin.sym} 600 1770 0 0 {name=l167 lab=s0}
C {lab_pin.sym} 600 1830 0 0 {name=l168 lab=vss}
C {nc_cap.sym} 800 1800 0 0 {name=C5 value=\{0.15f*cfac\}}
C {lab_pin.sym} 800 1770 0 0 {name=l169 lab=w0}
C {lab_pin.sym} 800 1830 0 0 {name=l170 lab=vss}
C {nc_cap.sym} 1000 1800 0 0 {name=C6 value=\{0.15f*cfac\}}
C {lab_pin.sym} 1000 1770 0 0 {name=l171 lab=u1}
C {lab_pin.sym} 1000 1830 0 0 {name=l172 lab=vss}
C {nc_cap.sym} 1200 1800 0 0 {name=C7 value=\{0.15f*cfac\}}
C {lab_pin.sym} 1200 1770 0 0 {name=l173 lab=s1}
C {lab_pin.sym} 1200 1830 0 0 {name=l174 lab=vss}
C {nc_cap.sym} 1400 1800 0 0 {name=C8 value=\{0.15f*cfac\}}
C {lab_pin.sym} 1400 1770 0 0 {name=l175 lab=w1}
C {lab_pin.sym} 1400 1830 0 0 {name=l176 lab=vss}
C {nc_cap.sym} 1600 1800 0 0 {name=C9 value=\{0.15f*cfac\}}
C {lab_pin.sym} 1600 1770 0 0 {name=l177 lab=u2}
C {lab_pin.sym} 1600 1830 0 0 {name=l178 lab=vss}
C {nc_cap.sym} 1800 1800 0 0 {name=C10 value=\{0.15f*cfac\}}
C {lab_pin.sym} 1800 1770 0 0 {name=l179 lab=s2}
C {lab_pin.sym} 1800 1830 0 0 {name=l180 lab=vss}
C {nc_cap.sym} 0 1950 0 0 {name=C11 value=\{0.15f*cfac\}}
C {lab_pin.sym} 0 1920 0 0 {name=l181 lab=w2}
C {lab_pin.sym} 0 1980 0 0 {name=l182 lab=vss}
C {nc_cap.sym} 200 1950 0 0 {name=C12 value=\{0.15f*cfac\}}
C {lab_pin.sym} 200 1920 0 0 {name=l183 lab=u3}
C {lab_pin.sym} 200 1980 0 0 {name=l184 lab=vss}
C {nc_cap.sym} 400 1950 0 0 {name=C13 value=\{0.15f*cfac\}}
C {lab_pin.sym} 400 1920 0 0 {name=l185 lab=s3}
C {lab_pin.sym} 400 1980 0 0 {name=l186 lab=vss}
C {nc_cap.sym} 600 1950 0 0 {name=C14 value=\{0.15f*cfac\}}
C {lab_pin.sym} 600 1920 0 0 {name=l187 lab=w3}
C {lab_pin.sym} 600 1980 0 0 {name=l188 lab=vss}
T {wire load 0.15 fF on every local net} 0 1720 0 0 0.2 0.2 {}
T {modulus latch: q = d while en is high, held while en is low} 0 -600 0 0 0.2 0.2 {}
T {en is fo4, high for the eight input cycles after cell 4 has taken its swallow decision} 0 -570 0 0 0.2 0.2 {}
