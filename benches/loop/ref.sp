* NookClock reference path: reference buffer and detector on transistors, fb held low
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/nc_bbpd.sp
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

Xrefbuf vdd vss ref_in pd_clk ref_clk nc_refbuf
Cpd_clk pd_clk vss {0.5f*cfac}
Cref_clk ref_clk vss {0.5f*cfac}
Xbbpd vdd vss pd_clk fb early nc_bbpd
Rfb fb vss {1k*rfac}
Cfb fb vss {0.5f*cfac}
Cearly early vss {0.5f*cfac}

.control
set xtrtol=7
save ref_in pd_clk ref_clk
tran @STEP@ @STOP@ 0 @MAX_STEP@
write @RAW@ ref_in pd_clk ref_clk
.endc
.end
