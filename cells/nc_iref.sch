v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -430 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -460 0 0 {name=p3 lab=en}
C {opin.sym} -600 -490 0 0 {name=p4 lab=vbp}
C {opin.sym} -600 -520 0 0 {name=p5 lab=vbn}
T {Core: Nr1's gate voltage across R sets the current, and Nf closes the loop through the pmos diode} 0 0 0 0 0.25 0.25 {}
C {nc_pfet.sym} 0 160 0 0 {name=Npg model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 130 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 160 0 0 {name=l2 lab=pg}
C {lab_pin.sym} 20 190 0 0 {name=l3 lab=pg}
C {lab_pin.sym} 20 160 0 0 {name=l4 lab=vdd}
T {3 fins: core diode, sets the mirror density} 70 195 0 0 0.15 0.15 {}
C {nc_nfet.sym} 420 160 0 0 {name=Nf model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 440 130 0 0 {name=l5 lab=pg}
C {lab_pin.sym} 400 160 0 0 {name=l6 lab=gb}
C {lab_pin.sym} 440 190 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 440 160 0 0 {name=l8 lab=vss}
T {3 fins: pulls the core diode, gb sits one Vgs up} 490 195 0 0 0.15 0.15 {}
C {nc_pfet.sym} 840 160 0 0 {name=Npm model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 130 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 820 160 0 0 {name=l10 lab=pg}
C {lab_pin.sym} 860 190 0 0 {name=l11 lab=gb}
C {lab_pin.sym} 860 160 0 0 {name=l12 lab=vdd}
T {1 fin: a third of the core current into Nr1} 910 195 0 0 0.15 0.15 {}
C {nc_nfet.sym} 1260 160 0 0 {name=Nr1 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1280 130 0 0 {name=l13 lab=gb}
C {lab_pin.sym} 1240 160 0 0 {name=l14 lab=ra}
C {lab_pin.sym} 1280 190 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1280 160 0 0 {name=l16 lab=vss}
T {3 fins: its gate voltage across R sets the current} 1330 195 0 0 0.15 0.15 {}
C {nc_pfet.sym} 1680 160 0 0 {name=Npr model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1700 130 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1660 160 0 0 {name=l18 lab=pg}
C {lab_pin.sym} 1700 190 0 0 {name=l19 lab=ra}
C {lab_pin.sym} 1700 160 0 0 {name=l20 lab=vdd}
T {3 fins: core current into R} 1750 195 0 0 0.15 0.15 {}
C {nc_res.sym} 0 320 0 0 {name=R1 value=\{13.3k*rfac\}}
C {lab_pin.sym} 0 290 0 0 {name=l21 lab=ra}
C {lab_pin.sym} 0 350 0 0 {name=l22 lab=vss}
T {about 21 uA at tt} 70 355 0 0 0.15 0.15 {}
C {nc_cap.sym} 420 320 0 0 {name=Cc value=\{200f*cfac\}}
C {lab_pin.sym} 420 290 0 0 {name=l23 lab=gb}
C {lab_pin.sym} 420 350 0 0 {name=l24 lab=vss}
T {dominant pole of the core loop} 490 355 0 0 0.15 0.15 {}
T {Outputs} 0 640 0 0 0.25 0.25 {}
C {nc_pfet.sym} 0 800 0 0 {name=Npn model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 770 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l26 lab=pg}
C {lab_pin.sym} 20 830 0 0 {name=l27 lab=vbn}
C {lab_pin.sym} 20 800 0 0 {name=l28 lab=vdd}
T {3 fins: core current into the vbn diode} 70 835 0 0 0.15 0.15 {}
C {nc_nfet.sym} 420 800 0 0 {name=Nnd model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 440 770 0 0 {name=l29 lab=vbn}
C {lab_pin.sym} 400 800 0 0 {name=l30 lab=vbn}
C {lab_pin.sym} 440 830 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 440 800 0 0 {name=l32 lab=vss}
T {3 fins: sets the vbn density for the fine loads} 490 835 0 0 0.15 0.15 {}
C {nc_nfet.sym} 840 800 0 0 {name=Nno model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 860 770 0 0 {name=l33 lab=vbp}
C {lab_pin.sym} 820 800 0 0 {name=l34 lab=vbn}
C {lab_pin.sym} 860 830 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 860 800 0 0 {name=l36 lab=vss}
T {6 fins: twice the core current, to slew vbp} 910 835 0 0 0.15 0.15 {}
C {nc_pfet.sym} 1260 800 0 0 {name=Npd model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1280 770 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1240 800 0 0 {name=l38 lab=vbp}
C {lab_pin.sym} 1280 830 0 0 {name=l39 lab=vbp}
C {lab_pin.sym} 1280 800 0 0 {name=l40 lab=vdd}
T {6 fins at twice the current: same vbp density as 3 fins} 1330 835 0 0 0.15 0.15 {}
C {nc_cap.sym} 1680 800 0 0 {name=Cbp value=\{1p*cfac\}}
C {lab_pin.sym} 1680 770 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1680 830 0 0 {name=l42 lab=vbp}
T {filters the reference noise on vbp} 1750 835 0 0 0.15 0.15 {}
C {nc_cap.sym} 0 960 0 0 {name=Cbn value=\{500f*cfac\}}
C {lab_pin.sym} 0 930 0 0 {name=l43 lab=vbn}
C {lab_pin.sym} 0 990 0 0 {name=l44 lab=vss}
T {filters the reference noise on vbn} 70 995 0 0 0.15 0.15 {}
T {Start-up: kicks the core diode while ra is low, and is off once the core carries current} 0 1280 0 0 0.25 0.25 {}
C {nc_pfet.sym} 0 1440 0 0 {name=Nsu1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1410 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} -20 1440 0 0 {name=l46 lab=enb}
C {lab_pin.sym} 20 1470 0 0 {name=l47 lab=su1}
C {lab_pin.sym} 20 1440 0 0 {name=l48 lab=vdd}
T {weak pull-up while enabled} 70 1475 0 0 0.15 0.15 {}
C {nc_pfet.sym} 420 1440 0 0 {name=Nsu2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 1410 0 0 {name=l49 lab=su1}
C {lab_pin.sym} 400 1440 0 0 {name=l50 lab=enb}
C {lab_pin.sym} 440 1470 0 0 {name=l51 lab=su2}
C {lab_pin.sym} 440 1440 0 0 {name=l52 lab=vdd}
T {stacked to keep it weak} 490 1475 0 0 0.15 0.15 {}
C {nc_pfet.sym} 840 1440 0 0 {name=Nsu3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 1410 0 0 {name=l53 lab=su2}
C {lab_pin.sym} 820 1440 0 0 {name=l54 lab=enb}
C {lab_pin.sym} 860 1470 0 0 {name=l55 lab=su3}
C {lab_pin.sym} 860 1440 0 0 {name=l56 lab=vdd}
T {stacked to keep it weak} 910 1475 0 0 0.15 0.15 {}
C {nc_pfet.sym} 1260 1440 0 0 {name=Nsu4 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 1410 0 0 {name=l57 lab=su3}
C {lab_pin.sym} 1240 1440 0 0 {name=l58 lab=enb}
C {lab_pin.sym} 1280 1470 0 0 {name=l59 lab=su4}
C {lab_pin.sym} 1280 1440 0 0 {name=l60 lab=vdd}
T {stacked to keep it weak} 1330 1475 0 0 0.15 0.15 {}
C {nc_pfet.sym} 1680 1440 0 0 {name=Nsu5 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1700 1410 0 0 {name=l61 lab=su4}
C {lab_pin.sym} 1660 1440 0 0 {name=l62 lab=enb}
C {lab_pin.sym} 1700 1470 0 0 {name=l63 lab=su5}
C {lab_pin.sym} 1700 1440 0 0 {name=l64 lab=vdd}
T {stacked to keep it weak} 1750 1475 0 0 0.15 0.15 {}
C {nc_pfet.sym} 0 1600 0 0 {name=Nsu6 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1570 0 0 {name=l65 lab=su5}
C {lab_pin.sym} -20 1600 0 0 {name=l66 lab=enb}
C {lab_pin.sym} 20 1630 0 0 {name=l67 lab=su6}
C {lab_pin.sym} 20 1600 0 0 {name=l68 lab=vdd}
T {stacked to keep it weak} 70 1635 0 0 0.15 0.15 {}
C {nc_pfet.sym} 420 1600 0 0 {name=Nsu7 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 1570 0 0 {name=l69 lab=su6}
C {lab_pin.sym} 400 1600 0 0 {name=l70 lab=enb}
C {lab_pin.sym} 440 1630 0 0 {name=l71 lab=su7}
C {lab_pin.sym} 440 1600 0 0 {name=l72 lab=vdd}
T {stacked to keep it weak} 490 1635 0 0 0.15 0.15 {}
C {nc_pfet.sym} 840 1600 0 0 {name=Nsu8 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 1570 0 0 {name=l73 lab=su7}
C {lab_pin.sym} 820 1600 0 0 {name=l74 lab=enb}
C {lab_pin.sym} 860 1630 0 0 {name=l75 lab=sn}
C {lab_pin.sym} 860 1600 0 0 {name=l76 lab=vdd}
T {stacked to keep it weak} 910 1635 0 0 0.15 0.15 {}
C {nc_nfet.sym} 1260 1600 0 0 {name=Nss model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1280 1570 0 0 {name=l77 lab=sn}
C {lab_pin.sym} 1240 1600 0 0 {name=l78 lab=ra}
C {lab_pin.sym} 1280 1630 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1280 1600 0 0 {name=l80 lab=vss}
T {6 fins: sinks twice Nr1's current at the working ra} 1330 1635 0 0 0.15 0.15 {}
C {nc_nfet.sym} 1680 1600 0 0 {name=Nsd model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1700 1570 0 0 {name=l81 lab=sn}
C {lab_pin.sym} 1660 1600 0 0 {name=l82 lab=enb}
C {lab_pin.sym} 1700 1630 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1700 1600 0 0 {name=l84 lab=vss}
T {holds sn low while disabled} 1750 1635 0 0 0.15 0.15 {}
C {nc_nfet.sym} 0 1760 0 0 {name=Nk model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1730 0 0 {name=l85 lab=pg}
C {lab_pin.sym} -20 1760 0 0 {name=l86 lab=sn}
C {lab_pin.sym} 20 1790 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 20 1760 0 0 {name=l88 lab=vss}
T {kick into the core diode} 70 1795 0 0 0.15 0.15 {}
T {Enable and disable} 0 2080 0 0 0.25 0.25 {}
C {nc_pfet.sym} 0 2240 0 0 {name=Nen_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 2210 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} -20 2240 0 0 {name=l90 lab=en}
C {lab_pin.sym} 20 2270 0 0 {name=l91 lab=enb}
C {lab_pin.sym} 20 2240 0 0 {name=l92 lab=vdd}
T {enable inverter} 70 2275 0 0 0.15 0.15 {}
C {nc_nfet.sym} 420 2240 0 0 {name=Nen_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 2210 0 0 {name=l93 lab=enb}
C {lab_pin.sym} 400 2240 0 0 {name=l94 lab=en}
C {lab_pin.sym} 440 2270 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 440 2240 0 0 {name=l96 lab=vss}
T {minimum inverter, static} 490 2275 0 0 0.15 0.15 {}
C {nc_pfet.sym} 840 2240 0 0 {name=Noff_g model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 2210 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 820 2240 0 0 {name=l98 lab=en}
C {lab_pin.sym} 860 2270 0 0 {name=l99 lab=pg}
C {lab_pin.sym} 860 2240 0 0 {name=l100 lab=vdd}
T {core diode to vdd when en is low} 910 2275 0 0 0.15 0.15 {}
C {nc_nfet.sym} 1260 2240 0 0 {name=Noff_b model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 2210 0 0 {name=l101 lab=gb}
C {lab_pin.sym} 1240 2240 0 0 {name=l102 lab=enb}
C {lab_pin.sym} 1280 2270 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1280 2240 0 0 {name=l104 lab=vss}
T {gb to vss when en is low} 1330 2275 0 0 0.15 0.15 {}
C {nc_pfet.sym} 1680 2240 0 0 {name=Noff_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1700 2210 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 1660 2240 0 0 {name=l106 lab=en}
C {lab_pin.sym} 1700 2270 0 0 {name=l107 lab=vbp}
C {lab_pin.sym} 1700 2240 0 0 {name=l108 lab=vdd}
T {vbp to vdd when en is low} 1750 2275 0 0 0.15 0.15 {}
C {nc_nfet.sym} 0 2400 0 0 {name=Noff_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 2370 0 0 {name=l109 lab=vbn}
C {lab_pin.sym} -20 2400 0 0 {name=l110 lab=enb}
C {lab_pin.sym} 20 2430 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 20 2400 0 0 {name=l112 lab=vss}
T {vbn to vss when en is low} 70 2435 0 0 0.15 0.15 {}
T {Wire loads} 0 2720 0 0 0.25 0.25 {}
C {nc_cap.sym} 0 2880 0 0 {name=Cw1 value=\{0.15f*cfac\}}
C {lab_pin.sym} 0 2850 0 0 {name=l113 lab=enb}
C {lab_pin.sym} 0 2910 0 0 {name=l114 lab=vss}
C {nc_cap.sym} 420 2880 0 0 {name=Cw2 value=\{0.15f*cfac\}}
C {lab_pin.sym} 420 2850 0 0 {name=l115 lab=pg}
C {lab_pin.sym} 420 2910 0 0 {name=l116 lab=vss}
C {nc_cap.sym} 840 2880 0 0 {name=Cw3 value=\{0.15f*cfac\}}
C {lab_pin.sym} 840 2850 0 0 {name=l117 lab=gb}
C {lab_pin.sym} 840 2910 0 0 {name=l118 lab=vss}
C {nc_cap.sym} 1260 2880 0 0 {name=Cw4 value=\{0.15f*cfac\}}
C {lab_pin.sym} 1260 2850 0 0 {name=l119 lab=ra}
C {lab_pin.sym} 1260 2910 0 0 {name=l120 lab=vss}
C {nc_cap.sym} 1680 2880 0 0 {name=Cw5 value=\{0.15f*cfac\}}
C {lab_pin.sym} 1680 2850 0 0 {name=l121 lab=sn}
C {lab_pin.sym} 1680 2910 0 0 {name=l122 lab=vss}
C {nc_cap.sym} 0 3040 0 0 {name=Cw6 value=\{0.15f*cfac\}}
C {lab_pin.sym} 0 3010 0 0 {name=l123 lab=su1}
C {lab_pin.sym} 0 3070 0 0 {name=l124 lab=vss}
C {nc_cap.sym} 420 3040 0 0 {name=Cw7 value=\{0.15f*cfac\}}
C {lab_pin.sym} 420 3010 0 0 {name=l125 lab=su2}
C {lab_pin.sym} 420 3070 0 0 {name=l126 lab=vss}
C {nc_cap.sym} 840 3040 0 0 {name=Cw8 value=\{0.15f*cfac\}}
C {lab_pin.sym} 840 3010 0 0 {name=l127 lab=su3}
C {lab_pin.sym} 840 3070 0 0 {name=l128 lab=vss}
C {nc_cap.sym} 1260 3040 0 0 {name=Cw9 value=\{0.15f*cfac\}}
C {lab_pin.sym} 1260 3010 0 0 {name=l129 lab=su4}
C {lab_pin.sym} 1260 3070 0 0 {name=l130 lab=vss}
C {nc_cap.sym} 1680 3040 0 0 {name=Cw10 value=\{0.15f*cfac\}}
C {lab_pin.sym} 1680 3010 0 0 {name=l131 lab=su5}
C {lab_pin.sym} 1680 3070 0 0 {name=l132 lab=vss}
C {nc_cap.sym} 0 3200 0 0 {name=Cw11 value=\{0.15f*cfac\}}
C {lab_pin.sym} 0 3170 0 0 {name=l133 lab=su6}
C {lab_pin.sym} 0 3230 0 0 {name=l134 lab=vss}
C {nc_cap.sym} 420 3200 0 0 {name=Cw12 value=\{0.15f*cfac\}}
C {lab_pin.sym} 420 3170 0 0 {name=l135 lab=su7}
C {lab_pin.sym} 420 3230 0 0 {name=l136 lab=vss}
