# Lean MMD

The MMD is a chain of four 2/3 cells with a clock gate in front, a modulus latch and an fb latch, all TSPC or static cells of our own with no kit cell inside. It replaces the first MMD, whose eight kit flops with their parasitic networks made it most of the loop deck's cost.

## Chain

Each nc_div23 holds two TSPC flops clocked by the rising edge of fi:

```
q1 <= nor(q1, mo & p)      fo = q1
mo <= modi & q1            modo = mo
```

The first MMD kept a third flop, q2 <= q1, and swallowed on q2 & mo & p. mo can only be high when q1 was high one edge earlier, so q2 adds nothing and the cell drops from 79 to 35 devices. With modi of cell 4 tied high, the chain divides by N = 16 + ratio, and every cell takes its swallow decision in the cascade one input cycle after fb rises (cell 4 five cycles after fb when cell 3 swallows). Every stage 1 input that comes from the cell itself is taken after an inverter (fo, modo), for the reason in the note on TSPC feedback.

| Leaf | Devices | Function |
|---|---|---|
| nc_mmd_gate | 15 | ck = in & en, where en returns after hold only while in is low |
| nc_div23 (four) | 35 each | 2/3 cell |
| nc_mmd_latch | 40 | four-bit modulus latch, open while fo4 is high |
| nc_mmd_fb | 19 | fb latch: set by mo1, cleared while fo4 & !fo3 & !fo2 |
| nc_tapbuf | 4 | fb output stage |

The MMD has 218 devices and no resistor. The first MMD had 666 devices and, inside its kit flops, 3088 resistors and 3200 capacitors.

## fb

fb rises with mo1, one flop delay after a rising input edge, so its timing depends on the gate and cell 1 alone. It is cleared while fo4 & !fo3 & !fo2 holds, a window of two input cycles that opens N-9 cycles after fb rises. Cells 3 and 4 change state only in the cascade that follows a rising fo2, so the clear term, which includes !fo2, cannot glitch. The output stage is the instance `Xout vdd vss fbx fb nc_tapbuf`, fed by the latch output fbx.

## Modulus latch

The logic writes ratio on a reference edge, which in lock comes within a cycle or two of the swallow decisions. The latch is therefore open only while fo4 is high. fo4 rises in the last step of the decision cascade, after every cell has used its bit, and falls N-7 input cycles after fb rises, long before the next decisions. A write at any time gives the old modulus until the latch next closes and the new one from the cycle after, and never a mixture of their bits. A write that lands within a few picoseconds of the fall of fo4 is the exception, as for any register. In lock that edge lies 10 or more input cycles after the reference edge.

## Hold

hold stops the clock low through the gate and resets q1 = mo = 0 in every cell, fb low and the modulus latch to 31. The modulus used at the first decisions is always loaded before them, because fo4 rises on the first input edge after release and stays high for eight, while the first decisions come at edge 17. The first fb rise comes on the 16th rising input edge after hold falls, for every N and any earlier state. The gate takes hold as in standing high, which is where the DCO stops.

## Results

Schematic netlists, transient with KLU, trap, reltol=1e-4 and chgtol=1e-16. The input is driven through 1 kohm into a tap buffer (nc_tapbuf), and fb drives a StrongARM input (nc_strongarm) plus 0.5 fF. These runs were made by hand outside signoff, except mmd_restart.

| Check | tt | ss | ff |
|---|---|---|---|
| counts at N = 16, 20, 24 with ratio written during the run, 4.0, 6.0 and 6.3 GHz | all right | all right | all right |
| first fb after release, input edges | 16 | 16 | 16 |
| fb high, input cycles | N-8.82 to N-8.72 | N-8.75 to N-8.61 | N-8.87 to N-8.79 |
| fb high at N = 16 and 4.0 GHz, the shortest in lock | 1.79 ns | 1.81 ns | 1.78 ns |
| fb 20-80% rise / fall into its load | 3.0 / 3.1 ps | 4.5 / 4.5 ps | 2.2 / 2.3 ps |
| fb after the rising input edge at the MMD input | 37 ps | 52 ps | 27 ps |
| ratio 24 to 23 and back, ten writes from 0.1 cycles before to 17.5 cycles after an fb rise, 6 GHz | only 23 and 24, one change per write | same | same |
| mmd_restart first_edge_spread_ps (signoff sim) | 0.038 | 0.049 | 0.020 |
| operating point with hold high and in standing high, no rshunt, over the 16 ratio codes | 16 of 16 | 16 of 16 | 8 of 16 (15 of 16 with rshunt=1e10) |

At tt, 6 GHz, N = 24, over 3 to 8 ns of the same testbench, the lean MMD took 3.6 to 6.1 CPU s per simulated ns in five runs (median 5.2) and the first MMD 16.2 and 16.4 in two runs between them, with 863 and 899 time points per ns. The spread is the shared machine's load. The aim of 3 CPU s per ns for the MMD alone is not met. The testbench without the MMD takes 0.19 CPU s per ns. The MMD draws 36 uW at 6 GHz, tt, its own output stage included (the first MMD 59 uW in the same run).

The operating point at ff is taken up in the note on the operating point under hold. The counts at ff were run with rshunt=1e10, from a code that converges.
