v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=in}
C {opin.sym} -400 -310 0 0 {name=p4 lab=out}
C {nc_pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=s1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {stage 1, 8 fins: light load on q} 60 -10 0 0 0.15 0.15 {}
C {nc_nfet.sym} 500 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=7}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=s1}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 520 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 520 0 0 0 {name=l8 lab=vss}
T {7 fins: rise matched to fall} 560 -10 0 0 0.15 0.15 {}
C {nc_pfet.sym} 0 200 0 0 {name=N3 model=pmos_lvt l=20n nfin=26}
C {lab_pin.sym} 20 230 0 0 {name=l9 lab=s2}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=s1}
C {lab_pin.sym} 20 170 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l12 lab=vdd}
T {stage 2, 26 fins: fanout 3.3} 60 190 0 0 0.15 0.15 {}
C {nc_nfet.sym} 500 200 0 0 {name=N4 model=nmos_lvt l=20n nfin=23}
C {lab_pin.sym} 520 170 0 0 {name=l13 lab=s2}
C {lab_pin.sym} 480 200 0 0 {name=l14 lab=s1}
C {lab_pin.sym} 520 230 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 520 200 0 0 {name=l16 lab=vss}
T {23 fins: rise matched to fall} 560 190 0 0 0.15 0.15 {}
C {nc_pfet.sym} 0 400 0 0 {name=N5 model=pmos_lvt l=20n nfin=85}
C {lab_pin.sym} 20 430 0 0 {name=l17 lab=s3}
C {lab_pin.sym} -20 400 0 0 {name=l18 lab=s2}
C {lab_pin.sym} 20 370 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l20 lab=vdd}
T {stage 3, 85 fins: fanout 3.3} 60 390 0 0 0.15 0.15 {}
C {nc_nfet.sym} 500 400 0 0 {name=N6 model=nmos_lvt l=20n nfin=75}
C {lab_pin.sym} 520 370 0 0 {name=l21 lab=s3}
C {lab_pin.sym} 480 400 0 0 {name=l22 lab=s2}
C {lab_pin.sym} 520 430 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 520 400 0 0 {name=l24 lab=vss}
T {75 fins: rise matched to fall} 560 390 0 0 0.15 0.15 {}
C {nc_pfet.sym} 0 600 0 0 {name=N7 model=pmos_lvt l=20n nfin=280}
C {lab_pin.sym} 20 630 0 0 {name=l25 lab=out}
C {lab_pin.sym} -20 600 0 0 {name=l26 lab=s3}
C {lab_pin.sym} 20 570 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l28 lab=vdd}
T {stage 4, 280 fins: fanout 3.3 into 100 fF, 7 ps edges} 60 590 0 0 0.15 0.15 {}
C {nc_nfet.sym} 500 600 0 0 {name=N8 model=nmos_lvt l=20n nfin=245}
C {lab_pin.sym} 520 570 0 0 {name=l29 lab=out}
C {lab_pin.sym} 480 600 0 0 {name=l30 lab=s3}
C {lab_pin.sym} 520 630 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 520 600 0 0 {name=l32 lab=vss}
T {245 fins: rise matched to fall} 560 590 0 0 0.15 0.15 {}
C {nc_cap.sym} 0 900 0 0 {name=C1 value=\{0.15f*cfac\}}
C {lab_pin.sym} 0 870 0 0 {name=l33 lab=s1}
C {lab_pin.sym} 0 930 0 0 {name=l34 lab=vss}
C {nc_cap.sym} 200 900 0 0 {name=C2 value=\{0.15f*cfac\}}
C {lab_pin.sym} 200 870 0 0 {name=l35 lab=s2}
C {lab_pin.sym} 200 930 0 0 {name=l36 lab=vss}
C {nc_cap.sym} 400 900 0 0 {name=C3 value=\{0.15f*cfac\}}
C {lab_pin.sym} 400 870 0 0 {name=l37 lab=s3}
C {lab_pin.sym} 400 930 0 0 {name=l38 lab=vss}
T {wire load 0.15 fF on every local net} 0 830 0 0 0.2 0.2 {}
T {Four stages, so the P/N skew of alternate stages cancels over corners} 0 -600 0 0 0.2 0.2 {}
