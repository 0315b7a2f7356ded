# Fine DAC of nc_fine_load

The fine load speeds both edges of ring node n2 with two fixed helpers: Nhi and Nhc
pull the falling edge, Nphi and Nphc push the rising edge. Both helper currents are
copies of one DAC sum, the current into the diode Nsd at vg. The codes only switch
currents inside the DAC, so no code changes a capacitance on the ring node (see
dco-fine-unit-charge.md for why that matters).

## How the DAC is built

Every source in the DAC is a single pmos_lvt device whose gate sits at one local
bias, vbl, with its source at vdd and its drain at vg through a switch. The switch
has the same fin count as its source. In every unit that is on, each fin then sees
the same three voltages and carries the same current, so the weights are fin
counts and nothing else. A thermometer unit (32 fins) is exactly 32 times bit 0
(1 fin) at any corner, supply or temperature. We rely here on BSIM-CMG scaling every
current with nfin, which it does.

| Part | Devices | Fins | Weight |
|---|---|---|---|
| bias vbl | Nbn at vbn, Nbd diode | 4, 124 | sets bit 0 (about 0.22 uA at tt) |
| unit k, fine_t[k] | Ntc_k, Nts_k | 32, 32 | 32 LSB |
| bit k, fine_b[k] | Nbc_k, Nbs_k | 2^k, 2^k | 2^k LSB |
| standing current | Nfix | 3 | 3 LSB, always on |
| prop unit k, prop[k] | Nuc_k, Nus_k | 1, 1 | one bit 0 into vq |
| prop mirror | Nqd diode, Nqm | 9, 1 | takes about a ninth of the prop sum out of vg |

The code meaning is unchanged. A high fine_t or fine_b bit turns its source off,
and a high prop bit turns its unit on, which takes current out of vg. A higher fine
code or prop count therefore always slows the ring, as a higher band code does.

Each switch sits below its source. While a unit is off, its source pulls the net
between them to vdd, so no net in the DAC is held by leakage alone. The old stacks
left such nets floating, which cost the ff operating point (dco-op-convergence.md).
The standing current keeps vg biased at code 511 with all 15 prop units on, so the
last code step and the prop kicks still act there.

vbp is still a port of the cell but is not used inside it. The DAC takes its bias
from vbn through Nbn, which costs two devices instead of the four of a pmos chain.
The bias runs at four fins of reference current so that a switching unit hardly
moves vbl and with it every source (dco-fine-bias-kick.md).

## Measured

The DAC bench (`python -m nookclock.dac`, benches/dac/sweep.sp) sweeps all 512 fine
codes and the 16 prop counts in one ngspice run. It holds the ring node at vdd/2,
once with each helper on, and reads the helper currents. A step is the fall in
helper current from one code to the next, as a share of the mean step, so a step
the wrong way is negative. The weights come from a least-squares fit over all codes
with a smooth polynomial that takes out the helpers' own bend.

| Corner | worst step | bit 1 | bit 2 | bit 3 | bit 4 | unit | prop unit | CPU s |
|---|---|---|---|---|---|---|---|---|
| tt | 0.77 | 2.000 | 4.000 | 7.999 | 15.99 | 31.95 | 0.125 | 16 |
| ss | 0.70 | 2.000 | 4.000 | 8.000 | 16.00 | 31.98 | 0.127 | 14 |
| ff | 0.79 | 2.000 | 4.000 | 7.998 | 15.99 | 31.94 | 0.127 | 22 |

The worst step is the first code (0 to 1) on the rising-edge helper at every corner.
That is the helpers' compression at full current (dco-fine-compression.md), not the
DAC, and the largest step (1.5 to 1.75 times the mean) is at the other end. The fit
leaves a unit 0.1 to 0.2% short of 32 because the polynomial does not take out all
of that bend. The load before this change gives a worst step of -0.50 at tt (codes
479 to 480) and a unit of 34.9 times bit 0, and has no operating point at ff.

The transient check runs the DCO alone with its loads (benches/loop/band.sp) at the
band nearest 6.0 GHz, alternating codes so that a linear drift cancels.

| Corner | band, fine near 6.0 GHz | fine LSB | step across a carry | prop unit | fine range |
|---|---|---|---|---|---|
| tt | 53, 310 | 121 ppm (272 to 304) | 127 ppm (287 to 288) | 14.7 ppm (4 to 12) | 6.1% |
| ss | 18, 289 | 149 ppm (240 to 272) | 155 ppm (255 to 256) | 19.0 ppm (4 to 12) | 8.2% |
| ff | 122, 258 | 102 ppm (240 to 272) | 104 ppm (255 to 256) | 12.7 ppm (4 to 12) | 5.5% |

The fine code for 6.0 GHz is taken from the measured period and the local LSB. The
ss and ff runs add `.option rshunt=1e10`, without which band.sp found no operating
point there. The tt runs have no shunt. The LSB also depends on the band: at ss,
band 19 (5.81 GHz at fine 224) gave 121 ppm against 149 ppm at band 18. A step of one
code is 0.02 ps of period, so the carry figures are good to about 5%. The load
before this change gives at tt, on the same deck and codes, a fine LSB of 117 ppm
and only 70 ppm across the 287 to 288 carry.

With this DAC the DCO alone (band.sp at band 53, fine 288, tt) costs 6.9 CPU s per
simulated ns, against 8.2 to 9.7 for the load before (two runs of each, side by
side). The DCO went from 232 to 135 devices.

## Limits

Mismatch is not in these figures. Eight seeded samples at tt, with 25 mV/sqrt(fins)
of threshold spread on every device of the load, step backwards by 2 to 15 mean
steps (dco-fine-mismatch.md). The DAC is monotonic at the corners, not on a die.
