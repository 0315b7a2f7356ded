* mmd_restart: first fb edge after hold, three nc_mmd copies from different states
.include $ROOT/spice/nc_mmd.sp
.include $ROOT/spice/nc_slip_load.sp

.param fin=6e9 tper={1/fin} trel=1.3n
.param tstop={trel+20*tper}

Vdd vdd 0 {vdd}
Vss vss 0 0

* ring stand-in
* A free oscillator gated by run through a NAND, then the DCO's own tap buffer, so the
* clock stops high like clk_fb. run drops just after hold rises and comes back with the
* hold release, while the oscillator is high, so the first clock edge is a fall.
Vosc oscs 0 pulse(0 {vdd} {0.75*tper} 15p 15p {0.5*tper-15p} {tper})
Rosc oscs osc {1k*rfac}
Cosc osc vss {0.5f*cfac}
Vrun runs 0 pwl(0 {vdd} 0.35n {vdd} 0.37n 0 {trel} 0 {trel+20p} {vdd})
Rrun runs run {1k*rfac}
Crun run vss {0.5f*cfac}
Ng1 gate osc vdd vdd pmos_lvt l=20n nfin=4
Ng2 gate run vdd vdd pmos_lvt l=20n nfin=4
Ng3 gate osc gx vss nmos_lvt l=20n nfin=4
Ng4 gx run vss vss nmos_lvt l=20n nfin=4
Cw1 gate vss {0.15f*cfac}
Cw2 gx vss {0.15f*cfac}
Xtap vdd vss gate clk nc_tapbuf
Cw3 clk vss {0.5f*cfac}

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

* three dividers, each fb into a detector input and the slip counter's buffer
XA vdd vss clk ratio3 ratio2 ratio1 ratio0 hold fba nc_mmd
XB vdd vss clk ratio3 ratio2 ratio1 ratio0 hold fbb nc_mmd
XC vdd vss clk ratio3 ratio2 ratio1 ratio0 hold fbc nc_mmd
Vref vref 0 {vdd/2}
Rck ck vss {1k*rfac}
XSA vdd vss ck fba vref oa1 oa2 nc_strongarm
XSB vdd vss ck fbb vref ob1 ob2 nc_strongarm
XSC vdd vss ck fbc vref oc1 oc2 nc_strongarm
Cfa fba vss {0.5f*cfac}
Cfb fbb vss {0.5f*cfac}
Cfc fbc vss {0.5f*cfac}
XSLA vdd vss fba nc_slip_load
XSLB vdd vss fbb nc_slip_load
XSLC vdd vss fbc nc_slip_load

* starting states
* A: every cell at q1 = mo = 0, fb low, modulus latch at 31
* B: every cell at q1 = mo = 1, fb high, modulus latch at 16
* C: mixed, with the fb latch high and the clock gate open
.ic v(xa.x1.q1)=0 v(xa.x1.mob)={vdd}
.ic v(xa.x2.q1)=0 v(xa.x2.mob)={vdd}
.ic v(xa.x3.q1)=0 v(xa.x3.mob)={vdd}
.ic v(xa.x4.q1)=0 v(xa.x4.mob)={vdd}
.ic v(xa.fbx)=0 v(xa.xmod.s0)=0
.ic v(xa.xmod.s1)=0 v(xa.xmod.s2)=0
.ic v(xa.xmod.s3)=0 v(xb.x1.q1)={vdd}
.ic v(xb.x1.mob)=0 v(xb.x2.q1)={vdd}
.ic v(xb.x2.mob)=0 v(xb.x3.q1)={vdd}
.ic v(xb.x3.mob)=0 v(xb.x4.q1)={vdd}
.ic v(xb.x4.mob)=0 v(xb.fbx)={vdd}
.ic v(xb.xmod.s0)={vdd} v(xb.xmod.s1)={vdd}
.ic v(xb.xmod.s2)={vdd} v(xb.xmod.s3)={vdd}
.ic v(xc.x1.q1)={vdd} v(xc.x1.mob)={vdd}
.ic v(xc.x2.q1)=0 v(xc.x2.mob)=0
.ic v(xc.x3.q1)={vdd} v(xc.x3.mob)=0
.ic v(xc.x4.q1)=0 v(xc.x4.mob)={vdd}
.ic v(xc.fbx)={vdd} v(xc.xmod.s0)={vdd}
.ic v(xc.xmod.s1)=0 v(xc.xmod.s2)={vdd}
.ic v(xc.xmod.s3)=0 v(xc.xgate.en)={vdd}

* The starting states are set with hold low, where the dynamic TSPC nodes float, so at
* -40 C the operating point needs rshunt. It adds 70 pA to a node, under 1 mV in 4 ns.
.options method=trap rshunt=1e10
.tran 1p {tstop}

* first fb rise after the hold release
.meas tran t_release when v(hold)={vdd/2} fall=1
.meas tran t_first_a when v(fba)={vdd/2} rise=1 td={trel}
.meas tran t_first_b when v(fbb)={vdd/2} rise=1 td={trel}
.meas tran t_first_c when v(fbc)={vdd/2} rise=1 td={trel}
.meas tran first_edge_spread_ps param='(max(max(t_first_a,t_first_b),t_first_c)-min(min(t_first_a,t_first_b),t_first_c))*1e12'
.meas tran first_edge_cycles param='(t_first_a-t_release)*fin'
.end
