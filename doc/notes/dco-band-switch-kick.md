# Band carries that kick the ring's phase

## What was seen

The band switch bench changes the codes of an adjacent ratio step back and forth while the ring runs,
four times each way at four distinct ring phases, and reads every tile clock cycle around each change. Every
carry that a ratio step crosses gives tile cycles short of both settled periods (hand runs bs8_tt, bs8_ss and
bs8_ff, schematic):

| Corner | Step, codes (band/fine), carry | Shortest cycle, share of the shorter settled period |
|---|---|---|
| tt | 17 and 18, 105/264 and 95/262, into bit 5 | 98.83% |
| tt | 22 and 23, 64/271 and 58/262, into bit 6 | 95.93% |
| ss | 19 and 20, 36/241 and 31/227, into bit 5 | 96.04% |
| ff | 16 and 17, 18 and 19, 23 and 24, into bits 5, 6 and 7 | 93.87% (23 and 24, 122/235 to 131/274) |
| ff, 125 C, 0.665 V | three steps | 96.43% (signoff sim --at) |

The short cycle is a phase jump of 10 to 25 ps in the cycle that holds the change, after which the ring
runs at its new period. The model's DCO changed its period at once with no jump, so its shortest cycle read
98.7 to 99.1%.

## Cause

An off capacitor has its bottom plate tied to the ring node by its PMOS, so it carries no charge. When its
bit turns on, the NMOS grounds the plate, and the capacitor takes C times the node's voltage at that moment
from the node. Bit 6 holds 68.7 fF on each node and bits 0 to 5 hold 67.5 fF together, against a node of
a few hundred femtofarads, so the node jumps by a tenth of the supply or more and the ring's next edge
comes early or late by up to 14 ps, by the phase at which the band line changed. A bit turned off joins
a grounded plate to the node and moves it by the plate's own parasitic alone.

## Attempts

1. A first-order lag on each band gate (20 fF and a resistor to make 0.15, 0.3 or 0.6 ns, in every bank)
   made it worse: 89.2, 84.3 and 88.6% on codes 63 and 64 at fine 256 at tt (hand runs tt_rc150,
   tt_rc300 and tt_rc600, read by a first version of the bench's measurement, which gave 94.8% for the bank
   without the lag, hand run tt_63_64). The light gates of bits 0 to 5 cross the switching point before the
   heavy gate of bit 6, so for a cycle or two the bank is lighter than either code, and a plate between a
   half-on PMOS and a half-on NMOS loads the node less than in either state. A lag only works as
   make-before-break spread over many cycles, which puts the old and the new capacitors on the ring together
   and costs hundreds of picoseconds of phase on a carry.
2. Each bank took every band bit through a transmission gate open only while its own node was low or
   ring_run was low (a 2-fin NAND of the node and ring_run with an inverter, gates of 1 to 16 fins), so a
   capacitor switched only while both its plates sat near vss. On transistors this met the row: 99.84% at
   tt, 99.16% at ss (hand runs bs5_tt and bs5_ss) and 99.35% at ff, 125 C and 0.665 V (signoff sim --at),
   with the osc rows held (band step 0.95, 1.20 and 0.55%), the loop locked at tt, ss and ff with model
   agreement of 7.0, 7.9 and 5.7%, and 1.654 mW at tt. It was left out for two faults. At ff the DCO decks
   lost their operating points: the loop bench's deck with the whole MMD and the model bench's DCO fit
   found theirs only with the reference's clean-enable bias and a divider state as nodesets, and the
   noise estimate's ring deck found none with any solver or nodeset tried, so the model bench stopped (hand
   run model3_ff). The same deck without the bank's gate control, and with the gates but a fixed control,
   failed as well, so the fault lies in the operating point's sensitivity and not in one device. And the
   model's relock at ss went from 0.33 us to 1.05 us (1.23 us with the band kick at zero and 1.58 us on a
   second seed, hand runs model_ss, model_ss_nokick and model_ss_seed2), by the tracking gear's wander
   after steps that reach tracking; the relock row was already missed at tt.

## What stands

The bank is unchanged and the row `band_switch_min_cycle` stays open. The model bench now fits a band kick
from the bench's switch run of one carrying step at its corner (the largest cycle shortfall for each unit of
band weight turned on), and the model brings the DCO's next edge that much earlier at every band change, so
the model's `min_cycle_pct` carries what the transistors do and misses the 97% limit as well. Next: the gated
bank of attempt 2 with a divider and a reference whose states are defined by design (open items
`div2-op-nodeset` and `iref-disabled-nodes`), so that its operating points hold, and the ss relock traced to
its cause.
