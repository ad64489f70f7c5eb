# First conversion after reset

## Failure

The settle bench at ss_cold measured 81 mV on its first conversion, a 5 mV
input, while the seven conversions after it settled within 0.19 mV. The
transfer bench at ss_cold gave a gain of 1.58 in the half that holds the
first conversion. At tt and ff_hot the first conversion of the function
bench was also the worst one, at -14.5 mV.

## Cause

R1 and R2 are vcm_switch cells, whose boost capacitor charges only while the
switch is open. The phase drivers hold R1 and R2 closed from power-up, through
reset and the first track phase, so their gates sit near VCM and the switches
barely conduct. B1 and B2 then follow the top plates during the first track
phase (1.72 V at ss_cold instead of 0.9 V), and the first residue drifts for
tens of nanoseconds. R2 first opens at the shift of the first conversion and
R1 at its stack, after which every booster is charged.

## Fix

Not made yet. Two fixes are open: open R1 and R2 for part of reset so that
their boosters charge, which changes the reset state of the phase drivers, or
state in the datasheet that the first conversion after reset is discarded and
give every stage bench one lead-in conversion. The settling and gain rows stay
on signoff/pending until one of them is built and run.
