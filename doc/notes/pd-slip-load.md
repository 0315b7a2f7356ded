# fb's load from the slip counter

fb also clocks the slip counter's 12 flops in the logic. Every deck that drives fb now loads it with nc_slip_load (spice/nc_slip_load.sp), which is an nc_tapbuf that feeds the flops' clock pins lumped at 12 x 0.490 fF plus 0.5 fF of wire, all scaled by cfac. The per-pin figure is the CLK capacitance of DFFHQNx1_ASAP7_75t_L in the kit's typical Liberty (asap7sc7p5t_SEQ_LVT_TT_nldm_220123.lib under $FLOW_HOME/platforms/asap7/lib/NLDM), and the FF file of the same set gives 0.538 fF. We use a buffer rather than the bare pins, so the logic's wiring stays off the detector's fb input. The decks are the top (spice/nookclock.sp), the pd bench, the model bench's MMD deck, the MMD restart deck and the loop bench's DCO deck with the whole MMD.

The pd bench measures the flip point at the detector's own pins, so the load moves it only through fb's slower edge. Hand runs before and after, schematic:

| Corner | Systematic before | After | offset_ps before | After | Worst seed | CPU after |
|---|---|---|---|---|---|---|
| tt | +0.017 ps | -0.001 ps | 1.389 | 1.396 | 23 | 277 s |
| ss | -0.075 ps | -0.146 ps | 2.354 | 2.329 | 23 | 235 s |
| ff | +0.064 ps | +0.052 ps | 0.877 | 0.961 | 23 | 271 s |

The runs are pd_base_C and pd_load_C. The seed brackets are about 0.2 ps wide, and the mean of the 32 seed centres moved by -0.031, -0.049 and -0.009 ps at tt, ss and ff.

The load delays fb itself by about half a picosecond at tt. In the MMD restart deck the first fb edge after the hold comes 0.55 ps later (3.9355 to 3.9360 ns) and the spread over the three starting states stays at 0.002 ps (runs mmd_restart_base_tt and mmd_restart_tt, 70 and 77 s of ngspice time). In the model bench's MMD deck fb follows its DCO edge by 39.11 ps against 38.55 ps, with the same counts and restart latency at every ratio code (hand run mmd_fit_tt against the fit of run base_model_tt). Model parameters fitted before this change carry the shorter delay.
