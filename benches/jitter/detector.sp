* NookClock detector noise deck: reference buffer and StrongARM with the SR latch, fb through the MMD's output stage
.include @HEADER@
.include @NETLIST@
@OPTIONS@

@SUPPLY@
Vss vss 0 0

* reference and fb through their source impedance
Vref ref_src vss PWL(@REF_PWL@)
Rref ref_src ref_in {1k*rfac}
Cref ref_in vss {0.5f*cfac}
Vfb fb_src vss PWL(@FB_PWL@)
Rfb fb_src fb_in {1k*rfac}
Xmmd vdd vss fb_in fb nc_tapbuf
Cfb fb vss {0.5f*cfac}

Xrefbuf vdd vss ref_in pd_clk ref_clk nc_refbuf
Cpd_clk pd_clk vss {0.5f*cfac}
Cref_clk ref_clk vss {0.5f*cfac}
Xlogic vdd vss ref_clk logic nc_tapbuf

* decision and hold, as in nc_bbpd
Xsa vdd vss pd_clk fb pd_clk outp outn nc_strongarm
Coutp outp vss {0.5f*cfac}
Coutn outn vss {0.5f*cfac}
Xsr vdd vss outn outp q qb nc_srlatch
Cq q vss {0.5f*cfac}
Cqb qb vss {0.5f*cfac}

@PROBES@

.control
@CONTROL@
.endc
.end
