v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1000 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1000 -570 0 0 {name=p2 lab=vss}
C {ipin.sym} -1000 -540 0 0 {name=p3 lab=clk}
C {ipin.sym} -1000 -510 0 0 {name=p4 lab=inp}
C {ipin.sym} -1000 -480 0 0 {name=p5 lab=inn}
C {opin.sym} -1000 -450 0 0 {name=p6 lab=outp}
C {opin.sym} -1000 -420 0 0 {name=p7 lab=outn}
T {NMOS-input StrongARM. It evaluates while clk is low, so the falling clk edge samples.} -1000 -760 0 0 0.3 0.3 {}
T {outp stays high and outn falls when inp is above inn. Both outputs rest high.} -1000 -720 0 0 0.3 0.3 {}
C {nc_pfet.sym} -800 -450 0 0 {name=N1 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} -780 -420 0 0 {name=l1 lab=ck}
C {lab_pin.sym} -820 -450 0 0 {name=l2 lab=clk}
C {lab_pin.sym} -780 -480 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -780 -450 0 0 {name=l4 lab=vdd}
T {8 fins: sharp local rise onto the tail, the sampling edge} -730 -460 0 0 0.2 0.2 {}
C {nc_nfet.sym} -800 -300 0 0 {name=N2 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} -780 -330 0 0 {name=l5 lab=ck}
C {lab_pin.sym} -820 -300 0 0 {name=l6 lab=clk}
C {lab_pin.sym} -780 -270 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -780 -300 0 0 {name=l8 lab=vss}
T {4 fins: the reset edge is not timed} -730 -310 0 0 0.2 0.2 {}
C {nc_nfet.sym} 0 450 0 0 {name=N3 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 20 420 0 0 {name=l9 lab=tail}
C {lab_pin.sym} -20 450 0 0 {name=l10 lab=ck}
C {lab_pin.sym} 20 480 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 450 0 0 {name=l12 lab=vss}
T {16 fins: full pair current within a few ps of the edge} 70 440 0 0 0.2 0.2 {}
C {nc_nfet.sym} -400 250 0 0 {name=N4 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} -380 220 0 0 {name=l13 lab=xp}
C {lab_pin.sym} -420 250 0 0 {name=l14 lab=inp}
C {lab_pin.sym} -380 280 0 0 {name=l15 lab=tail}
C {lab_pin.sym} -380 250 0 0 {name=l16 lab=vss}
T {16 fins: pair sigma 8.8 mV, 0.5 ps on a 30 ps fb edge} -330 240 0 0 0.2 0.2 {}
C {nc_nfet.sym} 400 250 0 0 {name=N5 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 420 220 0 0 {name=l17 lab=xn}
C {lab_pin.sym} 380 250 0 0 {name=l18 lab=inn}
C {lab_pin.sym} 420 280 0 0 {name=l19 lab=tail}
C {lab_pin.sym} 420 250 0 0 {name=l20 lab=vss}
T {same as N4} 470 240 0 0 0.2 0.2 {}
C {nc_nfet.sym} -400 50 0 0 {name=N6 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} -380 20 0 0 {name=l21 lab=rp}
C {lab_pin.sym} -420 50 0 0 {name=l22 lab=rn}
C {lab_pin.sym} -380 80 0 0 {name=l23 lab=xp}
C {lab_pin.sym} -380 50 0 0 {name=l24 lab=vss}
T {6 fins: its offset reaches the input at 0.3 of its own, 4 mV sigma} -330 40 0 0 0.2 0.2 {}
C {nc_nfet.sym} 400 50 0 0 {name=N7 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 420 20 0 0 {name=l25 lab=rn}
C {lab_pin.sym} 380 50 0 0 {name=l26 lab=rp}
C {lab_pin.sym} 420 80 0 0 {name=l27 lab=xn}
C {lab_pin.sym} 420 50 0 0 {name=l28 lab=vss}
T {same as N6} 470 40 0 0 0.2 0.2 {}
C {nc_pfet.sym} -400 -150 0 0 {name=N8 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} -380 -120 0 0 {name=l29 lab=rp}
C {lab_pin.sym} -420 -150 0 0 {name=l30 lab=rn}
C {lab_pin.sym} -380 -180 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} -380 -150 0 0 {name=l32 lab=vdd}
T {4 fins: pulls the winning side up, hardly seen at the input} -330 -160 0 0 0.2 0.2 {}
C {nc_pfet.sym} 400 -150 0 0 {name=N9 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 420 -120 0 0 {name=l33 lab=rn}
C {lab_pin.sym} 380 -150 0 0 {name=l34 lab=rp}
C {lab_pin.sym} 420 -180 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 420 -150 0 0 {name=l36 lab=vdd}
T {same as N8} 470 -160 0 0 0.2 0.2 {}
C {nc_pfet.sym} -400 -450 0 0 {name=N10 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} -380 -420 0 0 {name=l37 lab=rp}
C {lab_pin.sym} -420 -450 0 0 {name=l38 lab=ck}
C {lab_pin.sym} -380 -480 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} -380 -450 0 0 {name=l40 lab=vdd}
T {2 fins: resets every node within the precharge phase} -330 -460 0 0 0.2 0.2 {}
C {nc_pfet.sym} -100 -450 0 0 {name=N11 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} -80 -420 0 0 {name=l41 lab=xp}
C {lab_pin.sym} -120 -450 0 0 {name=l42 lab=ck}
C {lab_pin.sym} -80 -480 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} -80 -450 0 0 {name=l44 lab=vdd}
T {same as N10} -30 -460 0 0 0.2 0.2 {}
C {nc_pfet.sym} 200 -450 0 0 {name=N12 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 -420 0 0 {name=l45 lab=xn}
C {lab_pin.sym} 180 -450 0 0 {name=l46 lab=ck}
C {lab_pin.sym} 220 -480 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 220 -450 0 0 {name=l48 lab=vdd}
T {same as N10} 270 -460 0 0 0.2 0.2 {}
C {nc_pfet.sym} 500 -450 0 0 {name=N13 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 520 -420 0 0 {name=l49 lab=rn}
C {lab_pin.sym} 480 -450 0 0 {name=l50 lab=ck}
C {lab_pin.sym} 520 -480 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 520 -450 0 0 {name=l52 lab=vdd}
T {same as N10} 570 -460 0 0 0.2 0.2 {}
C {nc_pfet.sym} 800 -450 0 0 {name=N22 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 -420 0 0 {name=l53 lab=tail}
C {lab_pin.sym} 780 -450 0 0 {name=l54 lab=ck}
C {lab_pin.sym} 820 -480 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 820 -450 0 0 {name=l56 lab=vdd}
T {2 fins: resets the tail too, so no cycle remembers where fb was} 870 -460 0 0 0.2 0.2 {}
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
C {nc_pfet.sym} 400 650 0 0 {name=N18 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 420 680 0 0 {name=l73 lab=bn}
C {lab_pin.sym} 380 650 0 0 {name=l74 lab=rn}
C {lab_pin.sym} 420 620 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 420 650 0 0 {name=l76 lab=vdd}
T {same as N14} 470 640 0 0 0.2 0.2 {}
C {nc_nfet.sym} 400 800 0 0 {name=N19 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 420 770 0 0 {name=l77 lab=bn}
C {lab_pin.sym} 380 800 0 0 {name=l78 lab=rn}
C {lab_pin.sym} 420 830 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 420 800 0 0 {name=l80 lab=vss}
T {same as N14} 470 790 0 0 0.2 0.2 {}
C {nc_pfet.sym} 400 1000 0 0 {name=N20 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 420 1030 0 0 {name=l81 lab=outp}
C {lab_pin.sym} 380 1000 0 0 {name=l82 lab=bn}
C {lab_pin.sym} 420 970 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 420 1000 0 0 {name=l84 lab=vdd}
T {same as N16} 470 990 0 0 0.2 0.2 {}
C {nc_nfet.sym} 400 1150 0 0 {name=N21 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 420 1120 0 0 {name=l85 lab=outp}
C {lab_pin.sym} 380 1150 0 0 {name=l86 lab=bn}
C {lab_pin.sym} 420 1180 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 420 1150 0 0 {name=l88 lab=vss}
T {same as N16} 470 1140 0 0 0.2 0.2 {}
C {nc_cap.sym} 1200 0 0 0 {name=C1 value=\{0.15f*cfac\}}
C {lab_pin.sym} 1200 -30 0 0 {name=l89 lab=ck}
C {lab_pin.sym} 1200 30 0 0 {name=l90 lab=vss}
C {nc_cap.sym} 1350 0 0 0 {name=C2 value=\{0.15f*cfac\}}
C {lab_pin.sym} 1350 -30 0 0 {name=l91 lab=tail}
C {lab_pin.sym} 1350 30 0 0 {name=l92 lab=vss}
C {nc_cap.sym} 1500 0 0 0 {name=C3 value=\{0.15f*cfac\}}
C {lab_pin.sym} 1500 -30 0 0 {name=l93 lab=xp}
C {lab_pin.sym} 1500 30 0 0 {name=l94 lab=vss}
C {nc_cap.sym} 1650 0 0 0 {name=C4 value=\{0.15f*cfac\}}
C {lab_pin.sym} 1650 -30 0 0 {name=l95 lab=xn}
C {lab_pin.sym} 1650 30 0 0 {name=l96 lab=vss}
C {nc_cap.sym} 1800 0 0 0 {name=C5 value=\{0.15f*cfac\}}
C {lab_pin.sym} 1800 -30 0 0 {name=l97 lab=rp}
C {lab_pin.sym} 1800 30 0 0 {name=l98 lab=vss}
C {nc_cap.sym} 1950 0 0 0 {name=C6 value=\{0.15f*cfac\}}
C {lab_pin.sym} 1950 -30 0 0 {name=l99 lab=rn}
C {lab_pin.sym} 1950 30 0 0 {name=l100 lab=vss}
C {nc_cap.sym} 2100 0 0 0 {name=C7 value=\{0.15f*cfac\}}
C {lab_pin.sym} 2100 -30 0 0 {name=l101 lab=bp}
C {lab_pin.sym} 2100 30 0 0 {name=l102 lab=vss}
C {nc_cap.sym} 2250 0 0 0 {name=C8 value=\{0.15f*cfac\}}
C {lab_pin.sym} 2250 -30 0 0 {name=l103 lab=bn}
C {lab_pin.sym} 2250 30 0 0 {name=l104 lab=vss}
T {wire load, every local net} 1200 -80 0 0 0.2 0.2 {}
