# Supply power on the extracted core

## Failure

The sfdr bench at tt on the extracted core gave power_mw = 0.514 against the
0.5 mW row, where the schematic with estimated wire loads had given 0.267 mW.

## Cause

A copy of the sfdr deck, run by hand at tt with the supply of each block
through its own ammeter and averaged over eight conversions of the sine,
split the 0.512 mW as follows.

| Block | Power |
|---|---|
| kavos_core (the boosters of the 14 boosted switches) | 305 uW |
| nonoverlap (phase drivers) | 120 uW |
| sequencer | 84 uW |
| sign comparator | 3 uW |

Each booster charges its switch's gate and its pg node from the boost
capacitor and refills that capacitor from the supply, so the drawn wiring on
those nodes (about 40 fF on each gate and 30 fF on each pg) is paid for in
every conversion. The schematic had no wire load on them. The end-of-hold
overlap of track and the shift (doc/notes/track_against_shift.md) also drew
reference charge in every conversion.

## Fix

The sequencer is synthesized to single-drive cells, and track waits for the
shift switches to open. The sfdr bench at tt on the extracted core
(`signoff sim signoff/kavos.toml sfdr`, 2026-12-23) then gave 0.489 mW, and
ref_power_mw fell from 0.065 to 0.032 mW. The margin is 11 uW. Shorter gate
and pg wiring in the layout is the next step if the margin must grow.
