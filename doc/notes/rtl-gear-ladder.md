# Gear ladder, lock and the register fields that set them

The filter counts kicks in eighths of a fine LSB, which is about one prop unit. Acquisition kicks by acq_kick LSB, and each step down divides the kick by 4, rounded up, until it is no more than 4 times the tracking kick, where tracking takes over with track_kick prop units. A kick of 20 eighths is applied as 2 fine LSB and 4 prop units. With the defaults (32 LSB, 3 units) the ladder is 256, 64, 16, 4 and 3 eighths, so gears 1 to 3 are intermediate and gear 4 is tracking.

Every 16-cycle window above tracking ends with the integrator corrected by the kick times the mean decision. We take the mean over the whole window when the phase held in its first half, and over the last 8 cycles otherwise. A window steps down when no cycle slipped, the phase held in both halves, and the integrator stayed within 2 LSB plus 8 steps of the gear's gain. In acquisition a window that the kick could not hold (last 8 decisions alike, at most one change of sign) moves the integrator by one and a half kicks and restarts the ring and the MMD, so the next window starts from the start-up phase.

Lock is qualified in tracking over 64 cycles: the integrator within 2 LSB of its mean, the decision sum within ±24 (now ±38, from `make tune`, doc/lock-thresholds.md), and no slip. On the noisy recurrence the largest 64-cycle sum in 100,000 tracking cycles was 10 at 0.7 ps and 12 at 1.5 ps of detector noise. Once lock is armed, loss of lock fires on a slew of the frequency word beyond 16 LSB or a decision sum beyond 48 in a 256-cycle window (now 7 LSB and 94), or when fb has gained or lost two cycles since lock was asserted. The frequency word is the fine code plus the band code times the band step that the search learned (BAND_STEP, a parameter of nc_ctrl of 64 LSB, after a preset start).

## Reacquisition and failures

Loss of lock restarts the ring, enters acquisition and moves the integrator one acquisition kick the way the error points: the slip direction when two cycles slipped, otherwise the sign of the decision sum or of the slew. A slip before lock also restarts acquisition this way, without counting. The watchdog counts the cycles of an attempt without lock, and 1000 of them end it. Losses, expired attempts and railed acquisitions count as failures, a lock that survives one 256-cycle window clears the count, and the second failure in a row raises cal_fail and stops the loop with its codes held until enable falls.

A ratio write while locked is predicted and applied by the sequencer (see the note on ratio steps), sets settling and disarms loss of lock until lock qualifies again or 200 cycles have passed from the first write. Writes during that time do not extend it, and once a step has run out its 200 cycles, no further write disarms loss of lock until lock qualifies again. A write during acquisition leaves acquisition to finish.

## Registers

| Address | Name | Fields | Accepted values |
|---|---|---|---|
| 0x0 | CTRL | [0] enable, [1] preset | bits above 1 clear |
| 0x1 | RATIO | [4:0] N | 16 to 24 |
| 0x2 | GEAR_ACQ | [6:0] kick in LSB, [11:8] shift | kick 16 to 64, shift 0 to 10 |
| 0x3 | GEAR_MID | [11:8] shift of the first intermediate gear, two more each gear below | shift 0 to 10, bits 7:0 clear |
| 0x4 | GEAR_TRACK | [2:0] kick in prop units, [11:8] shift | kick 1 to 7, shift 0 to 10, kick × 2^shift ≥ 32 |
| 0x5 | PRESET_BAND | [7:0] | 0 to 255 |
| 0x6 | PRESET_FINE | [8:0] | 0 to 511 |
| 0x7 | PRESET_GEAR | [1:0] 0 acquisition, 1 first intermediate gear, 2 tracking | 0 to 2 |
| 0x8 | STATUS | see below | ones clear sticky bits |
| 0x9, 0xA | BAND, FINE | read only | none |
| 0xB | BAND_STEP | read only, the learned band step in fine LSB | none |
| 0xC | FINE_GAIN | read only, the learned fine LSB per unit of relative frequency | none |

A write outside these values, or to 0xB to 0xF, changes nothing and sets bad_write. The intermediate gears' shift is capped at the tracking shift.

| STATUS bits | Meaning |
|---|---|
| 0 | lock |
| 1 | loss_of_lock, sticky |
| 2 | settling |
| 3 | cal_fail, sticky |
| 4 | bad_write, sticky |
| 7:6 | gear class: 0 acquisition, 1 intermediate, 2 tracking |
| 10:8 | gear index on the ladder |
| 12:11 | failures in a row |
