* mmd_restart: first fb edge after hold, three nc_mmd copies from different states
.include $ROOT/spice/nc_mmd.sp

.param fin=6e9 tper={1/fin} trel=1.3n
.param tstop={trel+20*tper}

Vdd vdd 0 {vdd}
Vss vss 0 0

* ring stand-in
* A free oscillator gated by run through a NAND, then a tap-sized buffer, stops high
* like the DCO's clk_fb. run drops just after hold rises and comes back with the hold
* release, when the oscillator is high, so the first clock edge is a fall.
Vosc osc 0 pulse(0 {vdd} {0.75*tper} 15p 15p {0.5*tper-15p} {tper})
Vrun runs 0 pwl(0 {vdd} 0.35n {vdd} 0.37n 0 {trel} 0 {trel+20p} {vdd})
Rrun runs run {1k*rfac}
Crun run vss {0.5f*cfac}
Ng1 gate osc vdd vdd pmos_lvt l=20n nfin=4
Ng2 gate run vdd vdd pmos_lvt l=20n nfin=4
Ng3 gate osc gx vss nmos_lvt l=20n nfin=4
Ng4 gx run vss vss nmos_lvt l=20n nfin=4
Ng5 mid gate vdd vdd pmos_lvt l=20n nfin=6
Ng6 mid gate vss vss nmos_lvt l=20n nfin=4
Ng7 clkb mid vdd vdd pmos_lvt l=20n nfin=12
Ng8 clkb mid vss vss nmos_lvt l=20n nfin=8
Ng9 clk clkb vdd vdd pmos_lvt l=20n nfin=12
Ng10 clk clkb vss vss nmos_lvt l=20n nfin=8
Cw1 gate vss {0.15f*cfac}
Cw2 mid vss {0.15f*cfac}
Cw3 clkb vss {0.15f*cfac}
Cw4 clk vss {0.5f*cfac}

* logic lines: hold and N = 24
Vhold holds 0 pwl(0 0 0.3n 0 0.32n {vdd} {trel} {vdd} {trel+20p} 0)
Rhold holds hold {1k*rfac}
Vr3 r3 0 {vdd}
Vr2 r2 0 0
Vr1 r1 0 0
Vr0 r0 0 0
Rr3 r3 ratio3 {1k*rfac}
Rr2 r2 ratio2 {1k*rfac}
Rr1 r1 ratio1 {1k*rfac}
Rr0 r0 ratio0 {1k*rfac}
Cr3 ratio3 vss {0.5f*cfac}
Cr2 ratio2 vss {0.5f*cfac}
Cr1 ratio1 vss {0.5f*cfac}
Cr0 ratio0 vss {0.5f*cfac}

* three dividers, each fb into a detector input
XA vdd vss clk ratio3 ratio2 ratio1 ratio0 hold fba nc_mmd
XB vdd vss clk ratio3 ratio2 ratio1 ratio0 hold fbb nc_mmd
XC vdd vss clk ratio3 ratio2 ratio1 ratio0 hold fbc nc_mmd
Cfa fba vss {2.5f*cfac}
Cfb fbb vss {2.5f*cfac}
Cfc fbc vss {2.5f*cfac}

* starting states: q1 = q2 = mo = 0 (A), all ones with fb high (B), mixed with win high (C)
.ic v(xa.x1.q1)=0 v(xa.x1.q2b)={vdd} v(xa.x1.mob)={vdd}
.ic v(xa.x2.q1)=0 v(xa.x2.q2b)={vdd} v(xa.x2.mob)={vdd}
.ic v(xa.x3.q1)=0 v(xa.x3.q2b)={vdd} v(xa.x3.mob)={vdd}
.ic v(xa.x4.q1)=0 v(xa.x4.q2b)={vdd} v(xa.x4.mob)={vdd}
.ic v(xa.x5.q1)=0 v(xa.x6.q1)=0
.ic v(xb.x1.q1)={vdd} v(xb.x1.q2b)=0 v(xb.x1.mob)=0
.ic v(xb.x2.q1)={vdd} v(xb.x2.q2b)=0 v(xb.x2.mob)=0
.ic v(xb.x3.q1)={vdd} v(xb.x3.q2b)=0 v(xb.x3.mob)=0
.ic v(xb.x4.q1)={vdd} v(xb.x4.q2b)=0 v(xb.x4.mob)=0
.ic v(xb.x5.q1)={vdd} v(xb.x6.q1)=0
.ic v(xc.x1.q1)={vdd} v(xc.x1.q2b)={vdd} v(xc.x1.mob)={vdd}
.ic v(xc.x2.q1)=0 v(xc.x2.q2b)=0 v(xc.x2.mob)=0
.ic v(xc.x3.q1)={vdd} v(xc.x3.q2b)=0 v(xc.x3.mob)={vdd}
.ic v(xc.x4.q1)=0 v(xc.x4.q2b)={vdd} v(xc.x4.mob)=0
.ic v(xc.x5.q1)=0 v(xc.x6.q1)={vdd}

* Start from the .ic states with no operating point, since at -40 C the models leak too
* little for one to converge. rshunt adds 70 pA to every node, which moves a held node by
* under 1 mV in 4 ns.
.options method=trap rshunt=1e10
.tran 1p {tstop} uic

* first fb rise after the hold release
.meas tran t_release when v(hold)={vdd/2} fall=1
.meas tran t_first_a when v(fba)={vdd/2} rise=1 td={trel}
.meas tran t_first_b when v(fbb)={vdd/2} rise=1 td={trel}
.meas tran t_first_c when v(fbc)={vdd/2} rise=1 td={trel}
.meas tran first_edge_spread_ps param='(max(max(t_first_a,t_first_b),t_first_c)-min(min(t_first_a,t_first_b),t_first_c))*1e12'
.meas tran first_edge_cycles param='(t_first_a-t_release)*fin'
.end
