v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -430 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -460 0 0 {name=p3 lab=run}
C {ipin.sym} -600 -490 0 0 {name=p4 lab=vbp}
C {opin.sym} -600 -520 0 0 {name=p5 lab=n1}
C {opin.sym} -600 -550 0 0 {name=p6 lab=n2}
C {opin.sym} -600 -580 0 0 {name=p7 lab=n3}
T {Header: two stacked devices in the triode region, so the ring follows vdd} 0 0 0 0 0.25 0.25 {}
C {nc_pfet.sym} 0 160 0 0 {name=Nh1 model=pmos_lvt l=20n nfin=1600}
C {lab_pin.sym} 20 190 0 0 {name=l1 lab=vrm}
C {lab_pin.sym} -20 160 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 130 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 160 0 0 {name=l4 lab=vdd}
T {1600 fins: about 35 mV drop at tt} 70 195 0 0 0.15 0.15 {}
C {nc_pfet.sym} 420 160 0 0 {name=Nh2 model=pmos_lvt l=20n nfin=1600}
C {lab_pin.sym} 440 190 0 0 {name=l5 lab=vr}
C {lab_pin.sym} 400 160 0 0 {name=l6 lab=vbp}
C {lab_pin.sym} 440 130 0 0 {name=l7 lab=vrm}
C {lab_pin.sym} 440 160 0 0 {name=l8 lab=vdd}
T {stacked: halves the header flicker noise density} 490 195 0 0 0.15 0.15 {}
C {nc_cap.sym} 840 160 0 0 {name=Cvr value=\{200f*cfac\}}
C {lab_pin.sym} 840 130 0 0 {name=l9 lab=vr}
C {lab_pin.sym} 840 190 0 0 {name=l10 lab=vss}
T {holds vr through each edge, header sees the mean current} 910 195 0 0 0.15 0.15 {}
T {Stage 1: NAND gated by run, stacked devices for flicker noise} 0 320 0 0 0.25 0.25 {}
C {nc_pfet.sym} 0 480 0 0 {name=Np1a model=pmos_lvt l=20n nfin=240}
C {lab_pin.sym} 20 510 0 0 {name=l11 lab=pa1}
C {lab_pin.sym} -20 480 0 0 {name=l12 lab=n3}
C {lab_pin.sym} 20 450 0 0 {name=l13 lab=vr}
C {lab_pin.sym} 20 480 0 0 {name=l14 lab=vdd}
T {240 fins: pull-up matched to the nmos stack} 70 515 0 0 0.15 0.15 {}
C {nc_pfet.sym} 420 480 0 0 {name=Np1b model=pmos_lvt l=20n nfin=240}
C {lab_pin.sym} 440 510 0 0 {name=l15 lab=pb1}
C {lab_pin.sym} 400 480 0 0 {name=l16 lab=n3}
C {lab_pin.sym} 440 450 0 0 {name=l17 lab=pa1}
C {lab_pin.sym} 440 480 0 0 {name=l18 lab=vdd}
T {stack of three: 3x length for flicker noise} 490 515 0 0 0.15 0.15 {}
C {nc_pfet.sym} 840 480 0 0 {name=Np1c model=pmos_lvt l=20n nfin=240}
C {lab_pin.sym} 860 510 0 0 {name=l19 lab=n1}
C {lab_pin.sym} 820 480 0 0 {name=l20 lab=n3}
C {lab_pin.sym} 860 450 0 0 {name=l21 lab=pb1}
C {lab_pin.sym} 860 480 0 0 {name=l22 lab=vdd}
T {third device of the stack} 910 515 0 0 0.15 0.15 {}
C {nc_nfet.sym} 1260 480 0 0 {name=Nn1a model=nmos_lvt l=20n nfin=180}
C {lab_pin.sym} 1280 450 0 0 {name=l23 lab=n1}
C {lab_pin.sym} 1240 480 0 0 {name=l24 lab=n3}
C {lab_pin.sym} 1280 510 0 0 {name=l25 lab=na1}
C {lab_pin.sym} 1280 480 0 0 {name=l26 lab=vss}
T {180 fins: sets the ring drive with the stack above} 1330 515 0 0 0.15 0.15 {}
C {nc_nfet.sym} 1680 480 0 0 {name=Nn1b model=nmos_lvt l=20n nfin=180}
C {lab_pin.sym} 1700 450 0 0 {name=l27 lab=na1}
C {lab_pin.sym} 1660 480 0 0 {name=l28 lab=n3}
C {lab_pin.sym} 1700 510 0 0 {name=l29 lab=nb1}
C {lab_pin.sym} 1700 480 0 0 {name=l30 lab=vss}
T {second device of the stack} 1750 515 0 0 0.15 0.15 {}
C {nc_nfet.sym} 2100 480 0 0 {name=Nrun model=nmos_lvt l=20n nfin=180}
C {lab_pin.sym} 2120 450 0 0 {name=l31 lab=nb1}
C {lab_pin.sym} 2080 480 0 0 {name=l32 lab=run}
C {lab_pin.sym} 2120 510 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 2120 480 0 0 {name=l34 lab=vss}
T {run device is the lowest device of the stack} 2170 515 0 0 0.15 0.15 {}
C {nc_pfet.sym} 0 640 0 0 {name=Nprun model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 670 0 0 {name=l35 lab=n1}
C {lab_pin.sym} -20 640 0 0 {name=l36 lab=run}
C {lab_pin.sym} 20 610 0 0 {name=l37 lab=vr}
C {lab_pin.sym} 20 640 0 0 {name=l38 lab=vdd}
T {holds n1 high while run is low} 70 675 0 0 0.15 0.15 {}
C {nc_pfet.sym} 0 800 0 0 {name=Np2a model=pmos_lvt l=20n nfin=240}
C {lab_pin.sym} 20 830 0 0 {name=l39 lab=pa2}
C {lab_pin.sym} -20 800 0 0 {name=l40 lab=n1}
C {lab_pin.sym} 20 770 0 0 {name=l41 lab=vr}
C {lab_pin.sym} 20 800 0 0 {name=l42 lab=vdd}
T {240 fins: pull-up matched to the nmos stack} 70 835 0 0 0.15 0.15 {}
C {nc_pfet.sym} 420 800 0 0 {name=Np2b model=pmos_lvt l=20n nfin=240}
C {lab_pin.sym} 440 830 0 0 {name=l43 lab=pb2}
C {lab_pin.sym} 400 800 0 0 {name=l44 lab=n1}
C {lab_pin.sym} 440 770 0 0 {name=l45 lab=pa2}
C {lab_pin.sym} 440 800 0 0 {name=l46 lab=vdd}
T {stack of three: 3x length for flicker noise} 490 835 0 0 0.15 0.15 {}
C {nc_pfet.sym} 840 800 0 0 {name=Np2c model=pmos_lvt l=20n nfin=240}
C {lab_pin.sym} 860 830 0 0 {name=l47 lab=n2}
C {lab_pin.sym} 820 800 0 0 {name=l48 lab=n1}
C {lab_pin.sym} 860 770 0 0 {name=l49 lab=pb2}
C {lab_pin.sym} 860 800 0 0 {name=l50 lab=vdd}
T {third device of the stack} 910 835 0 0 0.15 0.15 {}
C {nc_nfet.sym} 1260 800 0 0 {name=Nn2a model=nmos_lvt l=20n nfin=180}
C {lab_pin.sym} 1280 770 0 0 {name=l51 lab=n2}
C {lab_pin.sym} 1240 800 0 0 {name=l52 lab=n1}
C {lab_pin.sym} 1280 830 0 0 {name=l53 lab=na2}
C {lab_pin.sym} 1280 800 0 0 {name=l54 lab=vss}
T {180 fins: same stack as stage 1} 1330 835 0 0 0.15 0.15 {}
C {nc_nfet.sym} 1680 800 0 0 {name=Nn2b model=nmos_lvt l=20n nfin=180}
C {lab_pin.sym} 1700 770 0 0 {name=l55 lab=na2}
C {lab_pin.sym} 1660 800 0 0 {name=l56 lab=n1}
C {lab_pin.sym} 1700 830 0 0 {name=l57 lab=nb2}
C {lab_pin.sym} 1700 800 0 0 {name=l58 lab=vss}
T {second device of the stack} 1750 835 0 0 0.15 0.15 {}
C {nc_nfet.sym} 2100 800 0 0 {name=Nn2c model=nmos_lvt l=20n nfin=180}
C {lab_pin.sym} 2120 770 0 0 {name=l59 lab=nb2}
C {lab_pin.sym} 2080 800 0 0 {name=l60 lab=n1}
C {lab_pin.sym} 2120 830 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 2120 800 0 0 {name=l62 lab=vss}
T {third device of the stack} 2170 835 0 0 0.15 0.15 {}
C {nc_pfet.sym} 0 960 0 0 {name=Np3a model=pmos_lvt l=20n nfin=240}
C {lab_pin.sym} 20 990 0 0 {name=l63 lab=pa3}
C {lab_pin.sym} -20 960 0 0 {name=l64 lab=n2}
C {lab_pin.sym} 20 930 0 0 {name=l65 lab=vr}
C {lab_pin.sym} 20 960 0 0 {name=l66 lab=vdd}
T {240 fins: pull-up matched to the nmos stack} 70 995 0 0 0.15 0.15 {}
C {nc_pfet.sym} 420 960 0 0 {name=Np3b model=pmos_lvt l=20n nfin=240}
C {lab_pin.sym} 440 990 0 0 {name=l67 lab=pb3}
C {lab_pin.sym} 400 960 0 0 {name=l68 lab=n2}
C {lab_pin.sym} 440 930 0 0 {name=l69 lab=pa3}
C {lab_pin.sym} 440 960 0 0 {name=l70 lab=vdd}
T {stack of three: 3x length for flicker noise} 490 995 0 0 0.15 0.15 {}
C {nc_pfet.sym} 840 960 0 0 {name=Np3c model=pmos_lvt l=20n nfin=240}
C {lab_pin.sym} 860 990 0 0 {name=l71 lab=n3}
C {lab_pin.sym} 820 960 0 0 {name=l72 lab=n2}
C {lab_pin.sym} 860 930 0 0 {name=l73 lab=pb3}
C {lab_pin.sym} 860 960 0 0 {name=l74 lab=vdd}
T {third device of the stack} 910 995 0 0 0.15 0.15 {}
C {nc_nfet.sym} 1260 960 0 0 {name=Nn3a model=nmos_lvt l=20n nfin=180}
C {lab_pin.sym} 1280 930 0 0 {name=l75 lab=n3}
C {lab_pin.sym} 1240 960 0 0 {name=l76 lab=n2}
C {lab_pin.sym} 1280 990 0 0 {name=l77 lab=na3}
C {lab_pin.sym} 1280 960 0 0 {name=l78 lab=vss}
T {180 fins: same stack as stage 1} 1330 995 0 0 0.15 0.15 {}
C {nc_nfet.sym} 1680 960 0 0 {name=Nn3b model=nmos_lvt l=20n nfin=180}
C {lab_pin.sym} 1700 930 0 0 {name=l79 lab=na3}
C {lab_pin.sym} 1660 960 0 0 {name=l80 lab=n2}
C {lab_pin.sym} 1700 990 0 0 {name=l81 lab=nb3}
C {lab_pin.sym} 1700 960 0 0 {name=l82 lab=vss}
T {second device of the stack} 1750 995 0 0 0.15 0.15 {}
C {nc_nfet.sym} 2100 960 0 0 {name=Nn3c model=nmos_lvt l=20n nfin=180}
C {lab_pin.sym} 2120 930 0 0 {name=l83 lab=nb3}
C {lab_pin.sym} 2080 960 0 0 {name=l84 lab=n2}
C {lab_pin.sym} 2120 990 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 2120 960 0 0 {name=l86 lab=vss}
T {third device of the stack} 2170 995 0 0 0.15 0.15 {}
T {Wire loads} 0 1120 0 0 0.25 0.25 {}
C {nc_cap.sym} 0 1280 0 0 {name=Cw1 value=\{0.15f*cfac\}}
C {lab_pin.sym} 0 1250 0 0 {name=l87 lab=vr}
C {lab_pin.sym} 0 1310 0 0 {name=l88 lab=vss}
C {nc_cap.sym} 420 1280 0 0 {name=Cw2 value=\{0.15f*cfac\}}
C {lab_pin.sym} 420 1250 0 0 {name=l89 lab=vrm}
C {lab_pin.sym} 420 1310 0 0 {name=l90 lab=vss}
C {nc_cap.sym} 840 1280 0 0 {name=Cw3 value=\{0.15f*cfac\}}
C {lab_pin.sym} 840 1250 0 0 {name=l91 lab=pa1}
C {lab_pin.sym} 840 1310 0 0 {name=l92 lab=vss}
C {nc_cap.sym} 1260 1280 0 0 {name=Cw4 value=\{0.15f*cfac\}}
C {lab_pin.sym} 1260 1250 0 0 {name=l93 lab=pb1}
C {lab_pin.sym} 1260 1310 0 0 {name=l94 lab=vss}
C {nc_cap.sym} 1680 1280 0 0 {name=Cw5 value=\{0.15f*cfac\}}
C {lab_pin.sym} 1680 1250 0 0 {name=l95 lab=na1}
C {lab_pin.sym} 1680 1310 0 0 {name=l96 lab=vss}
C {nc_cap.sym} 2100 1280 0 0 {name=Cw6 value=\{0.15f*cfac\}}
C {lab_pin.sym} 2100 1250 0 0 {name=l97 lab=nb1}
C {lab_pin.sym} 2100 1310 0 0 {name=l98 lab=vss}
C {nc_cap.sym} 0 1440 0 0 {name=Cw7 value=\{0.15f*cfac\}}
C {lab_pin.sym} 0 1410 0 0 {name=l99 lab=pa2}
C {lab_pin.sym} 0 1470 0 0 {name=l100 lab=vss}
C {nc_cap.sym} 420 1440 0 0 {name=Cw8 value=\{0.15f*cfac\}}
C {lab_pin.sym} 420 1410 0 0 {name=l101 lab=pb2}
C {lab_pin.sym} 420 1470 0 0 {name=l102 lab=vss}
C {nc_cap.sym} 840 1440 0 0 {name=Cw9 value=\{0.15f*cfac\}}
C {lab_pin.sym} 840 1410 0 0 {name=l103 lab=na2}
C {lab_pin.sym} 840 1470 0 0 {name=l104 lab=vss}
C {nc_cap.sym} 1260 1440 0 0 {name=Cw10 value=\{0.15f*cfac\}}
C {lab_pin.sym} 1260 1410 0 0 {name=l105 lab=nb2}
C {lab_pin.sym} 1260 1470 0 0 {name=l106 lab=vss}
C {nc_cap.sym} 1680 1440 0 0 {name=Cw11 value=\{0.15f*cfac\}}
C {lab_pin.sym} 1680 1410 0 0 {name=l107 lab=pa3}
C {lab_pin.sym} 1680 1470 0 0 {name=l108 lab=vss}
C {nc_cap.sym} 2100 1440 0 0 {name=Cw12 value=\{0.15f*cfac\}}
C {lab_pin.sym} 2100 1410 0 0 {name=l109 lab=pb3}
C {lab_pin.sym} 2100 1470 0 0 {name=l110 lab=vss}
C {nc_cap.sym} 0 1600 0 0 {name=Cw13 value=\{0.15f*cfac\}}
C {lab_pin.sym} 0 1570 0 0 {name=l111 lab=na3}
C {lab_pin.sym} 0 1630 0 0 {name=l112 lab=vss}
C {nc_cap.sym} 420 1600 0 0 {name=Cw14 value=\{0.15f*cfac\}}
C {lab_pin.sym} 420 1570 0 0 {name=l113 lab=nb3}
C {lab_pin.sym} 420 1630 0 0 {name=l114 lab=vss}
