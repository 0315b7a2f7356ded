* NookClock model bench: MMD count and restart latency at every ratio code
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/nc_mmd.sp
.include @ROOT@/spice/nc_slip_load.sp
@OPTIONS@

.param fin=@CLOCK@ tper={1/fin} trel=@RELEASE@

Vdd vdd 0 {vdd}
Vss vss 0 0

* One divider a ratio code, each clocked by a ring stand-in: a free oscillator gated by run
* through a NAND and the DCO's own tap buffer, so the clock stops high like clk_fb. run and
* hold come back together while the oscillator is high, as the logic releases the ring and
* the MMD on one reference edge.
.subckt mmd_copy vdd vss run hold r3 r2 r1 r0 clk fb
Vosc oscs vss pulse(0 {vdd} {0.75*tper} 15p 15p {0.5*tper-15p} {tper})
Rosc oscs osc {1k*rfac}
Cosc osc vss {0.5f*cfac}
Ng1 gate osc vdd vdd pmos_lvt l=20n nfin=4
Ng2 gate run vdd vdd pmos_lvt l=20n nfin=4
Ng3 gate osc gx vss nmos_lvt l=20n nfin=4
Ng4 gx run vss vss nmos_lvt l=20n nfin=4
Cw1 gate vss {0.15f*cfac}
Cw2 gx vss {0.15f*cfac}
Xtap vdd vss gate clk nc_tapbuf
Cw3 clk vss {0.5f*cfac}
Xmmd vdd vss clk r3 r2 r1 r0 hold fb nc_mmd
Cw4 fb vss {0.5f*cfac}
Xfbload vdd vss vss fb vss fbload_p fbload_n nc_strongarm
Xslip vdd vss fb nc_slip_load
.ends

* run and hold, shared through their own source impedance
Vrun runs 0 pwl(0 0 {trel} 0 {trel+20p} {vdd})
Rrun runs run {1k*rfac}
Crun run vss {0.5f*cfac}
Vhold holds 0 pwl(0 {vdd} {trel} {vdd} {trel+20p} 0)
Rhold holds hold {1k*rfac}
Chold hold vss {0.5f*cfac}

@COPIES@

.control
save hold @SAVE@
tran 1p @STOP@ 0 @MAX_STEP@
write @RAW@ hold @SAVE@
.endc
.end
