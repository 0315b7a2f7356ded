v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1000 -1000 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1000 -970 0 0 {name=p2 lab=vss}
C {ipin.sym} -1000 -940 0 0 {name=p3 lab=clk}
C {ipin.sym} -1000 -910 0 0 {name=p4 lab=inp}
C {ipin.sym} -1000 -880 0 0 {name=p5 lab=inn}
C {opin.sym} -1000 -850 0 0 {name=p6 lab=outp}
C {opin.sym} -1000 -820 0 0 {name=p7 lab=outn}
T {NMOS-input StrongARM. It evaluates while clk is low, so the falling clk edge samples.} -1000 -1200 0 0 0.3 0.3 {}
T {inp passes two inverters and inn one, so the pair sees two rising ramps of one shape.} -1000 -1160 0 0 0.3 0.3 {}
T {outn falls and outp stays high when the rising inp edge leads the falling inn edge. Both outputs rest high.} -1000 -1120 0 0 0.3 0.3 {}
C {nc_pfet.sym} -400 -950 0 0 {name=N1 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} -380 -920 0 0 {name=l1 lab=ck}
C {lab_pin.sym} -420 -950 0 0 {name=l2 lab=clk}
C {lab_pin.sym} -380 -980 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -380 -950 0 0 {name=l4 lab=vdd}
T {8 fins: sharp local rise onto the tail, the sampling edge} -330 -960 0 0 0.2 0.2 {}
C {nc_nfet.sym} -400 -800 0 0 {name=N2 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} -380 -830 0 0 {name=l5 lab=ck}
C {lab_pin.sym} -420 -800 0 0 {name=l6 lab=clk}
C {lab_pin.sym} -380 -770 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -380 -800 0 0 {name=l8 lab=vss}
T {4 fins: the reset edge is not timed} -330 -810 0 0 0.2 0.2 {}
C {nc_nfet.sym} 150 450 0 0 {name=N3 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 170 420 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 130 450 0 0 {name=l10 lab=ck}
C {lab_pin.sym} 170 480 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 170 450 0 0 {name=l12 lab=vss}
T {16 fins: the pair reaches full current within a few ps of the edge} 220 440 0 0 0.2 0.2 {}
C {nc_nfet.sym} -400 250 0 0 {name=N4 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} -380 220 0 0 {name=l13 lab=xp}
C {lab_pin.sym} -420 250 0 0 {name=l14 lab=gp}
C {lab_pin.sym} -380 280 0 0 {name=l15 lab=tail}
C {lab_pin.sym} -380 250 0 0 {name=l16 lab=vss}
T {16 fins: 0.1 ps sigma at the flip point, on the input ramps} -330 240 0 0 0.2 0.2 {}
C {nc_nfet.sym} 700 250 0 0 {name=N5 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 720 220 0 0 {name=l17 lab=xn}
C {lab_pin.sym} 680 250 0 0 {name=l18 lab=gn}
C {lab_pin.sym} 720 280 0 0 {name=l19 lab=tail}
C {lab_pin.sym} 720 250 0 0 {name=l20 lab=vss}
T {same as N4} 770 240 0 0 0.2 0.2 {}
C {nc_nfet.sym} -400 50 0 0 {name=N6 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} -380 20 0 0 {name=l21 lab=rp}
C {lab_pin.sym} -420 50 0 0 {name=l22 lab=rn}
C {lab_pin.sym} -380 80 0 0 {name=l23 lab=xp}
C {lab_pin.sym} -380 50 0 0 {name=l24 lab=vss}
T {6 fins: 0.1 ps sigma at the flip point} -330 40 0 0 0.2 0.2 {}
C {nc_nfet.sym} 700 50 0 0 {name=N7 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 720 20 0 0 {name=l25 lab=rn}
C {lab_pin.sym} 680 50 0 0 {name=l26 lab=rp}
C {lab_pin.sym} 720 80 0 0 {name=l27 lab=xn}
C {lab_pin.sym} 720 50 0 0 {name=l28 lab=vss}
T {same as N6} 770 40 0 0 0.2 0.2 {}
C {nc_pfet.sym} -400 -150 0 0 {name=N8 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} -380 -120 0 0 {name=l29 lab=rp}
C {lab_pin.sym} -420 -150 0 0 {name=l30 lab=rn}
C {lab_pin.sym} -380 -180 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} -380 -150 0 0 {name=l32 lab=vdd}
T {4 fins: pulls the winning side up, hardly seen at the input} -330 -160 0 0 0.2 0.2 {}
C {nc_pfet.sym} 700 -150 0 0 {name=N9 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 720 -120 0 0 {name=l33 lab=rn}
C {lab_pin.sym} 680 -150 0 0 {name=l34 lab=rp}
C {lab_pin.sym} 720 -180 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 720 -150 0 0 {name=l36 lab=vdd}
T {same as N8} 770 -160 0 0 0.2 0.2 {}
C {nc_pfet.sym} -400 -450 0 0 {name=N10 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} -380 -420 0 0 {name=l37 lab=rp}
C {lab_pin.sym} -420 -450 0 0 {name=l38 lab=ck}
C {lab_pin.sym} -380 -480 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} -380 -450 0 0 {name=l40 lab=vdd}
T {2 fins: resets every node within the precharge phase} -330 -460 0 0 0.2 0.2 {}
C {nc_pfet.sym} 300 -450 0 0 {name=N11 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 -420 0 0 {name=l41 lab=xp}
C {lab_pin.sym} 280 -450 0 0 {name=l42 lab=ck}
C {lab_pin.sym} 320 -480 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 320 -450 0 0 {name=l44 lab=vdd}
T {same as N10} 370 -460 0 0 0.2 0.2 {}
C {nc_pfet.sym} 700 -450 0 0 {name=N12 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 720 -420 0 0 {name=l45 lab=xn}
C {lab_pin.sym} 680 -450 0 0 {name=l46 lab=ck}
C {lab_pin.sym} 720 -480 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 720 -450 0 0 {name=l48 lab=vdd}
T {same as N10} 770 -460 0 0 0.2 0.2 {}
C {nc_pfet.sym} 1100 -450 0 0 {name=N13 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1120 -420 0 0 {name=l49 lab=rn}
C {lab_pin.sym} 1080 -450 0 0 {name=l50 lab=ck}
C {lab_pin.sym} 1120 -480 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1120 -450 0 0 {name=l52 lab=vdd}
T {same as N10} 1170 -460 0 0 0.2 0.2 {}
C {nc_pfet.sym} 1500 -450 0 0 {name=N22 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1520 -420 0 0 {name=l53 lab=tail}
C {lab_pin.sym} 1480 -450 0 0 {name=l54 lab=ck}
C {lab_pin.sym} 1520 -480 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1520 -450 0 0 {name=l56 lab=vdd}
T {2 fins: resets the tail too, so no cycle remembers where fb was} 1570 -460 0 0 0.2 0.2 {}
C {nc_pfet.sym} -400 650 0 0 {name=N14 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} -380 680 0 0 {name=l57 lab=bp}
C {lab_pin.sym} -420 650 0 0 {name=l58 lab=rp}
C {lab_pin.sym} -380 620 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} -380 650 0 0 {name=l60 lab=vdd}
T {2 fins: same small load on both sides, whatever the latch holds} -330 640 0 0 0.2 0.2 {}
C {nc_nfet.sym} -400 800 0 0 {name=N15 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} -380 770 0 0 {name=l61 lab=bp}
C {lab_pin.sym} -420 800 0 0 {name=l62 lab=rp}
C {lab_pin.sym} -380 830 0 0 {name=l63 lab=vss}
C {lab_pin.sym} -380 800 0 0 {name=l64 lab=vss}
T {same as N14} -330 790 0 0 0.2 0.2 {}
C {nc_pfet.sym} -400 1000 0 0 {name=N16 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} -380 1030 0 0 {name=l65 lab=outn}
C {lab_pin.sym} -420 1000 0 0 {name=l66 lab=bp}
C {lab_pin.sym} -380 970 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} -380 1000 0 0 {name=l68 lab=vdd}
T {2 fins: drives one NAND input} -330 990 0 0 0.2 0.2 {}
C {nc_nfet.sym} -400 1150 0 0 {name=N17 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} -380 1120 0 0 {name=l69 lab=outn}
C {lab_pin.sym} -420 1150 0 0 {name=l70 lab=bp}
C {lab_pin.sym} -380 1180 0 0 {name=l71 lab=vss}
C {lab_pin.sym} -380 1150 0 0 {name=l72 lab=vss}
T {same as N16} -330 1140 0 0 0.2 0.2 {}
C {nc_pfet.sym} 700 650 0 0 {name=N18 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 720 680 0 0 {name=l73 lab=bn}
C {lab_pin.sym} 680 650 0 0 {name=l74 lab=rn}
C {lab_pin.sym} 720 620 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 720 650 0 0 {name=l76 lab=vdd}
T {same as N14} 770 640 0 0 0.2 0.2 {}
C {nc_nfet.sym} 700 800 0 0 {name=N19 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 720 770 0 0 {name=l77 lab=bn}
C {lab_pin.sym} 680 800 0 0 {name=l78 lab=rn}
C {lab_pin.sym} 720 830 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 720 800 0 0 {name=l80 lab=vss}
T {same as N14} 770 790 0 0 0.2 0.2 {}
C {nc_pfet.sym} 700 1000 0 0 {name=N20 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 720 1030 0 0 {name=l81 lab=outp}
C {lab_pin.sym} 680 1000 0 0 {name=l82 lab=bn}
C {lab_pin.sym} 720 970 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 720 1000 0 0 {name=l84 lab=vdd}
T {same as N16} 770 990 0 0 0.2 0.2 {}
C {nc_nfet.sym} 700 1150 0 0 {name=N21 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 720 1120 0 0 {name=l85 lab=outp}
C {lab_pin.sym} 680 1150 0 0 {name=l86 lab=bn}
C {lab_pin.sym} 720 1180 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 720 1150 0 0 {name=l88 lab=vss}
T {same as N16} 770 1140 0 0 0.2 0.2 {}
C {nc_cap.sym} -400 1450 0 0 {name=C1 value=\{0.15f*cfac\}}
C {lab_pin.sym} -400 1420 0 0 {name=l89 lab=ck}
C {lab_pin.sym} -400 1480 0 0 {name=l90 lab=vss}
C {nc_cap.sym} -250 1450 0 0 {name=C2 value=\{0.15f*cfac\}}
C {lab_pin.sym} -250 1420 0 0 {name=l91 lab=tail}
C {lab_pin.sym} -250 1480 0 0 {name=l92 lab=vss}
C {nc_cap.sym} -100 1450 0 0 {name=C3 value=\{0.15f*cfac\}}
C {lab_pin.sym} -100 1420 0 0 {name=l93 lab=xp}
C {lab_pin.sym} -100 1480 0 0 {name=l94 lab=vss}
C {nc_cap.sym} 50 1450 0 0 {name=C4 value=\{0.15f*cfac\}}
C {lab_pin.sym} 50 1420 0 0 {name=l95 lab=xn}
C {lab_pin.sym} 50 1480 0 0 {name=l96 lab=vss}
C {nc_cap.sym} 200 1450 0 0 {name=C5 value=\{0.15f*cfac\}}
C {lab_pin.sym} 200 1420 0 0 {name=l97 lab=rp}
C {lab_pin.sym} 200 1480 0 0 {name=l98 lab=vss}
C {nc_cap.sym} 350 1450 0 0 {name=C6 value=\{0.15f*cfac\}}
C {lab_pin.sym} 350 1420 0 0 {name=l99 lab=rn}
C {lab_pin.sym} 350 1480 0 0 {name=l100 lab=vss}
C {nc_cap.sym} 500 1450 0 0 {name=C7 value=\{0.15f*cfac\}}
C {lab_pin.sym} 500 1420 0 0 {name=l101 lab=bp}
C {lab_pin.sym} 500 1480 0 0 {name=l102 lab=vss}
C {nc_cap.sym} 650 1450 0 0 {name=C8 value=\{0.15f*cfac\}}
C {lab_pin.sym} 650 1420 0 0 {name=l103 lab=bn}
C {lab_pin.sym} 650 1480 0 0 {name=l104 lab=vss}
T {wire load, every local net} -400 1370 0 0 0.2 0.2 {}
C {nc_pfet.sym} 1900 -950 0 0 {name=N23 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1920 -920 0 0 {name=l105 lab=fbb}
C {lab_pin.sym} 1880 -950 0 0 {name=l106 lab=inp}
C {lab_pin.sym} 1920 -980 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 1920 -950 0 0 {name=l108 lab=vdd}
T {8 fins: fbb rises after the timed edge, so this only sets the load on fb} 1970 -960 0 0 0.2 0.2 {}
C {nc_nfet.sym} 1900 -800 0 0 {name=N24 model=nmos_lvt l=20n nfin=20}
C {lab_pin.sym} 1920 -830 0 0 {name=l109 lab=fbb}
C {lab_pin.sym} 1880 -800 0 0 {name=l110 lab=inp}
C {lab_pin.sym} 1920 -770 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1920 -800 0 0 {name=l112 lab=vss}
T {20 fins: fbb falls in about a picosecond, which balances the one stage that inn lacks} 1970 -810 0 0 0.2 0.2 {}
C {nc_pfet.sym} 1900 -450 0 0 {name=N25 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1920 -420 0 0 {name=l113 lab=gp}
C {lab_pin.sym} 1880 -450 0 0 {name=l114 lab=fbb}
C {lab_pin.sym} 1920 -480 0 0 {name=l115 lab=sp}
C {lab_pin.sym} 1920 -450 0 0 {name=l116 lab=vdd}
T {4 fins, stacked with N29: the slow ramp of one 2-fin device at half its threshold spread, mid-swing when the tail turns on} 1970 -460 0 0 0.2 0.2 {}
C {nc_nfet.sym} 1900 -300 0 0 {name=N26 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1920 -330 0 0 {name=l117 lab=gp}
C {lab_pin.sym} 1880 -300 0 0 {name=l118 lab=fbb}
C {lab_pin.sym} 1920 -270 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1920 -300 0 0 {name=l120 lab=vss}
T {1 fin: same ramp as N28} 1970 -310 0 0 0.2 0.2 {}
C {nc_pfet.sym} 1900 50 0 0 {name=N27 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1920 80 0 0 {name=l121 lab=gn}
C {lab_pin.sym} 1880 50 0 0 {name=l122 lab=inn}
C {lab_pin.sym} 1920 20 0 0 {name=l123 lab=sn}
C {lab_pin.sym} 1920 50 0 0 {name=l124 lab=vdd}
T {stacked with N30, same as N25 so that gp and gn have one shape} 1970 40 0 0 0.2 0.2 {}
C {nc_nfet.sym} 1900 200 0 0 {name=N28 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1920 170 0 0 {name=l125 lab=gn}
C {lab_pin.sym} 1880 200 0 0 {name=l126 lab=inn}
C {lab_pin.sym} 1920 230 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 1920 200 0 0 {name=l128 lab=vss}
T {same as N26} 1970 190 0 0 0.2 0.2 {}
C {nc_cap.sym} 800 1450 0 0 {name=C9 value=\{0.15f*cfac\}}
C {lab_pin.sym} 800 1420 0 0 {name=l129 lab=fbb}
C {lab_pin.sym} 800 1480 0 0 {name=l130 lab=vss}
C {nc_cap.sym} 950 1450 0 0 {name=C10 value=\{0.15f*cfac\}}
C {lab_pin.sym} 950 1420 0 0 {name=l131 lab=gp}
C {lab_pin.sym} 950 1480 0 0 {name=l132 lab=vss}
C {nc_cap.sym} 1100 1450 0 0 {name=C11 value=\{0.15f*cfac\}}
C {lab_pin.sym} 1100 1420 0 0 {name=l133 lab=gn}
C {lab_pin.sym} 1100 1480 0 0 {name=l134 lab=vss}
C {nc_pfet.sym} 2300 -450 0 0 {name=N29 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2320 -420 0 0 {name=l200 lab=sp}
C {lab_pin.sym} 2280 -450 0 0 {name=l201 lab=fbb}
C {lab_pin.sym} 2320 -480 0 0 {name=l202 lab=vdd}
C {lab_pin.sym} 2320 -450 0 0 {name=l203 lab=vdd}
T {same as N25} 2370 -460 0 0 0.2 0.2 {}
C {nc_pfet.sym} 2300 50 0 0 {name=N30 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2320 80 0 0 {name=l204 lab=sn}
C {lab_pin.sym} 2280 50 0 0 {name=l205 lab=inn}
C {lab_pin.sym} 2320 20 0 0 {name=l206 lab=vdd}
C {lab_pin.sym} 2320 50 0 0 {name=l207 lab=vdd}
T {same as N25} 2370 40 0 0 0.2 0.2 {}
C {nc_cap.sym} 1250 1450 0 0 {name=C12 value=\{0.15f*cfac\}}
C {lab_pin.sym} 1250 1420 0 0 {name=l208 lab=sp}
C {lab_pin.sym} 1250 1480 0 0 {name=l209 lab=vss}
C {nc_cap.sym} 1400 1450 0 0 {name=C13 value=\{0.15f*cfac\}}
C {lab_pin.sym} 1400 1420 0 0 {name=l210 lab=sn}
C {lab_pin.sym} 1400 1480 0 0 {name=l211 lab=vss}
