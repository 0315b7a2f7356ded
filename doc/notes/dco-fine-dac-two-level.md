# A two-level fine DAC, not yet in the product

The fine DAC in nc_fine_load is still the binary one (dco-fine-dac.md), which steps back under
mismatch (dco-fine-mismatch.md). We designed its replacement as a two-level thermometer with current
division: 16 units of 64 fins, the units below the coarse code drained, the units above it passed to vg,
and the one unit at the code divided into 32 slices of 16 fins, of which the fine bits steer the counted
slices to a dump. Every step of the 512 codes then moves one slice, so no carry can step back whatever
the mismatch. A small combinational decoder after nc_ctrl (nc_fine_dec) turns fine_t and fine_b into 16
unit-select lines and 31 slice lines, so the logic and the loop model keep their codes.

## Where it stands

The design is kept on a branch of its own until the three failures below are mended, since each of them
stops a bench that the sign-off runs at ff.

| Bench | tt | ss | ff |
|---|---|---|---|
| osc, every row | met, 108 to 115 ppm fine LSB, 12.6 ppm prop unit, 323 CPU s | met, 127 to 137 ppm, 14.3 ppm, 232 CPU s | met, 95 to 100 ppm, 11.7 ppm, 373 CPU s |
| dac, nominal worst step | 0.80 of the mean step | 0.73 | the DC sweep stops at the first carry |
| dac, 32 mismatch seeds | 15 seeds swept, worst 0.41, every carry forward; 17 sweeps stop at a carry ("Timestep too small") | not run | not run |
| DCO-alone operating point | found | found, but not at ss -40 C | not found on the first pass, found on the second |
| power at 3 GHz | 1.815 mW (DCO 1.417) | | |

These are hand runs of `signoff sim` on the branch (osc_v10_*, dac_v10_tt, power_tt). A 100 Mohm shunt on
the slice and unit nets let the ff operating point converge, which pointed to nets that float while
source stepping raises the supply. A second pass held them by design (each slice switch a 1-fin nmos
into vg driven through its own inverter, a 1-fin tie from each cascode source to vg and from each unit's
drain to dv), after which the DCO deck's operating point was found at ff and at ff 125 C 0.665 V, and the
osc rows still held at every corner (osc_v13_*, 345, 260 and 439 CPU s), but not at ss -40 C. The DC sweep needs a method that
reaches every code through valid states, and its 32 seeds must cost far less than the 726 CPU s at tt
that the first try took.

On the binary DAC the same mismatch sweep steps back on every seed that completed (23 of 32), worst
-10.8 times the mean step at codes 191 to 192, so the row would catch the present cell.
