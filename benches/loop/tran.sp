* NookClock transistor run: every analog block on transistors, loop logic in Icarus
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/nc_bbpd.sp
.include @ROOT@/spice/nc_dco.sp
.include @ROOT@/spice/nc_mmd.sp
.include @ROOT@/spice/nc_slip_load.sp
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

* loop logic in Icarus
Alogic_in [ref_clk early fb] [ref_clk_d early_d fb_d] logic_in
.model logic_in adc_bridge(in_low=@HALF_VDD@ in_high=@HALF_VDD@ rise_delay=1e-12 fall_delay=1e-12)
Aloop [ref_clk_d early_d fb_d] [@LOGIC_OUT@] loop
.model loop d_cosim simulation="ivlng" sim_args=["@VVP@"] delay=@LOGIC_DELAY@

* code and control lines through their bridges and source resistance
@LINES@

@TOP@
Ctile tile_clk vss {100f*cfac}

.control
set xtrtol=7
save ref_in xtop.pd_clk ref_clk fb early xtop.clk_fb ring_run realign tile_clk prop14 prop13 prop12 prop11 prop10 prop9 prop8 prop7 prop6 prop5 prop4 prop3 prop2 prop1 prop0
@ANALYSIS@
write @RAW@ ref_in xtop.pd_clk ref_clk fb early xtop.clk_fb ring_run realign tile_clk prop14 prop13 prop12 prop11 prop10 prop9 prop8 prop7 prop6 prop5 prop4 prop3 prop2 prop1 prop0
.endc
.end
