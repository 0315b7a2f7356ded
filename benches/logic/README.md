# Logic bench

The `logic` command bench runs the loop logic (rtl/nc_ctrl.sv) in Icarus twice: once alone in a reset test, and once closed around the edge-by-edge loop model under cocotb. It has no corners, since an RTL simulation around nominal model parameters has no process corner, and signoff judges its two figures at tt.

| Figure | Meaning | Limit |
|---|---|---|
| `logic.unknown_outputs` | output bits seen as x or z after reset, counting each bit once | 0 |
| `logic.failures` | failed checks of the closed-loop cases, each printed by name | 0 |

A hand run is `.venv/bin/python -m nookclock.logicbench --out DIR`. It takes about 7 CPU s. The bench stops with a non-zero exit when a simulation cannot run, a case crashes or reports nothing, or its results cannot be read.

## Reset test

nc_reset_tb.sv holds reset before the first clock, runs three clocks in reset, releases it, and then runs with enable low, enable high from reset codes (the band search), enable low, enable high from preset codes, and enable low again. After every rising edge it reads all 68 output bits at each of the 16 read addresses, since reg_rdata is a plain mux. `early` comes from a fixed-seed generator and `fb` runs at the reference rate while the ring is released, so every input is known.

## Closed-loop cases

On every rising edge the model decides on the edge and then runs to the next one with the codes the logic has just set. Its fb edges are driven onto the fb pin at their own times, so nc_slip counts them, and the decision reaches `early` on the falling edge. Register writes go out on falling edges, and reg_addr rests on the status register, so the status bits are traced every cycle. The model parameters are the nominal tt design values in tests/cases/logic_model.json, written by `model.Parameters.nominal("tt").save(path)`. Each case has its own seed.

Every case starts as the product does, with a cold start and its band search, except preset_start_n20 and slow_ramp, which start from the model's own band and fine code for N = 20 with the preset bit. A case whose start does not lock reports its start checks and stops there, so a broken search fails the start checks of every cold-started case.

| Case | What is done | Checks |
|---|---|---|
| cold_start_n16, n20, n24 | reset, ratio, enable | lock within 500 cycles (2 us) and held, output within 200 ppm of N x 125 MHz and phase within 10 ps over the last 64 cycles, MMD ratio, no loss_of_lock, no cal_fail |
| ratio_steps | cold start at 20, then 21 and back to 20, 300 cycles each | lock kept, settling set within one cycle of the ratio or band code moving (the MMD takes a new ratio at the end of its cycle) and cleared within 200 cycles of the write, phase within 10 ps and integrator within 2 LSB within 100 cycles (0.4 us) to the end, shortest output cycle at least 97% of the shorter period, frequency, MMD ratio, no loss_of_lock |
| ratio_steps_ends | the same from 24 to 23 and back | as ratio_steps |
| ratio_burst | cold start at 20, writes 21, 22, 21, 22, 23 40 cycles apart | settling clear 200 cycles after the first write, RATIO reads 23, MMD at 23, lock at the end, frequency, no cal_fail |
| preset_start_n20 | reset, ratio, preset codes, enable with preset; nothing places the first fb edge, so the first acquisition window restarts the ring, and the restart is aligned | as a cold start |
| shift_2pct, shift_0p8pct | cold start at 20, the DCO 2% or 0.8% faster | loss_of_lock within 2/shift + 16 cycles (two slipped cycles), lock falls, lock again within 1000 cycles and held, frequency, no cal_fail, loss_of_lock sticky |
| slow_ramp | preset start at 20 in the tracking gear, the DCO faster by 7.5e-6 more every cycle | the phase runs past 100 ps, and lock is never high with the phase beyond 20 ps |
| bad_writes | cold start at 20, ratios 15, 25 and 31 and a write to each read-only and reserved address (0x9 to 0xF) | bad_write set, ratio kept, bad_write cleared by a one; lock kept, no loss_of_lock, frequency |
| enable_low | cold start at 20, enable low, then enable again | ring stopped and MMD held within 2 cycles and after, lock cleared, no fb edge once stopped; lock again as at the start |
| cal_fail_out_of_range | every band period scaled so that band 0 runs at 6.0 GHz / 1.1 (5.45 GHz), cold start at 24 | cal_fail set and sticky, lock never, no loss_of_lock, after cal_fail the ring stopped or its band and fine codes held |

## Checks shown failing

Each check was seen failing once on a wrong design, in hand runs on scratch copies of the RTL before the band search was built. Those runs started the loss-of-lock, register, enable and ratio-step cases from preset codes, and their model restarted after 20 DCO edges, so that the starts locked. The wrong designs were: bad_write never set, ratios up to 31 accepted, bad_write not cleared, enable low ignored by nc_seq, loss of lock tied off, loss_of_lock not sticky, lock toggled at each qualification, cal_fail on the first failure, the cal_fail status bit as a pulse, lock high while the loop is stopped, a loss-of-lock decision sum of 4, no settling timeout, RATIO reading 20, a ramp of zero, and, with the ratio steps started from preset codes, the ratio-step stub and a stub that also jumps the band 12 codes faster. The planted fault tests/faults/filter_gear_sign.patch, the stub band search and the stub sequencer's loss of cal_fail during a restart failed the others. `relock_held` was not seen failing alone, since every wrong design tried that fails it fails an earlier check first.
