# Event timing through d_cosim and the bridges

The loop runs put the logic, and in the settling run the behavioural DCO and MMD, in Icarus through d_cosim (simulation="ivlng"). We checked how events cross between Icarus and ngspice with a small deck: a Verilog top with timescale 1fs/1fs whose outputs toggle at fixed, non-round times (a half period of 83,333 fs) and echo an input after 12,345.6 fs, into dac_bridge (20 ps ramp) and an RC load, at a maximum analog step of 10 ps.

## What we found

| Question | Answer |
|---|---|
| Is an output event between analog steps placed exactly? | Yes. The bridge's 50% crossing came at the Icarus event time plus the d_cosim delay plus half the ramp, to the femtosecond (94,333 fs for an event at 83,333 fs with a 1 ps delay and a 20 ps ramp). d_cosim cuts the analog step back to the event. |
| Input timing | adc_bridge reports a crossing at the first time point after it, so an input reaches Icarus up to one analog step late (9.7 ps with a 10 ps step). |
| Vector order | The first node of a deck vector is the most significant bit of a Verilog port declared [N-1:0]. |
| Time base | ivlng takes its tick from the time unit of the top module, so the bench tops use 1fs/1fs. |
| Port width | A port wider than 32 bits hangs ngspice at the first time step (the main thread spins in ivlng's step()). 32 bits work, and several ports concatenate in the order they are declared. |

## Consequences for the benches

The transistor run sends 50 code and control lines, so its logic top has two output ports of 32 and 18 bits. The first version had one 50-bit port, and the pre-run sat at time zero for ten minutes before we found the limit with a small deck (widths 2, 20 and 32 ran, 33 and 50 hung).

Only fb leaves the behavioural MMD, and it leaves exactly. The settling run checks this on every run: the fb crossings at the detector must sit at a constant offset from the edge times that the Verilog model logs (the spread over a whole run was a few femtoseconds).

The behavioural DCO never relies on the time at which ref_clk reaches Icarus, because that is late by up to a step. It takes the reference edge that started the ring from the bench's reference grid.

With a d_cosim delay of 1 ps, a run stopped with "Timestep too small" after a series of "time reversal" and "XSPICE time is behind vtime" messages. d_cosim places a temporary breakpoint one third of its delay after an output, and at 0.33 ps that breakpoint collided with the detector's own small steps. A delay of 10 ps runs clean, so every loop deck uses it. A rare time-reversal notice can still appear when the analog step is rejected after Icarus has run ahead. It only delays Icarus's view of the inputs until the analog time catches up, and the fb check above shows that it never moved an fb edge.

Any XSPICE device also changes the step control of the whole circuit (see the note on step control).
