# fb left high by a stop just after an fb edge

## What was seen

With the sequencer's band search in, the logic bench's cold start at N = 20 ended in the intermediate gear with every decision early for 300 cycles, while the model's own phase error went from -36 ps through 0 to +60 ps and beyond. The output ran 0.5% slow at the end and lock never came. The model's own cocotb glue gave the same outcome for a cold start at N = 20.

## Cause

Model.stop() runs the model to the stop time and then closes an fb pulse only if fb is high at that time. During the fine trials the ring was stopped 30 ps after a reference edge (the code delay), and a DCO edge that ended an MMD count had come 1 ps after the reference edge. Its fb rise is recorded 37.8 ps after that edge (the MMD's fb delay), so after the stop time. fb_high() saw it as not yet risen, no fall was added, and the rise stayed open. From then on the model's fb counted as high at every reference edge, the detector read early on every edge, and the fb pin of the RTL no longer got a rising edge.

## Fix

Model.stop() now closes an open fb pulse at the later of the stop time and its rise, so fb stands low while the ring is stopped, as the MMD's hold makes it (tests/test_model.py, test_stop_before_a_due_fb_rise_leaves_fb_low, which fails on the old stop). In a scratch copy with the same change, before the lock detector's run gates and the one-unit tracking default came in, the logic bench failed 20 checks instead of 34 and the planted fault raised the count to 38.

## The same stop, seen again through the cocotb glue

That fix left the pulse closed at its own rise time, so the model held a rise and a fall at the same instant. The glue sorted new fb events by time and then level, the fall went out first, and the pin stayed high until the next trial's first fall, so nc_slip never saw that trial's first rise. At tt, N = 24, the first trial (band 128, W = 2) ended on a DCO edge 3.9 ps after its reading edge, its fb rise fell 41.7 ps after that edge, past the stop at 30 ps, and the second trial counted two edges instead of three. The search ended on band 65, railed the fine trials and raised cal_fail.

Model.stop() now drops every fb edge that would come after the stop, since the MMD's asynchronous hold clears the output stage at once, and it closes a high fb at the stop time. The model keeps its fb transitions in one ordered list, and the glue's FbPin drives them onto the pin in that order, looking again after each wait because a stop can still drop an edge ahead of the present time. The logic bench's own cycle driver uses the same FbPin. The glue also reads STATUS only on cycles whose port carries a read of it, because on a write cycle reg_rdata shows the written register (that made every N = 24 trace show a cal_fail that never happened).

tests/test_model_cocotb.py holds three tests that fail on the earlier stop and glue (shown in a scratch copy with the old Model.stop() and the old status read): the pin against the model's fb level through the trial stops of a cold start at N = 24, the traced cal_fail against the register's own bit, and a stop placed between a count-ending DCO edge and its fb rise. After the fix the logic bench failed 5 of 179 checks instead of 20 of 106 (run /work/runs/logic0), and the model bench at tt locked the cold start at every ratio (1.60 to 3.73 us, run base_model_tt).
