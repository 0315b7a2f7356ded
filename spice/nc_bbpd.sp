* nc_bbpd bang-bang phase detector: StrongARM, SR latch and retiming flop

* clk is the inverted reference (pd_clk of nc_refbuf). The StrongARM samples on its
* falling edge, which is the rising reference edge, and the flop retimes on its rising
* edge, the falling reference edge. early is 1 when fb was already high.
.subckt nc_bbpd vdd vss clk fb early

* decision
* fb is weighed against the clock edge itself rather than against a fixed threshold,
* through matched ramps inside nc_strongarm, so the StrongARM's own sampling delay
* drops out of the flip point.
X1 vdd vss clk fb clk outp outn nc_strongarm
C4 outp vss {0.5f*cfac}
C5 outn vss {0.5f*cfac}

* hold through precharge
X2 vdd vss outn outp q qb nc_srlatch
C6 q vss {0.5f*cfac}
C7 qb vss {0.5f*cfac}

* retime for the next reference edge
X3 vss vdd clk qb early DFFHQNx1_ASAP7_75t_L
.ends
