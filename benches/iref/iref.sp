* iref: nc_iref into the stopped DCO through enable, supply dip, low-supply enable and supply ramp
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/nc_dco.sp
.option method=trap klu reltol=1e-4 chgtol=1e-16 rshunt=1e10
@NODESETS@

* supply and enable
* The enable line follows the supply, as a logic output held high does when the
* tile supply ramps.
Vsup vdd 0 @SUPPLY@
Vss vss 0 0
Ven ens 0 @ENABLE@
Ren ens en {1k*rfac}
Cw_en en vss {0.5f*cfac}

* reference under test
Xiref vdd vss en vbp vbn nc_iref
Cw_vbp vbp vss {0.5f*cfac}
Cw_vbn vbn vss {0.5f*cfac}

* DCO as its load: ring stopped, fine code 0, proportional code at rest
Rhigh high vdd {1k*rfac}
Rlow low vss {1k*rfac}
Cw_high high vss {0.5f*cfac}
Cw_low low vss {0.5f*cfac}
Xdco vdd vss low vbp vbn
+ low low low low low low low low
+ low low low low low low low low low low low low low low low
+ low low low low low
+ low low low low low low low high high high high high high high high
+ clk_out clk_fb nc_dco
Cload_out clk_out vss {2f*cfac}
Cload_fb clk_fb vss {2f*cfac}

* bias probes: one fine DAC unit on each side, drains held at mid-rail
Npa pa vbp vdd vdd pmos_lvt l=20n nfin=4
Npb pb vbp pa vdd pmos_lvt l=20n nfin=4
Npc pc vbp pb vdd pmos_lvt l=20n nfin=4
Npd pd vbp pc vdd pmos_lvt l=20n nfin=4
Vprobe_p pd 0 0.35
Nna na vbn 0 0 nmos_lvt l=20n nfin=1
Nnb nb vbn na 0 nmos_lvt l=20n nfin=1
Nnc nc vbn nb 0 nmos_lvt l=20n nfin=1
Nnd nd vbn nc 0 nmos_lvt l=20n nfin=1
Vprobe_n probe_n nd 0
Vmid probe_n 0 0.35

.control
@ANALYSES@
.endc
.end
