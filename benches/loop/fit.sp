* NookClock block fits: DCO period against codes and MMD timing, every block on transistors
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/nc_bbpd.sp
.include @ROOT@/spice/nc_dco.sp
.include @ROOT@/spice/nc_mmd.sp
.include @ROOT@/spice/nookclock.sp
@OPTIONS@
@INITIAL@

Vdd vdd 0 {vdd}
Vss vss 0 0

* reference through its source impedance
Vref ref_src vss PWL(
@REF_PWL@
+ )
Rref ref_src ref_in {1k*rfac}
Cref ref_in vss {0.5f*cfac}

* code and control lines as the logic drives them
@LINES@

@TOP@
Ctile tile_clk vss {100f*cfac}

.control
set xtrtol=7
save ref_in xtop.pd_clk ref_clk fb xtop.clk_fb ring_run realign
tran @STEP@ @STOP@ 0 @MAX_STEP@
write @RAW@ ref_in xtop.pd_clk ref_clk fb xtop.clk_fb ring_run realign
.endc
.end
