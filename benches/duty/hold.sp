* NookClock duty bench, stopped clock: two dividers held with the clock low, then high, for microseconds
.include @HEADER@
.include @NETLIST@
@OPTIONS@

* supplies ramp up from zero with uic
Vdd vdd 0 PWL(@SUPPLY_PWL@)
Vss vss 0 0

* one clock source a copy: copy 1 takes one more cycle than copy 0 ahead of the low hold
@SOURCES@

@COPIES@

.control
save @SAVE@
tran @STEP@ @STOP@ 0 @MAX_STEP@ uic
write @RAW@
.endc
.end
