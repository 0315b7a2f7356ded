v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1000 -1000 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1000 -970 0 0 {name=p2 lab=vss}
C {ipin.sym} -1000 -940 0 0 {name=p3 lab=in}
C {opin.sym} -1000 -910 0 0 {name=p4 lab=pd_clk}
C {opin.sym} -1000 -880 0 0 {name=p5 lab=ref_clk}
T {pd_clk is the inverted reference, so its falling edge marks the rising reference edge.} -1000 -1200 0 0 0.3 0.3 {}
T {ref_clk is in phase with the reference.} -1000 -1160 0 0 0.3 0.3 {}
C {nc_pfet.sym} -800 -200 0 0 {name=N1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} -780 -170 0 0 {name=l1 lab=a}
C {lab_pin.sym} -820 -200 0 0 {name=l2 lab=in}
C {lab_pin.sym} -780 -230 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -780 -200 0 0 {name=l4 lab=vdd}
T {2 fins: small input load on the 1 kohm source} -730 -210 0 0 0.2 0.2 {}
C {nc_nfet.sym} -800 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} -780 -30 0 0 {name=l5 lab=a}
C {lab_pin.sym} -820 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} -780 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} -780 0 0 0 {name=l8 lab=vss}
T {2 fins: small input load on the 1 kohm source} -730 -10 0 0 0.2 0.2 {}
C {nc_pfet.sym} 0 -200 0 0 {name=N3 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 -170 0 0 {name=l9 lab=b}
C {lab_pin.sym} -20 -200 0 0 {name=l10 lab=a}
C {lab_pin.sym} 20 -230 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 20 -200 0 0 {name=l12 lab=vdd}
T {4 fins: fanout 3 from the first stage} 70 -210 0 0 0.2 0.2 {}
C {nc_nfet.sym} 0 0 0 0 {name=N4 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 -30 0 0 {name=l13 lab=b}
C {lab_pin.sym} -20 0 0 0 {name=l14 lab=a}
C {lab_pin.sym} 20 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l16 lab=vss}
T {4 fins: fanout 3 from the first stage} 70 -10 0 0 0.2 0.2 {}
C {nc_pfet.sym} 800 -200 0 0 {name=N5 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 820 -170 0 0 {name=l17 lab=pd_clk}
C {lab_pin.sym} 780 -200 0 0 {name=l18 lab=b}
C {lab_pin.sym} 820 -230 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 820 -200 0 0 {name=l20 lab=vdd}
T {4 fins: pd_clk rise into the flop clock} 870 -210 0 0 0.2 0.2 {}
C {nc_nfet.sym} 800 0 0 0 {name=N6 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 820 -30 0 0 {name=l21 lab=pd_clk}
C {lab_pin.sym} 780 0 0 0 {name=l22 lab=b}
C {lab_pin.sym} 820 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l24 lab=vss}
T {8 fins: sharp pd_clk fall, so the detector's inn stack turns on within a few ps and its threshold spread costs little time} 870 -10 0 0 0.2 0.2 {}
C {nc_pfet.sym} 0 300 0 0 {name=N7 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 330 0 0 {name=l25 lab=ref_clk}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=a}
C {lab_pin.sym} 20 270 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=vdd}
T {3 fins: a few fF of logic load} 70 290 0 0 0.2 0.2 {}
C {nc_nfet.sym} 0 500 0 0 {name=N8 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 470 0 0 {name=l29 lab=ref_clk}
C {lab_pin.sym} -20 500 0 0 {name=l30 lab=a}
C {lab_pin.sym} 20 530 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 20 500 0 0 {name=l32 lab=vss}
T {3 fins: a few fF of logic load} 70 490 0 0 0.2 0.2 {}
C {nc_cap.sym} 1500 0 0 0 {name=C1 value=\{0.15f*cfac\}}
C {lab_pin.sym} 1500 -30 0 0 {name=l33 lab=a}
C {lab_pin.sym} 1500 30 0 0 {name=l34 lab=vss}
C {nc_cap.sym} 1650 0 0 0 {name=C2 value=\{0.15f*cfac\}}
C {lab_pin.sym} 1650 -30 0 0 {name=l35 lab=b}
C {lab_pin.sym} 1650 30 0 0 {name=l36 lab=vss}
T {wire load, every local net} 1500 -80 0 0 0.2 0.2 {}
