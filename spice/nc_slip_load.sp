* nc_slip_load: fb's load from the logic, a buffer into the slip counter's clock net

* The buffer keeps the logic's wiring off the detector's fb input. The slip counter's
* 12 flops are lumped at 0.490 fF a CLK pin, the figure of DFFHQNx1_ASAP7_75t_L in the
* kit's $FLOW_HOME/platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_LVT_TT_nldm_220123.lib
* (0.538 fF in the FF file of the same set), and scale with cfac like the wire loads.
.subckt nc_slip_load vdd vss fb
X1 vdd vss fb slip_clk nc_tapbuf
C1 slip_clk vss {12*0.490f*cfac}
C2 slip_clk vss {0.5f*cfac}
.ends
