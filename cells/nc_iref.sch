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
T {Threshold-referenced source: the current is the gate voltage of Nr1 over R} 0 0 0 0 0.25 0.25 {}
C {nc_pfet.sym} 0 160 0 0 {name=Nen_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 190 0 0 {name=l1 lab=enb}
C {lab_pin.sym} -20 160 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 130 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 160 0 0 {name=l4 lab=vdd}
T {enable inverter} 70 195 0 0 0.15 0.15 {}
C {nc_nfet.sym} 420 160 0 0 {name=Nen_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 130 0 0 {name=l5 lab=enb}
C {lab_pin.sym} 400 160 0 0 {name=l6 lab=en}
C {lab_pin.sym} 440 190 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 440 160 0 0 {name=l8 lab=vss}
T {minimum inverter, static} 490 195 0 0 0.15 0.15 {}
C {nc_pfet.sym} 0 320 0 0 {name=Npd model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 350 0 0 {name=l9 lab=vbp}
C {lab_pin.sym} -20 320 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} 20 290 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 20 320 0 0 {name=l12 lab=vdd}
T {3 fins: sets the vbp density for the fine loads} 70 355 0 0 0.15 0.15 {}
C {nc_pfet.sym} 420 320 0 0 {name=Npm model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 440 350 0 0 {name=l13 lab=gb}
C {lab_pin.sym} 400 320 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} 440 290 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 440 320 0 0 {name=l16 lab=vdd}
T {mirror into Nr1} 490 355 0 0 0.15 0.15 {}
C {nc_pfet.sym} 840 320 0 0 {name=Npn model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 860 350 0 0 {name=l17 lab=vbn}
C {lab_pin.sym} 820 320 0 0 {name=l18 lab=vbp}
C {lab_pin.sym} 860 290 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 860 320 0 0 {name=l20 lab=vdd}
T {mirror into the vbn diode} 910 355 0 0 0.15 0.15 {}
C {nc_nfet.sym} 1260 320 0 0 {name=Nnd model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1280 290 0 0 {name=l21 lab=vbn}
C {lab_pin.sym} 1240 320 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} 1280 350 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1280 320 0 0 {name=l24 lab=vss}
T {3 fins: sets the vbn density} 1330 355 0 0 0.15 0.15 {}
C {nc_nfet.sym} 0 480 0 0 {name=Nr1 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 450 0 0 {name=l25 lab=gb}
C {lab_pin.sym} -20 480 0 0 {name=l26 lab=ra}
C {lab_pin.sym} 20 510 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 480 0 0 {name=l28 lab=vss}
T {3 fin: its gate voltage across R sets the current} 70 515 0 0 0.15 0.15 {}
C {nc_nfet.sym} 420 480 0 0 {name=Nr2 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 440 450 0 0 {name=l29 lab=vbp}
C {lab_pin.sym} 400 480 0 0 {name=l30 lab=gb}
C {lab_pin.sym} 440 510 0 0 {name=l31 lab=ra}
C {lab_pin.sym} 440 480 0 0 {name=l32 lab=vss}
T {follower closes the loop onto R} 490 515 0 0 0.15 0.15 {}
C {nc_res.sym} 840 480 0 0 {name=R1 value=\{13.3k*rfac\}}
C {lab_pin.sym} 840 450 0 0 {name=l33 lab=ra}
C {lab_pin.sym} 840 510 0 0 {name=l34 lab=vss}
T {about 21 uA at tt} 910 515 0 0 0.15 0.15 {}
T {Start-up: pulls vbp down while ra is low and en is high} 0 640 0 0 0.25 0.25 {}
C {nc_pfet.sym} 0 800 0 0 {name=Nsp1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 830 0 0 {name=l35 lab=sm}
C {lab_pin.sym} -20 800 0 0 {name=l36 lab=enb}
C {lab_pin.sym} 20 770 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 20 800 0 0 {name=l38 lab=vdd}
T {weak NOR pull-up} 70 835 0 0 0.15 0.15 {}
C {nc_pfet.sym} 420 800 0 0 {name=Nsp2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 830 0 0 {name=l39 lab=sm2}
C {lab_pin.sym} 400 800 0 0 {name=l40 lab=ra}
C {lab_pin.sym} 440 770 0 0 {name=l41 lab=sm}
C {lab_pin.sym} 440 800 0 0 {name=l42 lab=vdd}
T {weak NOR pull-up, stacked} 490 835 0 0 0.15 0.15 {}
C {nc_pfet.sym} 840 800 0 0 {name=Nsp3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 830 0 0 {name=l43 lab=st}
C {lab_pin.sym} 820 800 0 0 {name=l44 lab=ra}
C {lab_pin.sym} 860 770 0 0 {name=l45 lab=sm2}
C {lab_pin.sym} 860 800 0 0 {name=l46 lab=vdd}
T {stacked so a running ra wins} 910 835 0 0 0.15 0.15 {}
C {nc_nfet.sym} 1260 800 0 0 {name=Nsn1 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1280 770 0 0 {name=l47 lab=st}
C {lab_pin.sym} 1240 800 0 0 {name=l48 lab=ra}
C {lab_pin.sym} 1280 830 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 1280 800 0 0 {name=l50 lab=vss}
T {4 fins: st low once ra is up} 1330 835 0 0 0.15 0.15 {}
C {nc_nfet.sym} 1680 800 0 0 {name=Nsn2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1700 770 0 0 {name=l51 lab=st}
C {lab_pin.sym} 1660 800 0 0 {name=l52 lab=enb}
C {lab_pin.sym} 1700 830 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 1700 800 0 0 {name=l54 lab=vss}
T {holds st low while disabled} 1750 835 0 0 0.15 0.15 {}
C {nc_nfet.sym} 2100 800 0 0 {name=Nsk model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2120 770 0 0 {name=l55 lab=vbp}
C {lab_pin.sym} 2080 800 0 0 {name=l56 lab=st}
C {lab_pin.sym} 2120 830 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 2120 800 0 0 {name=l58 lab=vss}
T {kick into the pmos diode} 2170 835 0 0 0.15 0.15 {}
T {Disable} 0 960 0 0 0.25 0.25 {}
C {nc_pfet.sym} 0 1120 0 0 {name=Noff_p model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 1150 0 0 {name=l59 lab=vbp}
C {lab_pin.sym} -20 1120 0 0 {name=l60 lab=en}
C {lab_pin.sym} 20 1090 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 20 1120 0 0 {name=l62 lab=vdd}
T {vbp to vdd when en is low} 70 1155 0 0 0.15 0.15 {}
C {nc_nfet.sym} 420 1120 0 0 {name=Noff_n model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 440 1090 0 0 {name=l63 lab=vbn}
C {lab_pin.sym} 400 1120 0 0 {name=l64 lab=enb}
C {lab_pin.sym} 440 1150 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 440 1120 0 0 {name=l66 lab=vss}
T {vbn to vss when en is low} 490 1155 0 0 0.15 0.15 {}
C {nc_nfet.sym} 840 1120 0 0 {name=Noff_b model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 860 1090 0 0 {name=l67 lab=gb}
C {lab_pin.sym} 820 1120 0 0 {name=l68 lab=enb}
C {lab_pin.sym} 860 1150 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 860 1120 0 0 {name=l70 lab=vss}
T {gb to vss when en is low} 910 1155 0 0 0.15 0.15 {}
C {nc_cap.sym} 0 1280 0 0 {name=Cbp value=\{1p*cfac\}}
C {lab_pin.sym} 0 1250 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 0 1310 0 0 {name=l72 lab=vbp}
T {filters the reference noise on vbp} 70 1315 0 0 0.15 0.15 {}
C {nc_cap.sym} 420 1280 0 0 {name=Cbn value=\{500f*cfac\}}
C {lab_pin.sym} 420 1250 0 0 {name=l73 lab=vbn}
C {lab_pin.sym} 420 1310 0 0 {name=l74 lab=vss}
T {filters the reference noise on vbn} 490 1315 0 0 0.15 0.15 {}
T {Wire loads} 0 1440 0 0 0.25 0.25 {}
C {nc_cap.sym} 0 1600 0 0 {name=Cw1 value=\{0.15f*cfac\}}
C {lab_pin.sym} 0 1570 0 0 {name=l75 lab=enb}
C {lab_pin.sym} 0 1630 0 0 {name=l76 lab=vss}
C {nc_cap.sym} 420 1600 0 0 {name=Cw2 value=\{0.15f*cfac\}}
C {lab_pin.sym} 420 1570 0 0 {name=l77 lab=gb}
C {lab_pin.sym} 420 1630 0 0 {name=l78 lab=vss}
C {nc_cap.sym} 840 1600 0 0 {name=Cw3 value=\{0.15f*cfac\}}
C {lab_pin.sym} 840 1570 0 0 {name=l79 lab=ra}
C {lab_pin.sym} 840 1630 0 0 {name=l80 lab=vss}
C {nc_cap.sym} 1260 1600 0 0 {name=Cw4 value=\{0.15f*cfac\}}
C {lab_pin.sym} 1260 1570 0 0 {name=l81 lab=sm}
C {lab_pin.sym} 1260 1630 0 0 {name=l82 lab=vss}
C {nc_cap.sym} 1680 1600 0 0 {name=Cw5 value=\{0.15f*cfac\}}
C {lab_pin.sym} 1680 1570 0 0 {name=l83 lab=sm2}
C {lab_pin.sym} 1680 1630 0 0 {name=l84 lab=vss}
C {nc_cap.sym} 2100 1600 0 0 {name=Cw6 value=\{0.15f*cfac\}}
C {lab_pin.sym} 2100 1570 0 0 {name=l85 lab=st}
C {lab_pin.sym} 2100 1630 0 0 {name=l86 lab=vss}
