* NookClock power deck: every analog block on transistors, each on a supply sense source of its own
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/nc_bbpd.sp
.include @ROOT@/spice/nc_dco.sp
.include @ROOT@/spice/nc_mmd.sp
.include @ROOT@/spice/nc_slip_load.sp
@TOP_SUBCKT@
@OPTIONS@
@INITIAL@

Vdd vdd 0 {vdd}
Vss vss 0 0

* block supplies
@SENSES@

* reference through its source impedance
Vref ref_src vss PWL(
@REF_PWL@
+ )
Rref ref_src ref_in {1k*rfac}
Cref ref_in vss {0.5f*cfac}

* static code and control lines
@LINES@

@TOP@
Ctile tile_clk vss {100f*cfac}

* logic inputs, one flop pin each (fb's load into the slip counter is in the top)
* 0.59 fF is the D pin of DFFHQNx1_ASAP7_75t_L in the kit's typical Liberty.
Cpin_ref_clk ref_clk vss {0.59f*cfac}
Cpin_early early vss {0.59f*cfac}

.control
set xtrtol=7
save @SAVE@
tran @STEP@ @STOP@ 0 @MAX_STEP@
write @RAW@ @SAVE@
.endc
.end
