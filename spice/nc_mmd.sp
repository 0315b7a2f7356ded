* nc_mmd multi-modulus divider, N = 16 + ratio (16 to 31)
.subckt nc_mmd vdd vss in ratio[3] ratio[2] ratio[1] ratio[0] hold fb

* clock gate
Xgate vdd vss in hold ck nc_mmd_gate

* divider chain, p0 on the first cell
X1 vdd vss ck fo1 mo2 mo1 p0 hold nc_div23
X2 vdd vss fo1 fo2 mo3 mo2 p1 hold nc_div23
X3 vdd vss fo2 fo3 mo4 mo3 p2 hold nc_div23
X4 vdd vss fo3 fo4 vdd mo4 p3 hold nc_div23

* modulus latch
* The logic writes ratio on a reference edge, close to the swallow decisions that
* follow an fb rise. The latch is open only while fo4 is high, from the end of that
* decision cascade to N-7 input cycles after fb rises, so a new modulus counts whole
* from the next cycle on.
Xmod vdd vss fo4 hold ratio[3] ratio[2] ratio[1] ratio[0] p3 p2 p1 p0 nc_mmd_latch

* fb latch and output stage
* fb rises with mo1 and falls N-9 input cycles later. The loop bench drives its
* behavioural fb through Xout, so keep the output stage a single leaf instance.
Xfb vdd vss mo1 fo2 fo3 fo4 hold fbx nc_mmd_fb
Xout vdd vss fbx fb nc_tapbuf

* wire loads
Cw1 ck vss {0.5f*cfac}
Cw2 fo1 vss {0.5f*cfac}
Cw3 fo2 vss {0.5f*cfac}
Cw4 fo3 vss {0.5f*cfac}
Cw5 fo4 vss {0.5f*cfac}
Cw6 mo1 vss {0.5f*cfac}
Cw7 mo2 vss {0.5f*cfac}
Cw8 mo3 vss {0.5f*cfac}
Cw9 mo4 vss {0.5f*cfac}
Cw10 p0 vss {0.5f*cfac}
Cw11 p1 vss {0.5f*cfac}
Cw12 p2 vss {0.5f*cfac}
Cw13 p3 vss {0.5f*cfac}
Cw14 fbx vss {0.5f*cfac}
Cw15 hold vss {0.5f*cfac}
.ends nc_mmd
