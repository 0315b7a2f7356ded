# Restart deck clock stopped low

## What was seen

The ring stand-in of mmd_restart is meant to stop high like the DCO's clk_fb, and the deck said so, but when the deck was ported to the lean MMD its netlist showed a clock that stands low while run is low. The first input edge after the hold release would then have been a rise, not the fall that the DCO gives.

## Cause

The stand-in gated the oscillator with a NAND and followed it with three inverters, so the stopped NAND output (high) reached the MMD inverted.

## Fix

The NAND now drives the DCO's own tap buffer (nc_tapbuf, two inverters), so the clock stops high and the MMD sees the tap buffer's drive. The deck also feeds the oscillator through 1 kohm and loads each fb with a StrongARM input, as in the loop.
