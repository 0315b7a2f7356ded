# Band carries that kicked the ring's phase

## What was seen

The band switch bench changes the codes of an adjacent ratio step back and forth while the ring runs, at
several ring phases each way, and reads every tile clock cycle around each change. With the bank whose band
bits drove their switches straight from the code lines, every carry that a ratio step crosses gave tile
cycles short of both settled periods (hand runs bs8_tt, bs8_ss and bs8_ff, schematic):

| Corner | Step, codes (band/fine), carry | Shortest cycle, share of the shorter settled period |
|---|---|---|
| tt | 17 and 18, 105/264 and 95/262, into bit 5 | 98.83% |
| tt | 22 and 23, 64/271 and 58/262, into bit 6 | 95.93% |
| ss | 19 and 20, 36/241 and 31/227, into bit 5 | 96.04% |
| ff | 16 and 17, 18 and 19, 23 and 24, into bits 5, 6 and 7 | 93.87% (23 and 24, 122/235 to 131/274) |
| ff, 125 C, 0.665 V | three steps | 96.43% (signoff sim --at) |

The short cycle was a phase jump of 10 to 25 ps in the cycle that held the change, after which the ring ran at
its new period.

## Cause

An off capacitor has its bottom plate tied to the ring node by its PMOS, so it carries no charge. When its bit
turned on, the NMOS grounded the plate, and the capacitor took C times the node's voltage at that moment from
the node. Bit 6 holds 68 fF on each node and bits 0 to 5 hold 67.5 fF together, against a node of a few
hundred femtofarads, so the node jumped by a tenth of the supply or more and the ring's next edge came early or
late by up to 14 ps, by the phase at which the band line changed. A bit turned off joins a grounded plate to the
node and moves it by the plate's own parasitic alone.

## Fix

Each bank now takes every band bit to its switches through a transmission gate that is open only while its
node is low and the input of its stage (prev: n3 for n1, n1 for n2, n2 for n3) is still high, or while run is
low. prev falls a sixth of a cycle before the node rises, so the gate shuts one gate delay after that, with the
node still low, and a capacitor turns on or off only while both its plates sit near vss. An NMOS with its gate
on the plate holds an off bit's switch gate at vss while the transmission gate is shut: an off plate follows
the node, so the keeper conducts in the node's high phase, when the node's swing would lift the floating gate,
and an on plate sits at vss and leaves it off. The keepers' gates add about 0.07 fF to each off plate, which
widened the carry steps at ss to 1.53% of f against the 1.5% of the tuning plan, so bits 5, 6 and 7 are
trimmed by 4, 9 and 19 times 0.07 fF (34.02, 68.07 and 135.87 fF).

Figures of the fixed bank (schematic, hand runs on this revision):

| | tt | ss | ff |
|---|---|---|---|
| band switch bench, shortest tile cycle (bs9_*) | 99.94% | 98.64% | 99.96% |
| model bench, band kick fitted, fs a unit turned on (model9_*) | 1.6 | 101.3 | 1.7 |
| model bench, shortest cycle of a ratio step (model9_*) | 99.07% | 98.68% | 99.17% |
| osc bench, largest band step (osc_*) | 1.04% | 1.35% | 0.64% |

## Attempts

1. A first-order lag on each band gate (20 fF and a resistor to make 0.15, 0.3 or 0.6 ns, in every bank) made
   it worse: 89.2, 84.3 and 88.6% on codes 63 and 64 at fine 256 at tt (hand runs tt_rc150, tt_rc300 and
   tt_rc600, against 94.8% without the lag in hand run tt_63_64). The light gates of bits 0 to 5 cross the
   switching point before the heavy gate of bit 6, so for a cycle or two the bank is lighter than either code.
2. Transmission gates open while the node was low or run was low, from a NAND of the node and run and two
   inverters, with the switch gates floating while shut: 99.84% at tt and 99.16% at ss in an earlier run
   (bs5_tt, bs5_ss), but the DCO decks at ff found no operating point, and the model's relock at ss read 1.05
   us against 0.33 us. Rebuilt on this revision it read 98.29% at tt (hand run bs_tt of the NAND gating): its
   gates shut two gate delays after the node had risen, so a line change late in the window still switched a
   capacitor on a high node.
3. The window from prev as above, with the switch gates floating while shut: 99.83% at tt and 99.16% at ss, but
   the node's swing pumped an off bit's floating gate to 0.22 V at ff, which turned its switch on in part. The
   period then settled over 0.5 ns after a band change (1968 ppm within a window at ff, against 146 to 168 ppm
   before), the noise estimate read the band switches at -60 dBc/Hz at 1 MHz at ss, so a cold start ended off
   frequency, and at tt the estimate's doubled kicks departed 9.2% from linear. A keeper of two inverters on
   bits 3 to 7, with bits 0 to 2 straight from their lines, read 97.11% at ss: bits 0 and 1 turned off a window
   before bits 3 to 5, and the code between was faster than both. A PMOS pass gate alone, without the NMOS
   half, left a falling gate a threshold above vss, where its switch stayed half on (a 458 ps cycle against
   406 ps at ss after band 128 to 127).

