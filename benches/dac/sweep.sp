* NookClock fine DAC sweep: helper currents of nc_fine_load at every fine code and prop count
.include @HEADER@
.include @NETLIST@

Vdd vdd 0 {vdd}
Vss vss 0 0

* current reference, enabled
Ven s_en vss {vdd}
Ren s_en iref_en {1k*rfac}
Xiref vdd vss iref_en vbp vbn nc_iref
Cw_vbp vbp vss {0.5f*cfac}
Cw_vbn vbn vss {0.5f*cfac}
.nodeset v(vbp)={vdd-0.4} v(vbn)=0.36

* code lines, set by the fine code and the prop count
Vcode code vss @FINE_AT@
Vunits units vss @UNITS_AT@
@LINES@

* falling-edge helper on
Vhigh s_high vss {vdd}
Rhigh s_high in_high {1k*rfac}
Xfall vdd vss in_high node_fall @CODE_PORTS@ vbp vbn nc_fine_load
Vfall node_fall vss {vdd/2}

* rising-edge helper on
Vlow s_low vss 0
Rlow s_low in_low {1k*rfac}
Xrise vdd vss in_low node_rise @CODE_PORTS@ vbp vbn nc_fine_load
Vrise node_rise vss {vdd/2}

.control
dc Vcode 0 511 @STEP@
write @FINE_RAW@ i(vfall) i(vrise) v(vbp) v(vbn)
dc Vunits 0 15 @STEP@
write @PROP_RAW@ i(vfall) i(vrise)
.endc
.end
