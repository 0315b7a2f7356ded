* nc_mmd multi-modulus divider, N = 16 + ratio (16 to 31), four 2/3 cells
.subckt nc_mmd vdd vss in ratio[3] ratio[2] ratio[1] ratio[0] hold fb

* divider chain, ratio[0] on the first cell
X1 vdd vss in fo1 mo2 mo1 p0 hold nc_div23
X2 vdd vss fo1 fo2 mo3 mo2 p1 hold nc_div23
X3 vdd vss fo2 fo3 mo4 mo3 p2 hold nc_div23
X4 vdd vss fo3 fo4 vdd mo4 p3 hold nc_div23

* modulus registers
* The first rank samples ratio when mo4 rises, N-7 input cycles after fb, far from the
* reference edge on which the logic changes it. The second rank copies it when mo3
* rises, after every cell has taken its swallow decision, so the next cycle counts
* the new modulus whole. After hold both ranks load in the first cycle, before the
* first decision.
Xr0 vss vdd mo4 ratio[0] r0 DFFHQNx1_ASAP7_75t_L
Xr1 vss vdd mo4 ratio[1] r1 DFFHQNx1_ASAP7_75t_L
Xr2 vss vdd mo4 ratio[2] r2 DFFHQNx1_ASAP7_75t_L
Xr3 vss vdd mo4 ratio[3] r3 DFFHQNx1_ASAP7_75t_L
Xp0 vss vdd mo3 r0 p0 DFFHQNx1_ASAP7_75t_L
Xp1 vss vdd mo3 r1 p1 DFFHQNx1_ASAP7_75t_L
Xp2 vss vdd mo3 r2 p2 DFFHQNx1_ASAP7_75t_L
Xp3 vss vdd mo3 r3 p3 DFFHQNx1_ASAP7_75t_L

* fb shaper
* X5 sets fb on the rising edge of mo1, one cell after the input edge. Its hold clears
* fb from win, which X6 raises on mo4 and drops on mo3, so fb is high for N-7 input
* cycles. Neither cell takes the MMD hold: the first fb rise still comes 16 input
* cycles after release, because win clears fb before then.
X6 vdd vss mo4 win vss mo6 vss mo3 nc_div23
X5 vdd vss mo1 fb vss mo5 vss win nc_div23

* wire loads
Cw1 fo1 vss {0.5f*cfac}
Cw2 fo2 vss {0.5f*cfac}
Cw3 fo3 vss {0.5f*cfac}
Cw4 fo4 vss {0.5f*cfac}
Cw5 mo1 vss {0.5f*cfac}
Cw6 mo2 vss {0.5f*cfac}
Cw7 mo3 vss {0.5f*cfac}
Cw8 mo4 vss {0.5f*cfac}
Cw9 mo5 vss {0.5f*cfac}
Cw10 mo6 vss {0.5f*cfac}
Cw11 win vss {0.5f*cfac}
Cw12 hold vss {0.5f*cfac}
Cw13 p0 vss {0.5f*cfac}
Cw14 p1 vss {0.5f*cfac}
Cw15 p2 vss {0.5f*cfac}
Cw16 p3 vss {0.5f*cfac}
Cw17 r0 vss {0.5f*cfac}
Cw18 r1 vss {0.5f*cfac}
Cw19 r2 vss {0.5f*cfac}
Cw20 r3 vss {0.5f*cfac}
.ends nc_mmd