## Operating points

With the gate control free, the operating point of the DCO decks at ff and -40 C, where the ring stands still,
failed with every solver and with nodesets on the control (Newton, gmin and source stepping, ngspice's own
transient op). Each deck whose ring stands still at time zero now finds it as the operating point of a
transient of 1 fs with enb, en and every switch gate held by .ic at the levels that run low sets
(deck.hold_bank_gates); they are released at once and stay put. Holding rb as well made the matrix singular.
The reference and the ring sit where the decks without the control have them (vbp 331.3 mV at ff). Once the
banks' local nets carried their wire loads, the model's DCO deck at ff found no operating point with rb free
(six attempts, hand run model10_ff's first start) and found it with rb held at vdd, so every attempt now runs
with rb held first and then free.

## Relock and cold start

The model's relock and cold start are open rows that the change must not worsen. With each bank's fitted
parameters, the worst of the 16 steps and of the 36 cold starts were read for seeds 1, 11, 21 and 31 (hand runs
model9_*, model_old_*, seeds_new_*, seeds_old_*). Relock reads 0.26 to 1.57 us on the gated banks and 0.25 to
1.60 us on the bank before, over the same seeds and corners. At ff the worst cold start reads 3.43 to 3.84 us
on the gated banks and 2.26 to 3.97 us before, with medians of 1.49 to 1.56 and 1.48 to 1.53 us: the single
figure of 2.26 us at seed 1 was the low end of the tracking gear's wander, and four seeds do not tell the two
banks apart. The bank before was run on the revision before this change.

## A change late in a bank's window (open)

The transmission gates close at a time set by the ring, and the band code reaches them at a time set by the
logic. A code edge that lands in the last part of a bank's window is passed only in part: the gates shut with
the switch gates between the rails, the node then rises with a bit's switch NMOS and plate PMOS both partly on,
and the capacitor draws charge from the node. The next window finishes the change. At the slow process, 0.665 V
and -40 C a change 31 to 32 at fine 256 (the whole analog top from a supply ramp, band pins through 1 kOhm)
gave 95.96% with its code edge at 0.73 of a cycle after a rising edge of clk_out, against 99.58% or more at the
other phases run; the failing span was about 0.03 of a cycle wide, which the band switch bench's five phases a
fifth of a cycle apart step over.

The band phase bench's sweep shows it (row `band_phase_min_cycle_cold`): the codes of the fastest
crossing step change at every 0.02 of a ring cycle in each direction, each code edge placed by a trigger on
clk_fb. On the bank before the local nets' wire loads, the sweep at ss and -40 C read 96.95% (hand run
q_ss40_old, step 23 and 24, bands 35 and 31, edge at 0.127 of a cycle, the tile cycle after it 321.6 ps against
331.7 ps). With 0.15 fF on each of the bank's local nets (the switch gates, x, rb, ay, az, enb and en) the sweep
reads 99.27% at tt, 98.10% at ss and 96.82% at ss and -40 C (hand runs bs11_tt, bs11_ss and bs11_ss40; at -40 C the tile cycle after an edge at 0.122 of a cycle of codes 35/242 to 31/249 is
321.3 ps against 331.8 ps). At ff the sweep stops on a time step too small at its 72nd code edge (bs11_ff), with
trap or gear integration, reltol 1e-4 or a moved trigger (the last only moved the stop to a later change), and
the 71 changes before it read 99.91% or more; that stop is not traced. Over seeds 1, 11, 21 and 31 the model's worst relock moved from 1.57, 1.48 and 1.38 us
to 1.57, 1.59 and 1.45 us at tt, ss and ff with the wire loads, and the worst cold start from 3.84 to 3.46 us at
ff (hand runs model10_*, seeds10_*), each under a tenth worse.

Attempt 5, a band code synchroniser (not in the product): a master-slave register a bit, the master open in
bank 3's window and regenerating from its end, the slave open in bank 1's window, so that the banks' code
changed only as bank 1's window opened (96 devices, each local net with its wire load). Most changes met the
limit, but code edges in a span about 0.05 of a cycle wide (0.78 to 0.83 of a cycle at ss and -40 C, 0.83 to
0.87 at tt; the master's closing was not probed in these runs) gave cycles that only a code faster than both
can give: a master that closes on a moving code catches some bits old and some new, so for a cycle the banks
take a code that mixes the two, and the
shortest tile cycle read 76.54% at tt (hand run q_tt_new, step 22 and 23) and 80.03% at ss and -40 C (q_ss40_new).
A register a bit cannot take a multi-bit code in one decision. A repair must check the captured code against
the lines before the banks take it (one XNOR a bit and an AND of eight, about 80 more devices, blocking the
slave for a cycle when they differ), or take a load strobe that the logic raises a reference cycle after it
writes the band, through a one-bit synchroniser. The first would raise the DCO decks' device count by about
40% in all, and the loop bench at ff, at 49% of its time-out in CPU on the gated banks, would pass its time-out;
the second changes the logic, the model and every bench's lines. Neither is built, so the miss stands at the
figures below.
