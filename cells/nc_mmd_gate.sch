v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=in}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=hold}
C {opin.sym} -400 -280 0 0 {name=p5 lab=ck}
C {nc_pfet.sym} 0 0 0 0 {name=Ng1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=hold}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=w}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {2 fins: en rises within a low phase of in} 60 -10 0 0 0.15 0.15 {}
C {nc_pfet.sym} 500 0 0 0 {name=Ng2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=w}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 520 30 0 0 {name=l7 lab=en}
C {lab_pin.sym} 520 0 0 0 {name=l8 lab=vdd}
T {2 fins: as Ng1} 560 -10 0 0 0.15 0.15 {}
C {nc_pfet.sym} 1000 0 0 0 {name=Ng3 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 -30 0 0 {name=l9 lab=w}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=enb}
C {lab_pin.sym} 1020 30 0 0 {name=l11 lab=en}
C {lab_pin.sym} 1020 0 0 0 {name=l12 lab=vdd}
T {1 fin: holds en high once set} 1060 -10 0 0 0.15 0.15 {}
C {nc_nfet.sym} 1500 0 0 0 {name=Ng4 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 -30 0 0 {name=l13 lab=en}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=hold}
C {lab_pin.sym} 1520 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l16 lab=vss}
T {1 fin: clears en} 1560 -10 0 0 0.15 0.15 {}
C {nc_nfet.sym} 2000 0 0 0 {name=Ng4t model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2020 -30 0 0 {name=l17 lab=w}
C {lab_pin.sym} 1980 0 0 0 {name=l18 lab=hold}
C {lab_pin.sym} 2020 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l20 lab=vss}
T {tie: w low under hold; P(hold) is off, so nothing opposes it} 2060 -10 0 0 0.15 0.15 {}
C {nc_nfet.sym} 0 200 0 0 {name=Ng5 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 170 0 0 {name=l21 lab=en}
C {lab_pin.sym} -20 200 0 0 {name=l22 lab=in}
C {lab_pin.sym} 20 230 0 0 {name=l23 lab=z}
C {lab_pin.sym} 20 200 0 0 {name=l24 lab=vss}
T {1 fin: holds en low while in stays high} 60 190 0 0 0.15 0.15 {}
C {nc_nfet.sym} 500 200 0 0 {name=Ng6 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 520 170 0 0 {name=l25 lab=z}
C {lab_pin.sym} 480 200 0 0 {name=l26 lab=enb}
C {lab_pin.sym} 520 230 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 520 200 0 0 {name=l28 lab=vss}
T {1 fin: as Ng5} 560 190 0 0 0.15 0.15 {}
C {nc_pfet.sym} 1000 200 0 0 {name=Ng7 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1020 170 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 980 200 0 0 {name=l30 lab=en}
C {lab_pin.sym} 1020 230 0 0 {name=l31 lab=enb}
C {lab_pin.sym} 1020 200 0 0 {name=l32 lab=vdd}
T {1 fin: feedback only} 1060 190 0 0 0.15 0.15 {}
C {nc_nfet.sym} 1500 200 0 0 {name=Ng8 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 170 0 0 {name=l33 lab=enb}
C {lab_pin.sym} 1480 200 0 0 {name=l34 lab=en}
C {lab_pin.sym} 1520 230 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1520 200 0 0 {name=l36 lab=vss}
T {1 fin: feedback only} 1560 190 0 0 0.15 0.15 {}
C {nc_pfet.sym} 2000 200 0 0 {name=Ng9 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2020 170 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1980 200 0 0 {name=l38 lab=in}
C {lab_pin.sym} 2020 230 0 0 {name=l39 lab=ckb}
C {lab_pin.sym} 2020 200 0 0 {name=l40 lab=vdd}
T {3 fins: the tap buffer sees about 10 fins in all} 2060 190 0 0 0.15 0.15 {}
C {nc_pfet.sym} 0 400 0 0 {name=Ng10 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 370 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l42 lab=en}
C {lab_pin.sym} 20 430 0 0 {name=l43 lab=ckb}
C {lab_pin.sym} 20 400 0 0 {name=l44 lab=vdd}
T {3 fins: as Ng9} 60 390 0 0 0.15 0.15 {}
C {nc_nfet.sym} 500 400 0 0 {name=Ng11 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 520 370 0 0 {name=l45 lab=ckb}
C {lab_pin.sym} 480 400 0 0 {name=l46 lab=en}
C {lab_pin.sym} 520 430 0 0 {name=l47 lab=xg}
C {lab_pin.sym} 520 400 0 0 {name=l48 lab=vss}
T {4 fins: two in series} 560 390 0 0 0.15 0.15 {}
C {nc_nfet.sym} 1000 400 0 0 {name=Ng12 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1020 370 0 0 {name=l49 lab=xg}
C {lab_pin.sym} 980 400 0 0 {name=l50 lab=in}
C {lab_pin.sym} 1020 430 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1020 400 0 0 {name=l52 lab=vss}
T {in at the bottom: xg stays grounded while in stands high} 1060 390 0 0 0.15 0.15 {}
C {nc_pfet.sym} 1500 400 0 0 {name=Ng13 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1520 370 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1480 400 0 0 {name=l54 lab=ckb}
C {lab_pin.sym} 1520 430 0 0 {name=l55 lab=ck}
C {lab_pin.sym} 1520 400 0 0 {name=l56 lab=vdd}
T {8 fins: the first cell's clock, about 25 fins of gates} 1560 390 0 0 0.15 0.15 {}
C {nc_nfet.sym} 2000 400 0 0 {name=Ng14 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 2020 370 0 0 {name=l57 lab=ck}
C {lab_pin.sym} 1980 400 0 0 {name=l58 lab=ckb}
C {lab_pin.sym} 2020 430 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 2020 400 0 0 {name=l60 lab=vss}
T {6 fins: fall matched to the rise} 2060 390 0 0 0.15 0.15 {}
C {nc_cap.sym} 0 800 0 0 {name=C1 value=\{0.15f*cfac\}}
C {lab_pin.sym} 0 770 0 0 {name=l61 lab=w}
C {lab_pin.sym} 0 830 0 0 {name=l62 lab=vss}
C {nc_cap.sym} 200 800 0 0 {name=C2 value=\{0.15f*cfac\}}
C {lab_pin.sym} 200 770 0 0 {name=l63 lab=en}
C {lab_pin.sym} 200 830 0 0 {name=l64 lab=vss}
C {nc_cap.sym} 400 800 0 0 {name=C3 value=\{0.15f*cfac\}}
C {lab_pin.sym} 400 770 0 0 {name=l65 lab=enb}
C {lab_pin.sym} 400 830 0 0 {name=l66 lab=vss}
C {nc_cap.sym} 600 800 0 0 {name=C4 value=\{0.15f*cfac\}}
C {lab_pin.sym} 600 770 0 0 {name=l67 lab=z}
C {lab_pin.sym} 600 830 0 0 {name=l68 lab=vss}
C {nc_cap.sym} 800 800 0 0 {name=C5 value=\{0.15f*cfac\}}
C {lab_pin.sym} 800 770 0 0 {name=l69 lab=ckb}
C {lab_pin.sym} 800 830 0 0 {name=l70 lab=vss}
C {nc_cap.sym} 1000 800 0 0 {name=C6 value=\{0.15f*cfac\}}
C {lab_pin.sym} 1000 770 0 0 {name=l71 lab=xg}
C {lab_pin.sym} 1000 830 0 0 {name=l72 lab=vss}
T {wire load 0.15 fF on every local net} 0 720 0 0 0.2 0.2 {}
T {MMD clock gate: ck = in & en, en = !(hold | (in & !en))} 0 -600 0 0 0.2 0.2 {}
T {en returns only while in is low, so a hold released with in high adds no edge} 0 -570 0 0 0.2 0.2 {}
