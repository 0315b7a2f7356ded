v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1000 -1000 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1000 -970 0 0 {name=p2 lab=vss}
C {ipin.sym} -1000 -940 0 0 {name=p3 lab=sb}
C {ipin.sym} -1000 -910 0 0 {name=p4 lab=rb}
C {opin.sym} -1000 -880 0 0 {name=p5 lab=q}
C {opin.sym} -1000 -850 0 0 {name=p6 lab=qb}
T {NAND SR latch, active-low set and reset. It holds while both inputs are high.} -1000 -1200 0 0 0.3 0.3 {}
C {nc_pfet.sym} -400 -200 0 0 {name=N1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} -380 -170 0 0 {name=l1 lab=q}
C {lab_pin.sym} -420 -200 0 0 {name=l2 lab=sb}
C {lab_pin.sym} -380 -230 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -380 -200 0 0 {name=l4 lab=vdd}
T {2 fins: the latch is past the decision, speed is no concern} -330 -210 0 0 0.2 0.2 {}
C {nc_pfet.sym} -400 0 0 0 {name=N2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} -380 30 0 0 {name=l5 lab=q}
C {lab_pin.sym} -420 0 0 0 {name=l6 lab=qb}
C {lab_pin.sym} -380 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} -380 0 0 0 {name=l8 lab=vdd}
T {same as N1} -330 -10 0 0 0.2 0.2 {}
C {nc_nfet.sym} -400 200 0 0 {name=N3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} -380 170 0 0 {name=l9 lab=q}
C {lab_pin.sym} -420 200 0 0 {name=l10 lab=sb}
C {lab_pin.sym} -380 230 0 0 {name=l11 lab=ms}
C {lab_pin.sym} -380 200 0 0 {name=l12 lab=vss}
T {2 fins: series pair, same as the PMOS} -330 190 0 0 0.2 0.2 {}
C {nc_nfet.sym} -400 400 0 0 {name=N4 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} -380 370 0 0 {name=l13 lab=ms}
C {lab_pin.sym} -420 400 0 0 {name=l14 lab=qb}
C {lab_pin.sym} -380 430 0 0 {name=l15 lab=vss}
C {lab_pin.sym} -380 400 0 0 {name=l16 lab=vss}
T {same as N3} -330 390 0 0 0.2 0.2 {}
C {nc_pfet.sym} 400 -200 0 0 {name=N5 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 420 -170 0 0 {name=l17 lab=qb}
C {lab_pin.sym} 380 -200 0 0 {name=l18 lab=rb}
C {lab_pin.sym} 420 -230 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 420 -200 0 0 {name=l20 lab=vdd}
T {same as N1} 470 -210 0 0 0.2 0.2 {}
C {nc_pfet.sym} 400 0 0 0 {name=N6 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 420 30 0 0 {name=l21 lab=qb}
C {lab_pin.sym} 380 0 0 0 {name=l22 lab=q}
C {lab_pin.sym} 420 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l24 lab=vdd}
T {same as N1} 470 -10 0 0 0.2 0.2 {}
C {nc_nfet.sym} 400 200 0 0 {name=N7 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 420 170 0 0 {name=l25 lab=qb}
C {lab_pin.sym} 380 200 0 0 {name=l26 lab=rb}
C {lab_pin.sym} 420 230 0 0 {name=l27 lab=mr}
C {lab_pin.sym} 420 200 0 0 {name=l28 lab=vss}
T {same as N3} 470 190 0 0 0.2 0.2 {}
C {nc_nfet.sym} 400 400 0 0 {name=N8 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 420 370 0 0 {name=l29 lab=mr}
C {lab_pin.sym} 380 400 0 0 {name=l30 lab=q}
C {lab_pin.sym} 420 430 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 420 400 0 0 {name=l32 lab=vss}
T {same as N3} 470 390 0 0 0.2 0.2 {}
C {nc_cap.sym} 1000 0 0 0 {name=C1 value=\{0.15f*cfac\}}
C {lab_pin.sym} 1000 -30 0 0 {name=l33 lab=ms}
C {lab_pin.sym} 1000 30 0 0 {name=l34 lab=vss}
C {nc_cap.sym} 1150 0 0 0 {name=C2 value=\{0.15f*cfac\}}
C {lab_pin.sym} 1150 -30 0 0 {name=l35 lab=mr}
C {lab_pin.sym} 1150 30 0 0 {name=l36 lab=vss}
T {wire load, every local net} 1000 -80 0 0 0.2 0.2 {}
