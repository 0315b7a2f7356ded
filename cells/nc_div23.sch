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
C {nc_pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=holdb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=hold}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {2 fins: drives two 2-fin reset gates} 60 -10 0 0 0.15 0.15 {}
C {nc_nfet.sym} 500 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=holdb}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=hold}
C {lab_pin.sym} 520 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 520 0 0 0 {name=l8 lab=vss}
T {2 fins: drives two 2-fin reset gates} 560 -10 0 0 0.15 0.15 {}
C {nc_pfet.sym} 1000 0 0 0 {name=N3 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1020 30 0 0 {name=l9 lab=ens}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=hold}
C {lab_pin.sym} 1020 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l12 lab=vdd}
T {3 fins in series: beats the en keeper 3 to 1} 1060 -10 0 0 0.15 0.15 {}
C {nc_pfet.sym} 1500 0 0 0 {name=N4 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1520 30 0 0 {name=l13 lab=en}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=fi}
C {lab_pin.sym} 1520 -30 0 0 {name=l15 lab=ens}
C {lab_pin.sym} 1520 0 0 0 {name=l16 lab=vdd}
T {sets en only while fi is low, so release makes no runt edge} 1560 -10 0 0 0.15 0.15 {}
C {nc_nfet.sym} 2000 0 0 0 {name=N5 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2020 -30 0 0 {name=l17 lab=en}
C {lab_pin.sym} 1980 0 0 0 {name=l18 lab=hold}
C {lab_pin.sym} 2020 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l20 lab=vss}
T {2 fins: clears en against the 1-fin keeper} 2060 -10 0 0 0.15 0.15 {}
C {nc_pfet.sym} 2500 0 0 0 {name=N6 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2520 30 0 0 {name=l21 lab=enb}
C {lab_pin.sym} 2480 0 0 0 {name=l22 lab=en}
C {lab_pin.sym} 2520 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 2520 0 0 0 {name=l24 lab=vdd}
T {1 fin: only drives the en keeper} 2560 -10 0 0 0.15 0.15 {}
C {nc_nfet.sym} 0 200 0 0 {name=N7 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=enb}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=en}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=vss}
T {1 fin: only drives the en keeper} 60 190 0 0 0.15 0.15 {}
C {nc_pfet.sym} 500 200 0 0 {name=N8 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 520 230 0 0 {name=l29 lab=kpe}
C {lab_pin.sym} 480 200 0 0 {name=l30 lab=enb}
C {lab_pin.sym} 520 170 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 520 200 0 0 {name=l32 lab=vdd}
T {keeper: 1 fin} 560 190 0 0 0.15 0.15 {}
C {nc_pfet.sym} 1000 200 0 0 {name=N9 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 230 0 0 {name=l33 lab=en}
C {lab_pin.sym} 980 200 0 0 {name=l34 lab=enb}
C {lab_pin.sym} 1020 170 0 0 {name=l35 lab=kpe}
C {lab_pin.sym} 1020 200 0 0 {name=l36 lab=vdd}
T {stacked so the stage wins 4 to 1} 1060 190 0 0 0.15 0.15 {}
C {nc_nfet.sym} 1500 200 0 0 {name=N10 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 170 0 0 {name=l37 lab=kne}
C {lab_pin.sym} 1480 200 0 0 {name=l38 lab=enb}
C {lab_pin.sym} 1520 230 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1520 200 0 0 {name=l40 lab=vss}
T {keeper: 1 fin} 1560 190 0 0 0.15 0.15 {}
C {nc_nfet.sym} 2000 200 0 0 {name=N11 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2020 170 0 0 {name=l41 lab=en}
C {lab_pin.sym} 1980 200 0 0 {name=l42 lab=enb}
C {lab_pin.sym} 2020 230 0 0 {name=l43 lab=kne}
C {lab_pin.sym} 2020 200 0 0 {name=l44 lab=vss}
T {stacked so the stage wins 4 to 1} 2060 190 0 0 0.15 0.15 {}
C {nc_pfet.sym} 2500 200 0 0 {name=N12 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2520 230 0 0 {name=l45 lab=ckb}
C {lab_pin.sym} 2480 200 0 0 {name=l46 lab=fi}
C {lab_pin.sym} 2520 170 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 2520 200 0 0 {name=l48 lab=vdd}
T {clock NAND: 3 fins, fi side} 2560 190 0 0 0.15 0.15 {}
C {nc_pfet.sym} 0 400 0 0 {name=N13 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 430 0 0 {name=l49 lab=ckb}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=en}
C {lab_pin.sym} 20 370 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l52 lab=vdd}
T {clock NAND: 3 fins, en side} 60 390 0 0 0.15 0.15 {}
C {nc_nfet.sym} 500 400 0 0 {name=N14 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 520 370 0 0 {name=l53 lab=ckb}
C {lab_pin.sym} 480 400 0 0 {name=l54 lab=fi}
C {lab_pin.sym} 520 430 0 0 {name=l55 lab=xnd}
C {lab_pin.sym} 520 400 0 0 {name=l56 lab=vss}
T {4 fins: fi next to the output for speed} 560 390 0 0 0.15 0.15 {}
C {nc_nfet.sym} 1000 400 0 0 {name=N15 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1020 370 0 0 {name=l57 lab=xnd}
C {lab_pin.sym} 980 400 0 0 {name=l58 lab=en}
C {lab_pin.sym} 1020 430 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1020 400 0 0 {name=l60 lab=vss}
T {4 fins: series pair matched to the pull-up} 1060 390 0 0 0.15 0.15 {}
C {nc_pfet.sym} 1500 400 0 0 {name=N16 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1520 430 0 0 {name=l61 lab=ck}
C {lab_pin.sym} 1480 400 0 0 {name=l62 lab=ckb}
C {lab_pin.sym} 1520 370 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1520 400 0 0 {name=l64 lab=vdd}
T {8/6 fins: 12 clocked gates with a 10 ps edge at 6.3 GHz} 1560 390 0 0 0.15 0.15 {}
C {nc_nfet.sym} 2000 400 0 0 {name=N17 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 2020 370 0 0 {name=l65 lab=ck}
C {lab_pin.sym} 1980 400 0 0 {name=l66 lab=ckb}
C {lab_pin.sym} 2020 430 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 2020 400 0 0 {name=l68 lab=vss}
T {8/6 fins: 12 clocked gates with a 10 ps edge at 6.3 GHz} 2060 390 0 0 0.15 0.15 {}
C {nc_pfet.sym} 2500 400 0 0 {name=N18 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2520 430 0 0 {name=l69 lab=swb}
C {lab_pin.sym} 2480 400 0 0 {name=l70 lab=q2}
C {lab_pin.sym} 2520 370 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 2520 400 0 0 {name=l72 lab=vdd}
T {swallow NAND3: static, so no stack node shares charge into a1} 2560 390 0 0 0.15 0.15 {}
C {nc_pfet.sym} 0 600 0 0 {name=N19 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 630 0 0 {name=l73 lab=swb}
C {lab_pin.sym} -20 600 0 0 {name=l74 lab=modo}
C {lab_pin.sym} 20 570 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l76 lab=vdd}
T {2 fins: a full input period to settle} 60 590 0 0 0.15 0.15 {}
C {nc_pfet.sym} 500 600 0 0 {name=N20 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 520 630 0 0 {name=l77 lab=swb}
C {lab_pin.sym} 480 600 0 0 {name=l78 lab=p}
C {lab_pin.sym} 520 570 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 520 600 0 0 {name=l80 lab=vdd}
T {2 fins: a full input period to settle} 560 590 0 0 0.15 0.15 {}
C {nc_nfet.sym} 1000 600 0 0 {name=N21 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1020 570 0 0 {name=l81 lab=swb}
C {lab_pin.sym} 980 600 0 0 {name=l82 lab=q2}
C {lab_pin.sym} 1020 630 0 0 {name=l83 lab=sx1}
C {lab_pin.sym} 1020 600 0 0 {name=l84 lab=vss}
T {3 fins in a three-high stack} 1060 590 0 0 0.15 0.15 {}
C {nc_nfet.sym} 1500 600 0 0 {name=N22 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1520 570 0 0 {name=l85 lab=sx1}
C {lab_pin.sym} 1480 600 0 0 {name=l86 lab=modo}
C {lab_pin.sym} 1520 630 0 0 {name=l87 lab=sx2}
C {lab_pin.sym} 1520 600 0 0 {name=l88 lab=vss}
T {3 fins in a three-high stack} 1560 590 0 0 0.15 0.15 {}
C {nc_nfet.sym} 2000 600 0 0 {name=N23 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2020 570 0 0 {name=l89 lab=sx2}
C {lab_pin.sym} 1980 600 0 0 {name=l90 lab=p}
C {lab_pin.sym} 2020 630 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 2020 600 0 0 {name=l92 lab=vss}
T {3 fins in a three-high stack} 2060 590 0 0 0.15 0.15 {}
C {nc_pfet.sym} 2500 600 0 0 {name=N24 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2520 630 0 0 {name=l93 lab=sw}
C {lab_pin.sym} 2480 600 0 0 {name=l94 lab=swb}
C {lab_pin.sym} 2520 570 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 2520 600 0 0 {name=l96 lab=vdd}
T {2 fins: drives one stage-1 pair} 2560 590 0 0 0.15 0.15 {}
C {nc_nfet.sym} 0 800 0 0 {name=N25 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 770 0 0 {name=l97 lab=sw}
C {lab_pin.sym} -20 800 0 0 {name=l98 lab=swb}
C {lab_pin.sym} 20 830 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l100 lab=vss}
T {2 fins: drives one stage-1 pair} 60 790 0 0 0.15 0.15 {}
C {nc_pfet.sym} 500 800 0 0 {name=N26 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 520 830 0 0 {name=l101 lab=u1a}
C {lab_pin.sym} 480 800 0 0 {name=l102 lab=fo}
C {lab_pin.sym} 520 770 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 520 800 0 0 {name=l104 lab=vdd}
T {stage 1 of q1: 4 fins, three in series} 560 790 0 0 0.15 0.15 {}
C {nc_pfet.sym} 1000 800 0 0 {name=N27 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1020 830 0 0 {name=l105 lab=u1b}
C {lab_pin.sym} 980 800 0 0 {name=l106 lab=sw}
C {lab_pin.sym} 1020 770 0 0 {name=l107 lab=u1a}
C {lab_pin.sym} 1020 800 0 0 {name=l108 lab=vdd}
T {4 fins: a1 rises within a half period at 6.3 GHz, ss} 1060 790 0 0 0.15 0.15 {}
C {nc_pfet.sym} 1500 800 0 0 {name=N28 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1520 830 0 0 {name=l109 lab=a1}
C {lab_pin.sym} 1480 800 0 0 {name=l110 lab=ck}
C {lab_pin.sym} 1520 770 0 0 {name=l111 lab=u1b}
C {lab_pin.sym} 1520 800 0 0 {name=l112 lab=vdd}
T {clock next to a1: cut off before fo falls} 1560 790 0 0 0.15 0.15 {}
C {nc_nfet.sym} 2000 800 0 0 {name=N29 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2020 770 0 0 {name=l113 lab=a1}
C {lab_pin.sym} 1980 800 0 0 {name=l114 lab=fo}
C {lab_pin.sym} 2020 830 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 2020 800 0 0 {name=l116 lab=vss}
T {2 fins: single device, fast enough} 2060 790 0 0 0.15 0.15 {}
C {nc_nfet.sym} 2500 800 0 0 {name=N30 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2520 770 0 0 {name=l117 lab=a1}
C {lab_pin.sym} 2480 800 0 0 {name=l118 lab=sw}
C {lab_pin.sym} 2520 830 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 2520 800 0 0 {name=l120 lab=vss}
T {2 fins: single device, fast enough} 2560 790 0 0 0.15 0.15 {}
C {nc_pfet.sym} 0 1000 0 0 {name=N31 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 1030 0 0 {name=l121 lab=b1}
C {lab_pin.sym} -20 1000 0 0 {name=l122 lab=ck}
C {lab_pin.sym} 20 970 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 20 1000 0 0 {name=l124 lab=vdd}
T {precharge: 3 fins} 60 990 0 0 0.15 0.15 {}
C {nc_nfet.sym} 500 1000 0 0 {name=N32 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 520 970 0 0 {name=l125 lab=b1}
C {lab_pin.sym} 480 1000 0 0 {name=l126 lab=a1}
C {lab_pin.sym} 520 1030 0 0 {name=l127 lab=e1}
C {lab_pin.sym} 520 1000 0 0 {name=l128 lab=vss}
T {evaluate: 4 fins, done well before a1 may fall} 560 990 0 0 0.15 0.15 {}
C {nc_nfet.sym} 1000 1000 0 0 {name=N33 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1020 970 0 0 {name=l129 lab=e1}
C {lab_pin.sym} 980 1000 0 0 {name=l130 lab=ck}
C {lab_pin.sym} 1020 1030 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 1020 1000 0 0 {name=l132 lab=vss}
T {clock foot: 4 fins} 1060 990 0 0 0.15 0.15 {}
C {nc_pfet.sym} 1500 1000 0 0 {name=N34 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1520 1030 0 0 {name=l133 lab=q1}
C {lab_pin.sym} 1480 1000 0 0 {name=l134 lab=b1}
C {lab_pin.sym} 1520 970 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 1520 1000 0 0 {name=l136 lab=vdd}
T {stage 3: 4 fins against the keeper and q1 load} 1560 990 0 0 0.15 0.15 {}
C {nc_nfet.sym} 2000 1000 0 0 {name=N35 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2020 970 0 0 {name=l137 lab=q1}
C {lab_pin.sym} 1980 1000 0 0 {name=l138 lab=ck}
C {lab_pin.sym} 2020 1030 0 0 {name=l139 lab=g1}
C {lab_pin.sym} 2020 1000 0 0 {name=l140 lab=vss}
T {stage 3 clock: 4 fins} 2060 990 0 0 0.15 0.15 {}
C {nc_nfet.sym} 2500 1000 0 0 {name=N36 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2520 970 0 0 {name=l141 lab=g1}
C {lab_pin.sym} 2480 1000 0 0 {name=l142 lab=b1}
C {lab_pin.sym} 2520 1030 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 2520 1000 0 0 {name=l144 lab=vss}
T {stage 3: 4 fins} 2560 990 0 0 0.15 0.15 {}
C {nc_nfet.sym} 0 1200 0 0 {name=N37 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1170 0 0 {name=l145 lab=q1}
C {lab_pin.sym} -20 1200 0 0 {name=l146 lab=hold}
C {lab_pin.sym} 20 1230 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l148 lab=vss}
T {reset q1 low: ck is held low, so no fight} 60 1190 0 0 0.15 0.15 {}
C {nc_pfet.sym} 500 1200 0 0 {name=N38 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 520 1230 0 0 {name=l149 lab=q1b}
C {lab_pin.sym} 480 1200 0 0 {name=l150 lab=q1}
C {lab_pin.sym} 520 1170 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 520 1200 0 0 {name=l152 lab=vdd}
T {3/2 fins: keeper and fo driver} 560 1190 0 0 0.15 0.15 {}
C {nc_nfet.sym} 1000 1200 0 0 {name=N39 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1020 1170 0 0 {name=l153 lab=q1b}
C {lab_pin.sym} 980 1200 0 0 {name=l154 lab=q1}
C {lab_pin.sym} 1020 1230 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 1020 1200 0 0 {name=l156 lab=vss}
T {3/2 fins: keeper and fo driver} 1060 1190 0 0 0.15 0.15 {}
C {nc_pfet.sym} 1500 1200 0 0 {name=N40 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 1230 0 0 {name=l157 lab=kp1}
C {lab_pin.sym} 1480 1200 0 0 {name=l158 lab=q1b}
C {lab_pin.sym} 1520 1170 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 1520 1200 0 0 {name=l160 lab=vdd}
T {keeper: 1 fin} 1560 1190 0 0 0.15 0.15 {}
C {nc_pfet.sym} 2000 1200 0 0 {name=N41 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2020 1230 0 0 {name=l161 lab=q1}
C {lab_pin.sym} 1980 1200 0 0 {name=l162 lab=q1b}
C {lab_pin.sym} 2020 1170 0 0 {name=l163 lab=kp1}
C {lab_pin.sym} 2020 1200 0 0 {name=l164 lab=vdd}
T {stacked so the stage wins 4 to 1} 2060 1190 0 0 0.15 0.15 {}
C {nc_nfet.sym} 2500 1200 0 0 {name=N42 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2520 1170 0 0 {name=l165 lab=kn1}
C {lab_pin.sym} 2480 1200 0 0 {name=l166 lab=q1b}
C {lab_pin.sym} 2520 1230 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 2520 1200 0 0 {name=l168 lab=vss}
T {keeper: 1 fin} 2560 1190 0 0 0.15 0.15 {}
C {nc_nfet.sym} 0 1400 0 0 {name=N43 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1370 0 0 {name=l169 lab=q1}
C {lab_pin.sym} -20 1400 0 0 {name=l170 lab=q1b}
C {lab_pin.sym} 20 1430 0 0 {name=l171 lab=kn1}
C {lab_pin.sym} 20 1400 0 0 {name=l172 lab=vss}
T {stacked so the stage wins 4 to 1} 60 1390 0 0 0.15 0.15 {}
C {nc_pfet.sym} 500 1400 0 0 {name=N44 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 520 1430 0 0 {name=l173 lab=fo}
C {lab_pin.sym} 480 1400 0 0 {name=l174 lab=q1b}
C {lab_pin.sym} 520 1370 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} 520 1400 0 0 {name=l176 lab=vdd}
T {4/3 fins: next cell, wire and the three stage-1 inputs} 560 1390 0 0 0.15 0.15 {}
C {nc_nfet.sym} 1000 1400 0 0 {name=N45 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1020 1370 0 0 {name=l177 lab=fo}
C {lab_pin.sym} 980 1400 0 0 {name=l178 lab=q1b}
C {lab_pin.sym} 1020 1430 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 1020 1400 0 0 {name=l180 lab=vss}
T {4/3 fins: next cell, wire and the three stage-1 inputs} 1060 1390 0 0 0.15 0.15 {}
C {nc_pfet.sym} 1500 1400 0 0 {name=N46 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1520 1430 0 0 {name=l181 lab=u2}
C {lab_pin.sym} 1480 1400 0 0 {name=l182 lab=fo}
C {lab_pin.sym} 1520 1370 0 0 {name=l183 lab=vdd}
C {lab_pin.sym} 1520 1400 0 0 {name=l184 lab=vdd}
T {stage 1 of q2: 2 fins} 1560 1390 0 0 0.15 0.15 {}
C {nc_pfet.sym} 2000 1400 0 0 {name=N47 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2020 1430 0 0 {name=l185 lab=a2}
C {lab_pin.sym} 1980 1400 0 0 {name=l186 lab=ck}
C {lab_pin.sym} 2020 1370 0 0 {name=l187 lab=u2}
C {lab_pin.sym} 2020 1400 0 0 {name=l188 lab=vdd}
T {2 fins: q2 is not in the fast loop} 2060 1390 0 0 0.15 0.15 {}
C {nc_nfet.sym} 2500 1400 0 0 {name=N48 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 2520 1370 0 0 {name=l189 lab=a2}
C {lab_pin.sym} 2480 1400 0 0 {name=l190 lab=fo}
C {lab_pin.sym} 2520 1430 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 2520 1400 0 0 {name=l192 lab=vss}
T {2 fins} 2560 1390 0 0 0.15 0.15 {}
C {nc_pfet.sym} 0 1600 0 0 {name=N49 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1630 0 0 {name=l193 lab=b2}
C {lab_pin.sym} -20 1600 0 0 {name=l194 lab=ck}
C {lab_pin.sym} 20 1570 0 0 {name=l195 lab=vdd}
C {lab_pin.sym} 20 1600 0 0 {name=l196 lab=vdd}
T {precharge: 2 fins} 60 1590 0 0 0.15 0.15 {}
C {nc_nfet.sym} 500 1600 0 0 {name=N50 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 520 1570 0 0 {name=l197 lab=b2}
C {lab_pin.sym} 480 1600 0 0 {name=l198 lab=a2}
C {lab_pin.sym} 520 1630 0 0 {name=l199 lab=e2}
C {lab_pin.sym} 520 1600 0 0 {name=l200 lab=vss}
T {evaluate: 3 fins} 560 1590 0 0 0.15 0.15 {}
C {nc_nfet.sym} 1000 1600 0 0 {name=N51 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1020 1570 0 0 {name=l201 lab=e2}
C {lab_pin.sym} 980 1600 0 0 {name=l202 lab=ck}
C {lab_pin.sym} 1020 1630 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 1020 1600 0 0 {name=l204 lab=vss}
T {clock foot: 3 fins} 1060 1590 0 0 0.15 0.15 {}
C {nc_pfet.sym} 1500 1600 0 0 {name=N52 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1520 1630 0 0 {name=l205 lab=q2b}
C {lab_pin.sym} 1480 1600 0 0 {name=l206 lab=b2}
C {lab_pin.sym} 1520 1570 0 0 {name=l207 lab=vdd}
C {lab_pin.sym} 1520 1600 0 0 {name=l208 lab=vdd}
T {stage 3: 3 fins} 1560 1590 0 0 0.15 0.15 {}
C {nc_nfet.sym} 2000 1600 0 0 {name=N53 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2020 1570 0 0 {name=l209 lab=q2b}
C {lab_pin.sym} 1980 1600 0 0 {name=l210 lab=ck}
C {lab_pin.sym} 2020 1630 0 0 {name=l211 lab=g2}
C {lab_pin.sym} 2020 1600 0 0 {name=l212 lab=vss}
T {stage 3 clock: 3 fins} 2060 1590 0 0 0.15 0.15 {}
C {nc_nfet.sym} 2500 1600 0 0 {name=N54 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2520 1570 0 0 {name=l213 lab=g2}
C {lab_pin.sym} 2480 1600 0 0 {name=l214 lab=b2}
C {lab_pin.sym} 2520 1630 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 2520 1600 0 0 {name=l216 lab=vss}
T {stage 3: 3 fins} 2560 1590 0 0 0.15 0.15 {}
C {nc_pfet.sym} 0 1800 0 0 {name=N55 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 1830 0 0 {name=l217 lab=q2b}
C {lab_pin.sym} -20 1800 0 0 {name=l218 lab=holdb}
C {lab_pin.sym} 20 1770 0 0 {name=l219 lab=vdd}
C {lab_pin.sym} 20 1800 0 0 {name=l220 lab=vdd}
T {reset q2b high: ck is held low, so no fight} 60 1790 0 0 0.15 0.15 {}
C {nc_pfet.sym} 500 1800 0 0 {name=N56 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 520 1830 0 0 {name=l221 lab=q2}
C {lab_pin.sym} 480 1800 0 0 {name=l222 lab=q2b}
C {lab_pin.sym} 520 1770 0 0 {name=l223 lab=vdd}
C {lab_pin.sym} 520 1800 0 0 {name=l224 lab=vdd}
T {2/2 fins: keeper and NAND3 input} 560 1790 0 0 0.15 0.15 {}
C {nc_nfet.sym} 1000 1800 0 0 {name=N57 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1020 1770 0 0 {name=l225 lab=q2}
C {lab_pin.sym} 980 1800 0 0 {name=l226 lab=q2b}
C {lab_pin.sym} 1020 1830 0 0 {name=l227 lab=vss}
C {lab_pin.sym} 1020 1800 0 0 {name=l228 lab=vss}
T {2/2 fins: keeper and NAND3 input} 1060 1790 0 0 0.15 0.15 {}
C {nc_pfet.sym} 1500 1800 0 0 {name=N58 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 1830 0 0 {name=l229 lab=kp2}
C {lab_pin.sym} 1480 1800 0 0 {name=l230 lab=q2}
C {lab_pin.sym} 1520 1770 0 0 {name=l231 lab=vdd}
C {lab_pin.sym} 1520 1800 0 0 {name=l232 lab=vdd}
T {keeper: 1 fin} 1560 1790 0 0 0.15 0.15 {}
C {nc_pfet.sym} 2000 1800 0 0 {name=N59 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2020 1830 0 0 {name=l233 lab=q2b}
C {lab_pin.sym} 1980 1800 0 0 {name=l234 lab=q2}
C {lab_pin.sym} 2020 1770 0 0 {name=l235 lab=kp2}
C {lab_pin.sym} 2020 1800 0 0 {name=l236 lab=vdd}
T {stacked so the stage wins 4 to 1} 2060 1790 0 0 0.15 0.15 {}
C {nc_nfet.sym} 2500 1800 0 0 {name=N60 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2520 1770 0 0 {name=l237 lab=kn2}
C {lab_pin.sym} 2480 1800 0 0 {name=l238 lab=q2}
C {lab_pin.sym} 2520 1830 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 2520 1800 0 0 {name=l240 lab=vss}
T {keeper: 1 fin} 2560 1790 0 0 0.15 0.15 {}
C {nc_nfet.sym} 0 2000 0 0 {name=N61 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1970 0 0 {name=l241 lab=q2b}
C {lab_pin.sym} -20 2000 0 0 {name=l242 lab=q2}
C {lab_pin.sym} 20 2030 0 0 {name=l243 lab=kn2}
C {lab_pin.sym} 20 2000 0 0 {name=l244 lab=vss}
T {stacked so the stage wins 4 to 1} 60 1990 0 0 0.15 0.15 {}
C {nc_pfet.sym} 500 2000 0 0 {name=N62 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 520 2030 0 0 {name=l245 lab=u3}
C {lab_pin.sym} 480 2000 0 0 {name=l246 lab=modi}
C {lab_pin.sym} 520 1970 0 0 {name=l247 lab=vdd}
C {lab_pin.sym} 520 2000 0 0 {name=l248 lab=vdd}
T {stage 1 of mo, NAND: 3 fins} 560 1990 0 0 0.15 0.15 {}
C {nc_pfet.sym} 1000 2000 0 0 {name=N63 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1020 2030 0 0 {name=l249 lab=u3}
C {lab_pin.sym} 980 2000 0 0 {name=l250 lab=fo}
C {lab_pin.sym} 1020 1970 0 0 {name=l251 lab=vdd}
C {lab_pin.sym} 1020 2000 0 0 {name=l252 lab=vdd}
T {NAND: 3 fins} 1060 1990 0 0 0.15 0.15 {}
C {nc_pfet.sym} 1500 2000 0 0 {name=N64 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1520 2030 0 0 {name=l253 lab=a3}
C {lab_pin.sym} 1480 2000 0 0 {name=l254 lab=ck}
C {lab_pin.sym} 1520 1970 0 0 {name=l255 lab=u3}
C {lab_pin.sym} 1520 2000 0 0 {name=l256 lab=vdd}
T {3 fins: clock next to a3} 1560 1990 0 0 0.15 0.15 {}
C {nc_nfet.sym} 2000 2000 0 0 {name=N65 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2020 1970 0 0 {name=l257 lab=a3}
C {lab_pin.sym} 1980 2000 0 0 {name=l258 lab=modi}
C {lab_pin.sym} 2020 2030 0 0 {name=l259 lab=d3}
C {lab_pin.sym} 2020 2000 0 0 {name=l260 lab=vss}
T {NAND stack: 3 fins} 2060 1990 0 0 0.15 0.15 {}
C {nc_nfet.sym} 2500 2000 0 0 {name=N66 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2520 1970 0 0 {name=l261 lab=d3}
C {lab_pin.sym} 2480 2000 0 0 {name=l262 lab=fo}
C {lab_pin.sym} 2520 2030 0 0 {name=l263 lab=vss}
C {lab_pin.sym} 2520 2000 0 0 {name=l264 lab=vss}
T {NAND stack: 3 fins} 2560 1990 0 0 0.15 0.15 {}
C {nc_pfet.sym} 0 2200 0 0 {name=N67 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 2230 0 0 {name=l265 lab=b3}
C {lab_pin.sym} -20 2200 0 0 {name=l266 lab=ck}
C {lab_pin.sym} 20 2170 0 0 {name=l267 lab=vdd}
C {lab_pin.sym} 20 2200 0 0 {name=l268 lab=vdd}
T {precharge: 2 fins} 60 2190 0 0 0.15 0.15 {}
C {nc_nfet.sym} 500 2200 0 0 {name=N68 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 520 2170 0 0 {name=l269 lab=b3}
C {lab_pin.sym} 480 2200 0 0 {name=l270 lab=a3}
C {lab_pin.sym} 520 2230 0 0 {name=l271 lab=e3}
C {lab_pin.sym} 520 2200 0 0 {name=l272 lab=vss}
T {evaluate: 3 fins} 560 2190 0 0 0.15 0.15 {}
C {nc_nfet.sym} 1000 2200 0 0 {name=N69 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1020 2170 0 0 {name=l273 lab=e3}
C {lab_pin.sym} 980 2200 0 0 {name=l274 lab=ck}
C {lab_pin.sym} 1020 2230 0 0 {name=l275 lab=vss}
C {lab_pin.sym} 1020 2200 0 0 {name=l276 lab=vss}
T {clock foot: 3 fins} 1060 2190 0 0 0.15 0.15 {}
C {nc_pfet.sym} 1500 2200 0 0 {name=N70 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1520 2230 0 0 {name=l277 lab=mob}
C {lab_pin.sym} 1480 2200 0 0 {name=l278 lab=b3}
C {lab_pin.sym} 1520 2170 0 0 {name=l279 lab=vdd}
C {lab_pin.sym} 1520 2200 0 0 {name=l280 lab=vdd}
T {stage 3: 3 fins} 1560 2190 0 0 0.15 0.15 {}
C {nc_nfet.sym} 2000 2200 0 0 {name=N71 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2020 2170 0 0 {name=l281 lab=mob}
C {lab_pin.sym} 1980 2200 0 0 {name=l282 lab=ck}
C {lab_pin.sym} 2020 2230 0 0 {name=l283 lab=g3}
C {lab_pin.sym} 2020 2200 0 0 {name=l284 lab=vss}
T {stage 3 clock: 3 fins} 2060 2190 0 0 0.15 0.15 {}
C {nc_nfet.sym} 2500 2200 0 0 {name=N72 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2520 2170 0 0 {name=l285 lab=g3}
C {lab_pin.sym} 2480 2200 0 0 {name=l286 lab=b3}
C {lab_pin.sym} 2520 2230 0 0 {name=l287 lab=vss}
C {lab_pin.sym} 2520 2200 0 0 {name=l288 lab=vss}
T {stage 3: 3 fins} 2560 2190 0 0 0.15 0.15 {}
C {nc_pfet.sym} 0 2400 0 0 {name=N73 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 2430 0 0 {name=l289 lab=mob}
C {lab_pin.sym} -20 2400 0 0 {name=l290 lab=holdb}
C {lab_pin.sym} 20 2370 0 0 {name=l291 lab=vdd}
C {lab_pin.sym} 20 2400 0 0 {name=l292 lab=vdd}
T {reset mob high: ck is held low, so no fight} 60 2390 0 0 0.15 0.15 {}
C {nc_pfet.sym} 500 2400 0 0 {name=N74 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 520 2430 0 0 {name=l293 lab=modo}
C {lab_pin.sym} 480 2400 0 0 {name=l294 lab=mob}
C {lab_pin.sym} 520 2370 0 0 {name=l295 lab=vdd}
C {lab_pin.sym} 520 2400 0 0 {name=l296 lab=vdd}
T {6/5 fins: a cell, the wire and four flop clocks in the MMD} 560 2390 0 0 0.15 0.15 {}
C {nc_nfet.sym} 1000 2400 0 0 {name=N75 model=nmos_lvt l=20n nfin=5}
C {lab_pin.sym} 1020 2370 0 0 {name=l297 lab=modo}
C {lab_pin.sym} 980 2400 0 0 {name=l298 lab=mob}
C {lab_pin.sym} 1020 2430 0 0 {name=l299 lab=vss}
C {lab_pin.sym} 1020 2400 0 0 {name=l300 lab=vss}
T {6/5 fins: a cell, the wire and four flop clocks in the MMD} 1060 2390 0 0 0.15 0.15 {}
C {nc_pfet.sym} 1500 2400 0 0 {name=N76 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 2430 0 0 {name=l301 lab=kp3}
C {lab_pin.sym} 1480 2400 0 0 {name=l302 lab=modo}
C {lab_pin.sym} 1520 2370 0 0 {name=l303 lab=vdd}
C {lab_pin.sym} 1520 2400 0 0 {name=l304 lab=vdd}
T {keeper: 1 fin} 1560 2390 0 0 0.15 0.15 {}
C {nc_pfet.sym} 2000 2400 0 0 {name=N77 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2020 2430 0 0 {name=l305 lab=mob}
C {lab_pin.sym} 1980 2400 0 0 {name=l306 lab=modo}
C {lab_pin.sym} 2020 2370 0 0 {name=l307 lab=kp3}
C {lab_pin.sym} 2020 2400 0 0 {name=l308 lab=vdd}
T {stacked so the stage wins 4 to 1} 2060 2390 0 0 0.15 0.15 {}
C {nc_nfet.sym} 2500 2400 0 0 {name=N78 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2520 2370 0 0 {name=l309 lab=kn3}
C {lab_pin.sym} 2480 2400 0 0 {name=l310 lab=modo}
C {lab_pin.sym} 2520 2430 0 0 {name=l311 lab=vss}
C {lab_pin.sym} 2520 2400 0 0 {name=l312 lab=vss}
T {keeper: 1 fin} 2560 2390 0 0 0.15 0.15 {}
C {nc_nfet.sym} 0 2600 0 0 {name=N79 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 2570 0 0 {name=l313 lab=mob}
C {lab_pin.sym} -20 2600 0 0 {name=l314 lab=modo}
C {lab_pin.sym} 20 2630 0 0 {name=l315 lab=kn3}
C {lab_pin.sym} 20 2600 0 0 {name=l316 lab=vss}
T {stacked so the stage wins 4 to 1} 60 2590 0 0 0.15 0.15 {}
C {nc_cap.sym} 0 2900 0 0 {name=C1 value=\{0.15f*cfac\}}
C {lab_pin.sym} 0 2870 0 0 {name=l317 lab=holdb}
C {lab_pin.sym} 0 2930 0 0 {name=l318 lab=vss}
C {nc_cap.sym} 200 2900 0 0 {name=C2 value=\{0.15f*cfac\}}
C {lab_pin.sym} 200 2870 0 0 {name=l319 lab=ens}
C {lab_pin.sym} 200 2930 0 0 {name=l320 lab=vss}
C {nc_cap.sym} 400 2900 0 0 {name=C3 value=\{0.15f*cfac\}}
C {lab_pin.sym} 400 2870 0 0 {name=l321 lab=en}
C {lab_pin.sym} 400 2930 0 0 {name=l322 lab=vss}
C {nc_cap.sym} 600 2900 0 0 {name=C4 value=\{0.15f*cfac\}}
C {lab_pin.sym} 600 2870 0 0 {name=l323 lab=enb}
C {lab_pin.sym} 600 2930 0 0 {name=l324 lab=vss}
C {nc_cap.sym} 800 2900 0 0 {name=C5 value=\{0.15f*cfac\}}
C {lab_pin.sym} 800 2870 0 0 {name=l325 lab=kpe}
C {lab_pin.sym} 800 2930 0 0 {name=l326 lab=vss}
C {nc_cap.sym} 1000 2900 0 0 {name=C6 value=\{0.15f*cfac\}}
C {lab_pin.sym} 1000 2870 0 0 {name=l327 lab=kne}
C {lab_pin.sym} 1000 2930 0 0 {name=l328 lab=vss}
C {nc_cap.sym} 1200 2900 0 0 {name=C7 value=\{0.15f*cfac\}}
C {lab_pin.sym} 1200 2870 0 0 {name=l329 lab=ckb}
C {lab_pin.sym} 1200 2930 0 0 {name=l330 lab=vss}
C {nc_cap.sym} 1400 2900 0 0 {name=C8 value=\{0.15f*cfac\}}
C {lab_pin.sym} 1400 2870 0 0 {name=l331 lab=xnd}
C {lab_pin.sym} 1400 2930 0 0 {name=l332 lab=vss}
C {nc_cap.sym} 1600 2900 0 0 {name=C9 value=\{0.15f*cfac\}}
C {lab_pin.sym} 1600 2870 0 0 {name=l333 lab=ck}
C {lab_pin.sym} 1600 2930 0 0 {name=l334 lab=vss}
C {nc_cap.sym} 1800 2900 0 0 {name=C10 value=\{0.15f*cfac\}}
C {lab_pin.sym} 1800 2870 0 0 {name=l335 lab=swb}
C {lab_pin.sym} 1800 2930 0 0 {name=l336 lab=vss}
C {nc_cap.sym} 0 3050 0 0 {name=C11 value=\{0.15f*cfac\}}
C {lab_pin.sym} 0 3020 0 0 {name=l337 lab=q2}
C {lab_pin.sym} 0 3080 0 0 {name=l338 lab=vss}
C {nc_cap.sym} 200 3050 0 0 {name=C12 value=\{0.15f*cfac\}}
C {lab_pin.sym} 200 3020 0 0 {name=l339 lab=sx1}
C {lab_pin.sym} 200 3080 0 0 {name=l340 lab=vss}
C {nc_cap.sym} 400 3050 0 0 {name=C13 value=\{0.15f*cfac\}}
C {lab_pin.sym} 400 3020 0 0 {name=l341 lab=sx2}
C {lab_pin.sym} 400 3080 0 0 {name=l342 lab=vss}
C {nc_cap.sym} 600 3050 0 0 {name=C14 value=\{0.15f*cfac\}}
C {lab_pin.sym} 600 3020 0 0 {name=l343 lab=sw}
C {lab_pin.sym} 600 3080 0 0 {name=l344 lab=vss}
C {nc_cap.sym} 800 3050 0 0 {name=C15 value=\{0.15f*cfac\}}
C {lab_pin.sym} 800 3020 0 0 {name=l345 lab=u1a}
C {lab_pin.sym} 800 3080 0 0 {name=l346 lab=vss}
C {nc_cap.sym} 1000 3050 0 0 {name=C16 value=\{0.15f*cfac\}}
C {lab_pin.sym} 1000 3020 0 0 {name=l347 lab=u1b}
C {lab_pin.sym} 1000 3080 0 0 {name=l348 lab=vss}
C {nc_cap.sym} 1200 3050 0 0 {name=C17 value=\{0.15f*cfac\}}
C {lab_pin.sym} 1200 3020 0 0 {name=l349 lab=a1}
C {lab_pin.sym} 1200 3080 0 0 {name=l350 lab=vss}
C {nc_cap.sym} 1400 3050 0 0 {name=C18 value=\{0.15f*cfac\}}
C {lab_pin.sym} 1400 3020 0 0 {name=l351 lab=b1}
C {lab_pin.sym} 1400 3080 0 0 {name=l352 lab=vss}
C {nc_cap.sym} 1600 3050 0 0 {name=C19 value=\{0.15f*cfac\}}
C {lab_pin.sym} 1600 3020 0 0 {name=l353 lab=e1}
C {lab_pin.sym} 1600 3080 0 0 {name=l354 lab=vss}
C {nc_cap.sym} 1800 3050 0 0 {name=C20 value=\{0.15f*cfac\}}
C {lab_pin.sym} 1800 3020 0 0 {name=l355 lab=q1}
C {lab_pin.sym} 1800 3080 0 0 {name=l356 lab=vss}
C {nc_cap.sym} 0 3200 0 0 {name=C21 value=\{0.15f*cfac\}}
C {lab_pin.sym} 0 3170 0 0 {name=l357 lab=g1}
C {lab_pin.sym} 0 3230 0 0 {name=l358 lab=vss}
C {nc_cap.sym} 200 3200 0 0 {name=C22 value=\{0.15f*cfac\}}
C {lab_pin.sym} 200 3170 0 0 {name=l359 lab=q1b}
C {lab_pin.sym} 200 3230 0 0 {name=l360 lab=vss}
C {nc_cap.sym} 400 3200 0 0 {name=C23 value=\{0.15f*cfac\}}
C {lab_pin.sym} 400 3170 0 0 {name=l361 lab=kp1}
C {lab_pin.sym} 400 3230 0 0 {name=l362 lab=vss}
C {nc_cap.sym} 600 3200 0 0 {name=C24 value=\{0.15f*cfac\}}
C {lab_pin.sym} 600 3170 0 0 {name=l363 lab=kn1}
C {lab_pin.sym} 600 3230 0 0 {name=l364 lab=vss}
C {nc_cap.sym} 800 3200 0 0 {name=C25 value=\{0.15f*cfac\}}
C {lab_pin.sym} 800 3170 0 0 {name=l365 lab=u2}
C {lab_pin.sym} 800 3230 0 0 {name=l366 lab=vss}
C {nc_cap.sym} 1000 3200 0 0 {name=C26 value=\{0.15f*cfac\}}
C {lab_pin.sym} 1000 3170 0 0 {name=l367 lab=a2}
C {lab_pin.sym} 1000 3230 0 0 {name=l368 lab=vss}
C {nc_cap.sym} 1200 3200 0 0 {name=C27 value=\{0.15f*cfac\}}
C {lab_pin.sym} 1200 3170 0 0 {name=l369 lab=b2}
C {lab_pin.sym} 1200 3230 0 0 {name=l370 lab=vss}
C {nc_cap.sym} 1400 3200 0 0 {name=C28 value=\{0.15f*cfac\}}
C {lab_pin.sym} 1400 3170 0 0 {name=l371 lab=e2}
C {lab_pin.sym} 1400 3230 0 0 {name=l372 lab=vss}
C {nc_cap.sym} 1600 3200 0 0 {name=C29 value=\{0.15f*cfac\}}
C {lab_pin.sym} 1600 3170 0 0 {name=l373 lab=q2b}
C {lab_pin.sym} 1600 3230 0 0 {name=l374 lab=vss}
C {nc_cap.sym} 1800 3200 0 0 {name=C30 value=\{0.15f*cfac\}}
C {lab_pin.sym} 1800 3170 0 0 {name=l375 lab=g2}
C {lab_pin.sym} 1800 3230 0 0 {name=l376 lab=vss}
C {nc_cap.sym} 0 3350 0 0 {name=C31 value=\{0.15f*cfac\}}
C {lab_pin.sym} 0 3320 0 0 {name=l377 lab=kp2}
C {lab_pin.sym} 0 3380 0 0 {name=l378 lab=vss}
C {nc_cap.sym} 200 3350 0 0 {name=C32 value=\{0.15f*cfac\}}
C {lab_pin.sym} 200 3320 0 0 {name=l379 lab=kn2}
C {lab_pin.sym} 200 3380 0 0 {name=l380 lab=vss}
C {nc_cap.sym} 400 3350 0 0 {name=C33 value=\{0.15f*cfac\}}
C {lab_pin.sym} 400 3320 0 0 {name=l381 lab=u3}
C {lab_pin.sym} 400 3380 0 0 {name=l382 lab=vss}
C {nc_cap.sym} 600 3350 0 0 {name=C34 value=\{0.15f*cfac\}}
C {lab_pin.sym} 600 3320 0 0 {name=l383 lab=a3}
C {lab_pin.sym} 600 3380 0 0 {name=l384 lab=vss}
C {nc_cap.sym} 800 3350 0 0 {name=C35 value=\{0.15f*cfac\}}
C {lab_pin.sym} 800 3320 0 0 {name=l385 lab=d3}
C {lab_pin.sym} 800 3380 0 0 {name=l386 lab=vss}
C {nc_cap.sym} 1000 3350 0 0 {name=C36 value=\{0.15f*cfac\}}
C {lab_pin.sym} 1000 3320 0 0 {name=l387 lab=b3}
C {lab_pin.sym} 1000 3380 0 0 {name=l388 lab=vss}
C {nc_cap.sym} 1200 3350 0 0 {name=C37 value=\{0.15f*cfac\}}
C {lab_pin.sym} 1200 3320 0 0 {name=l389 lab=e3}
C {lab_pin.sym} 1200 3380 0 0 {name=l390 lab=vss}
C {nc_cap.sym} 1400 3350 0 0 {name=C38 value=\{0.15f*cfac\}}
C {lab_pin.sym} 1400 3320 0 0 {name=l391 lab=mob}
C {lab_pin.sym} 1400 3380 0 0 {name=l392 lab=vss}
C {nc_cap.sym} 1600 3350 0 0 {name=C39 value=\{0.15f*cfac\}}
C {lab_pin.sym} 1600 3320 0 0 {name=l393 lab=g3}
C {lab_pin.sym} 1600 3380 0 0 {name=l394 lab=vss}
C {nc_cap.sym} 1800 3350 0 0 {name=C40 value=\{0.15f*cfac\}}
C {lab_pin.sym} 1800 3320 0 0 {name=l395 lab=kp3}
C {lab_pin.sym} 1800 3380 0 0 {name=l396 lab=vss}
C {nc_cap.sym} 0 3500 0 0 {name=C41 value=\{0.15f*cfac\}}
C {lab_pin.sym} 0 3470 0 0 {name=l397 lab=kn3}
C {lab_pin.sym} 0 3530 0 0 {name=l398 lab=vss}
T {wire load 0.15 fF on every local net} 0 2830 0 0 0.2 0.2 {}
T {TSPC 2/3 cell: q1 <= nor(q1, q2 & mo & p), q2 <= q1, mo <= modi & q1, all on the rising edge of fi} 0 -600 0 0 0.2 0.2 {}
T {hold is a static reset: ck is held low, q1 = q2 = mo = 0, every other node follows} 0 -570 0 0 0.2 0.2 {}
T {ck restarts only after fi has been low with hold released, so a clock stopped high adds no edge} 0 -540 0 0 0.2 0.2 {}
