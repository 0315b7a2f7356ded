* NookClock duty bench: tap buffer, divide-by-2 and clock buffer into the tile load, one copy for each mismatch seed
.include @HEADER@
.include @NETLIST@
@OPTIONS@

* supplies ramp up from zero with uic
Vdd vdd 0 PWL(@SUPPLY_PWL@)
Vss vss 0 0

* ring-like clock, 4.0 GHz then 6.0 GHz, through 1 kohm into each copy's tap buffer
Vclk clk_src vss PWL(
@CLOCK_PWL@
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
