* nc_bbpd bang-bang phase detector: StrongARM, SR latch and retiming flop

* clk is the inverted reference (pd_clk of nc_refbuf). The StrongARM samples fb on
* its falling edge, which is the rising reference edge, and the flop retimes on its
* rising edge, the falling reference edge. early is 1 when fb was already high.
.subckt nc_bbpd vdd vss clk fb early

* threshold at half the supply
* fb is compared with vdd/2 rather than with its own inverse, because an inverter
* would add its delay and its mismatch to the decision. The split decoupling holds
* vref at vdd/2 through supply steps and absorbs the StrongARM kickback.
R1 vdd vref {40k*rfac}
R2 vref vss {40k*rfac}
C1 vdd vref {10f*cfac}
C2 vref vss {10f*cfac}
C3 vref vss {0.5f*cfac}

* decision
X1 vdd vss clk fb vref outp outn nc_strongarm
C4 outp vss {0.5f*cfac}
C5 outn vss {0.5f*cfac}

* hold through precharge
X2 vdd vss outn outp q qb nc_srlatch
C6 q vss {0.5f*cfac}
C7 qb vss {0.5f*cfac}

* retime for the next reference edge
X3 vss vdd clk qb early DFFHQNx1_ASAP7_75t_L
.ends
