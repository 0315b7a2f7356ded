v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -430 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -460 0 0 {name=p3 lab=in}
C {opin.sym} -600 -490 0 0 {name=p4 lab=out}
C {nc_pfet.sym} 0 0 0 0 {name=Np1 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=mid}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {6 fins: small input load on the ring node} 70 35 0 0 0.15 0.15 {}
C {nc_nfet.sym} 420 0 0 0 {name=Nn1 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 440 -30 0 0 {name=l5 lab=mid}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 440 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=vss}
T {4 fins: switching point near vdd/2} 490 35 0 0 0.15 0.15 {}
C {nc_pfet.sym} 840 0 0 0 {name=Np2 model=pmos_lvt l=20n nfin=12}
C {lab_pin.sym} 860 30 0 0 {name=l9 lab=out}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=mid}
C {lab_pin.sym} 860 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=vdd}
T {12 fins: edges under 10 ps into 3 fF} 910 35 0 0 0.15 0.15 {}
C {nc_nfet.sym} 1260 0 0 0 {name=Nn2 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 lab=out}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=mid}
C {lab_pin.sym} 1280 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1280 0 0 0 {name=l16 lab=vss}
T {8 fins: fall matched to the rise} 1330 35 0 0 0.15 0.15 {}
C {nc_cap.sym} 1680 0 0 0 {name=Cw1 value=\{0.15f*cfac\}}
C {lab_pin.sym} 1680 -30 0 0 {name=l17 lab=mid}
C {lab_pin.sym} 1680 30 0 0 {name=l18 lab=vss}
