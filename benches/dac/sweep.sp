* NookClock fine DAC sweep: helper currents of nc_fine_load at every fine code and prop count
.include @HEADER@
.include @NETLIST@
@OPTIONS@
@NODESETS@

Vdd vdd 0 @SUPPLY@
Vss vss 0 0

* current reference, enabled
Ven s_en vss @ENABLE@
Ren s_en iref_en {1k*rfac}
Cw_iref_en iref_en vss {0.5f*cfac}
Xiref vdd vss iref_en vbp vbn nc_iref
Cw_vbp vbp vss {0.5f*cfac}
Cw_vbn vbn vss {0.5f*cfac}

* code lines, set by the fine code and the prop count
Vcode code vss @FINE_AT@
Vunits units vss @UNITS_AT@
@LINES@

* falling-edge helper on
Vhigh s_high vss @SUPPLY@
Rhigh s_high in_high {1k*rfac}
Cw_in_high in_high vss {0.5f*cfac}
Xfall vdd vss in_high node_fall @CODE_PORTS@ vbp vbn nc_fine_load
Vfall node_fall vss @HALF@

* rising-edge helper on
Vlow s_low vss 0
Rlow s_low in_low {1k*rfac}
Cw_in_low in_low vss {0.5f*cfac}
Xrise vdd vss in_low node_rise @CODE_PORTS@ vbp vbn nc_fine_load
Vrise node_rise vss @HALF@

.control
@ANALYSES@
.endc
.end
