* NookClock detector bench: fb stepped across the flip point, one detector for each mismatch seed
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/nc_bbpd.sp
.include @ROOT@/spice/nc_slip_load.sp
@OPTIONS@

* The supplies ramp up from zero with uic, because the kit flop has no operating point.
Vdd vdd 0 PWL(@RAMP_PWL@)
Vss vss 0 0

* reference source, 1 kohm into each copy's reference buffer
Vref ref_src vss PWL(
@REF_PWL@
+ )

@COPIES@

.control
save @SAVE@
@ALTERS@
tran @STEP@ @STOP@ 0 @MAX_STEP@ uic
@READBACK@
write @RAW@
.endc
.end
