* nc_dco three-stage ring DCO with band banks, fine load and two tap buffers
.subckt nc_dco vdd vss run vbp vbn
+ band[7] band[6] band[5] band[4] band[3] band[2] band[1] band[0]
+ fine_t[14] fine_t[13] fine_t[12] fine_t[11] fine_t[10] fine_t[9] fine_t[8] fine_t[7] fine_t[6] fine_t[5] fine_t[4] fine_t[3] fine_t[2] fine_t[1] fine_t[0]
+ fine_b[4] fine_b[3] fine_b[2] fine_b[1] fine_b[0]
+ prop[14] prop[13] prop[12] prop[11] prop[10] prop[9] prop[8] prop[7] prop[6] prop[5] prop[4] prop[3] prop[2] prop[1] prop[0]
+ clk_out clk_fb

* ring
Xring vdd vss run vbp n1 n2 n3 nc_ring

* band banks, one on each ring node, each with the input of the node's stage as prev; run holds their
* band gates open while the ring is stopped
Xbank1 n1 vdd vss band[7] band[6] band[5] band[4] band[3] band[2] band[1] band[0] run n3 nc_band_bank
Xbank2 n2 vdd vss band[7] band[6] band[5] band[4] band[3] band[2] band[1] band[0] run n1 nc_band_bank
Xbank3 n3 vdd vss band[7] band[6] band[5] band[4] band[3] band[2] band[1] band[0] run n2 nc_band_bank

* fine and proportional load on n2, driven from n1
Xfine vdd vss n1 n2
+ fine_t[14] fine_t[13] fine_t[12] fine_t[11] fine_t[10] fine_t[9] fine_t[8] fine_t[7] fine_t[6] fine_t[5] fine_t[4] fine_t[3] fine_t[2] fine_t[1] fine_t[0]
+ fine_b[4] fine_b[3] fine_b[2] fine_b[1] fine_b[0]
+ prop[14] prop[13] prop[12] prop[11] prop[10] prop[9] prop[8] prop[7] prop[6] prop[5] prop[4] prop[3] prop[2] prop[1] prop[0]
+ vbp vbn nc_fine_load

* tap buffers, one per load
Xtap_out vdd vss n3 clk_out nc_tapbuf
Xtap_fb vdd vss n3 clk_fb nc_tapbuf

* wire loads between blocks
Cw_n1 n1 vss {0.5f*cfac}
Cw_n2 n2 vss {0.5f*cfac}
Cw_n3 n3 vss {0.5f*cfac}
Cw_vbp vbp vss {0.5f*cfac}
Cw_band7 band[7] vss {0.5f*cfac}
Cw_band6 band[6] vss {0.5f*cfac}
Cw_band5 band[5] vss {0.5f*cfac}
Cw_band4 band[4] vss {0.5f*cfac}
Cw_band3 band[3] vss {0.5f*cfac}
Cw_band2 band[2] vss {0.5f*cfac}
Cw_band1 band[1] vss {0.5f*cfac}
Cw_band0 band[0] vss {0.5f*cfac}
.ends nc_dco
