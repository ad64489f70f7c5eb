# StrongARM hysteresis from the latch load

## Failure

The first strongarm drove the NAND set-reset latch straight from its two
internal output nodes. A slow differential ramp showed about 5 mV of
hysteresis: the trip point moved with the previous decision.

## Cause

The input capacitance of a NAND gate depends on the state of its other
input, so the held latch state loaded the two output nodes unequally. The
node with the larger load integrated more slowly during regeneration, which
favours the last decision.

## Fix

Each output node now drives a sky130_fd_sc_hd__buf_1, and the buffers drive
the latch. Both nodes then see the same buffer input whatever the latch holds.
The offset bench (40 fixed-seed mismatch samples at tt) measures the trip
point on an upward ramp after a run of low decisions.
