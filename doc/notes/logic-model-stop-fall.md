# fb left high by a stop just after an fb edge

## What was seen

With the sequencer's band search in, the logic bench's cold start at N = 20 ended in the intermediate gear with every decision early for 300 cycles, while the model's own phase error went from -36 ps through 0 to +60 ps and beyond. The output ran 0.5% slow at the end and lock never came. The model's own cocotb glue gave the same outcome for a cold start at N = 20.

## Cause

Model.stop() runs the model to the stop time and then closes an fb pulse only if fb is high at that time. During the fine trials the ring was stopped 30 ps after a reference edge (the code delay), and a DCO edge that ended an MMD count had come 1 ps after the reference edge. Its fb rise is recorded 37.8 ps after that edge (the MMD's fb delay), so after the stop time. fb_high() saw it as not yet risen, no fall was added, and the rise stayed open. From then on the model's fb counted as high at every reference edge, the detector read early on every edge, and the fb pin of the RTL no longer got a rising edge.

## Fix

Model.stop() now closes an open fb pulse at the later of the stop time and its rise, so fb stands low while the ring is stopped, as the MMD's hold makes it (tests/test_model.py, test_stop_before_a_due_fb_rise_leaves_fb_low, which fails on the old stop). In a scratch copy with the same change, before the lock detector's run gates and the one-unit tracking default came in, the logic bench failed 20 checks instead of 34 and the planted fault raised the count to 38.
