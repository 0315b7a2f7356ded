* NookClock DCO deck: current reference and DCO on transistors, each tap loaded as in the top
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/nc_dco.sp
.include @ROOT@/spice/nc_mmd.sp
.include @ROOT@/spice/nc_slip_load.sp
@OPTIONS@
@INITIAL@

Vdd vdd 0 {vdd}
Vss vss 0 0

* code and control lines as the logic drives them
@LINES@

Xiref vdd vss iref_en vbp vbn nc_iref
Xdco vdd vss ring_run vbp vbn
+ band7 band6 band5 band4 band3 band2 band1 band0
+ fine_t14 fine_t13 fine_t12 fine_t11 fine_t10 fine_t9 fine_t8 fine_t7 fine_t6 fine_t5 fine_t4 fine_t3 fine_t2 fine_t1 fine_t0
+ fine_b4 fine_b3 fine_b2 fine_b1 fine_b0
+ prop14 prop13 prop12 prop11 prop10 prop9 prop8 prop7 prop6 prop5 prop4 prop3 prop2 prop1 prop0
+ clk_out clk_fb nc_dco
Cw_vbn vbn vss {0.5f*cfac}
Cw_clk_out clk_out vss {0.5f*cfac}
Cw_clk_fb clk_fb vss {0.5f*cfac}

* next stages: the divide-by-2 with its buffer, and the MMD
Xdiv2 vdd vss clk_out div_q div_qb nc_div2
@DIV2_NODESET@
Xclkbuf vdd vss div_q tile_clk nc_clkbuf
Ctile tile_clk vss {100f*cfac}
Cw_div_q div_q vss {0.5f*cfac}
Cw_div_qb div_qb vss {0.5f*cfac}
@MMD@

.control
set xtrtol=7
@SAVE@
tran @STEP@ @STOP@ 0 @MAX_STEP@
@WRITE@
.endc
.end
