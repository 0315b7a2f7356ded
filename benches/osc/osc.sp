* NookClock oscillator bench: current reference and DCO on transistors, each tap loaded with its next stage
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/nc_dco.sp
@OPTIONS@
@INITIAL@

Vdd vdd 0 @SUPPLY@
Vss vss 0 0

* code and control lines through their source impedance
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

* next stages: divide-by-2 and clock buffer into the tile load, and the MMD's clock gate with its first cell
* dividing by 2, held while the ring is stopped as the logic holds the MMD
Xdiv2 vdd vss clk_out div_q div_qb nc_div2
@DIV2_NODESET@
Xclkbuf vdd vss div_q tile_clk nc_clkbuf
Ctile tile_clk vss {100f*cfac}
Xgate vdd vss clk_fb mmd_hold ck nc_mmd_gate
Xdiv23 vdd vss ck fo1 vss mo1 vss mmd_hold nc_div23
Cw_ck ck vss {0.5f*cfac}
Cw_fo1 fo1 vss {0.5f*cfac}
Cw_mo1 mo1 vss {0.5f*cfac}
Cw_div_q div_q vss {0.5f*cfac}
Cw_div_qb div_qb vss {0.5f*cfac}

.control
@ANALYSIS@
.endc
.end
