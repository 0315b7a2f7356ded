* nc_iref alone, enabled after the supply ramp, for the bias windows of the other benches
.include @HEADER@
.include @NETLIST@
.option method=trap reltol=1e-4 chgtol=1e-16 rshunt=1e10

Vdd vdd 0 PWL(0 0 @RAMP@ {vdd})
Vss vss 0 0
Ven ens 0 PWL(0 0 @ENABLE@ 0 @ENABLE_END@ {vdd})
Ren ens en {1k*rfac}
Cw_en en vss {0.5f*cfac}

Xiref vdd vss en vbp vbn nc_iref
Cw_vbp vbp vss {0.5f*cfac}
Cw_vbn vbn vss {0.5f*cfac}

.control
set xtrtol=7
tran 0.1n @STOP@ 0 @STEP@
write @RAW@ vbp vbn xiref.sn
.endc
.end
