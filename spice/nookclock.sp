* nookclock top-level analog block: reference buffer, detector, current reference, DCO, dividers and clock buffer
.subckt nookclock vdd vss ref_in ref_clk early fb tile_clk iref_en ring_run realign
+ ratio[3] ratio[2] ratio[1] ratio[0]
+ band[7] band[6] band[5] band[4] band[3] band[2] band[1] band[0]
+ fine_t[14] fine_t[13] fine_t[12] fine_t[11] fine_t[10] fine_t[9] fine_t[8] fine_t[7] fine_t[6] fine_t[5] fine_t[4] fine_t[3] fine_t[2] fine_t[1] fine_t[0]
+ fine_b[4] fine_b[3] fine_b[2] fine_b[1] fine_b[0]
+ prop[14] prop[13] prop[12] prop[11] prop[10] prop[9] prop[8] prop[7] prop[6] prop[5] prop[4] prop[3] prop[2] prop[1] prop[0]

* reference and detector
Xrefbuf vdd vss ref_in pd_clk ref_clk nc_refbuf
Xbbpd vdd vss pd_clk fb early nc_bbpd
Xslip vdd vss fb nc_slip_load

* bias and oscillator
Xiref vdd vss iref_en vbp vbn nc_iref
Xdco vdd vss ring_run vbp vbn
+ band[7] band[6] band[5] band[4] band[3] band[2] band[1] band[0]
+ fine_t[14] fine_t[13] fine_t[12] fine_t[11] fine_t[10] fine_t[9] fine_t[8] fine_t[7] fine_t[6] fine_t[5] fine_t[4] fine_t[3] fine_t[2] fine_t[1] fine_t[0]
+ fine_b[4] fine_b[3] fine_b[2] fine_b[1] fine_b[0]
+ prop[14] prop[13] prop[12] prop[11] prop[10] prop[9] prop[8] prop[7] prop[6] prop[5] prop[4] prop[3] prop[2] prop[1] prop[0]
+ clk_out clk_fb nc_dco

* feedback divider
Xmmd vdd vss clk_fb ratio[3] ratio[2] ratio[1] ratio[0] realign fb nc_mmd

* tile clock
Xdiv2 vdd vss clk_out div_q div_qb nc_div2
Xclkbuf vdd vss div_q tile_clk nc_clkbuf

* wire loads between blocks (vbp and the band lines carry theirs inside nc_dco, realign inside nc_mmd)
Cw_pd_clk pd_clk vss {0.5f*cfac}
Cw_ref_clk ref_clk vss {0.5f*cfac}
Cw_early early vss {0.5f*cfac}
Cw_fb fb vss {0.5f*cfac}
Cw_vbn vbn vss {0.5f*cfac}
Cw_clk_out clk_out vss {0.5f*cfac}
Cw_clk_fb clk_fb vss {0.5f*cfac}
Cw_div_q div_q vss {0.5f*cfac}
Cw_div_qb div_qb vss {0.5f*cfac}
Cw_tile_clk tile_clk vss {0.5f*cfac}
Cw_iref_en iref_en vss {0.5f*cfac}
Cw_ring_run ring_run vss {0.5f*cfac}
Cw_ratio3 ratio[3] vss {0.5f*cfac}
Cw_ratio2 ratio[2] vss {0.5f*cfac}
Cw_ratio1 ratio[1] vss {0.5f*cfac}
Cw_ratio0 ratio[0] vss {0.5f*cfac}
Cw_fine_t14 fine_t[14] vss {0.5f*cfac}
Cw_fine_t13 fine_t[13] vss {0.5f*cfac}
Cw_fine_t12 fine_t[12] vss {0.5f*cfac}
Cw_fine_t11 fine_t[11] vss {0.5f*cfac}
Cw_fine_t10 fine_t[10] vss {0.5f*cfac}
Cw_fine_t9 fine_t[9] vss {0.5f*cfac}
Cw_fine_t8 fine_t[8] vss {0.5f*cfac}
Cw_fine_t7 fine_t[7] vss {0.5f*cfac}
Cw_fine_t6 fine_t[6] vss {0.5f*cfac}
Cw_fine_t5 fine_t[5] vss {0.5f*cfac}
Cw_fine_t4 fine_t[4] vss {0.5f*cfac}
Cw_fine_t3 fine_t[3] vss {0.5f*cfac}
Cw_fine_t2 fine_t[2] vss {0.5f*cfac}
Cw_fine_t1 fine_t[1] vss {0.5f*cfac}
Cw_fine_t0 fine_t[0] vss {0.5f*cfac}
Cw_fine_b4 fine_b[4] vss {0.5f*cfac}
Cw_fine_b3 fine_b[3] vss {0.5f*cfac}
Cw_fine_b2 fine_b[2] vss {0.5f*cfac}
Cw_fine_b1 fine_b[1] vss {0.5f*cfac}
Cw_fine_b0 fine_b[0] vss {0.5f*cfac}
Cw_prop14 prop[14] vss {0.5f*cfac}
Cw_prop13 prop[13] vss {0.5f*cfac}
Cw_prop12 prop[12] vss {0.5f*cfac}
Cw_prop11 prop[11] vss {0.5f*cfac}
Cw_prop10 prop[10] vss {0.5f*cfac}
Cw_prop9 prop[9] vss {0.5f*cfac}
Cw_prop8 prop[8] vss {0.5f*cfac}
Cw_prop7 prop[7] vss {0.5f*cfac}
Cw_prop6 prop[6] vss {0.5f*cfac}
Cw_prop5 prop[5] vss {0.5f*cfac}
Cw_prop4 prop[4] vss {0.5f*cfac}
Cw_prop3 prop[3] vss {0.5f*cfac}
Cw_prop2 prop[2] vss {0.5f*cfac}
Cw_prop1 prop[1] vss {0.5f*cfac}
Cw_prop0 prop[0] vss {0.5f*cfac}
.ends nookclock
