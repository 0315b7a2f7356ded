* NookClock settling run: transistor reference buffer and detector, behavioural DCO and MMD, loop logic in Icarus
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

* reference buffer and detector
Xrefbuf vdd vss ref_in pd_clk ref_clk nc_refbuf
Cpd_clk pd_clk vss {0.5f*cfac}
Cref_clk ref_clk vss {0.5f*cfac}
Xbbpd vdd vss pd_clk fb early nc_bbpd
Cfb fb vss {0.5f*cfac}
Cearly early vss {0.5f*cfac}

* loop logic, DCO and MMD in Icarus
Alogic_in [ref_clk early] [ref_clk_d early_d] logic_in
.model logic_in adc_bridge(in_low=@HALF_VDD@ in_high=@HALF_VDD@ rise_delay=1e-12 fall_delay=1e-12)
Aloop [ref_clk_d early_d] [fb_d done_d] loop
.model loop d_cosim simulation="ivlng" sim_args=["@VVP@"] delay=@LOGIC_DELAY@

* fb leaves the behavioural MMD with the fitted edge through its source resistance
Afb [fb_d] [fb_src] fb_out
.model fb_out dac_bridge(out_low=0 out_high=@VDD@ out_undef=@HALF_VDD@ t_rise=@FB_EDGE@ t_fall=@FB_EDGE@)
Rfb fb_src fb {@FB_RES@*rfac}

Adone [done_d] [done] done_out
.model done_out dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=20p t_fall=20p)

.control
set xtrtol=7
save pd_clk fb ref_in early ref_clk done
stop when v(done) gt 0.5
tran @STEP@ @STOP@ 0 @MAX_STEP@
write @RAW@ pd_clk fb ref_in early ref_clk done
.endc
.end
