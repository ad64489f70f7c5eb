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

The sequencer has an output idle, set without a clock while rst_n is low and
cleared on the first clock edge after rst_n rises. Every register of the
sequencer is also cleared without a clock and held through that edge. Since
the sequencer counts its periods with a Johnson counter, whose cleared state
decodes to period 0, period 0 begins on the edge that clears idle (one edge
earlier than with the binary counter it replaced). The phase drivers keep R1 and
R2 open while idle is high, and every other switch is open in reset because
its phase is low, so every booster charges before the first conversion.
Every stage deck ramps the supply from 0 V with rst_n low and releases reset
just before the clock edge that is to start the first conversion (at 41 ns,
for period 0 from 44.75 ns), so the conversions keep their times. No bench
discards a conversion.

The function bench at tt (`signoff sim signoff/kavos.toml function --corner tt`,
schematic) then gave 16 good conversions, the first (vd = 20 mV) rebuilt
within 0.08 mV, against -14.5 mV before the fix.
