# Block bench results

These figures come from `signoff sim signoff/kavos.toml BENCH --corner CORNER` runs of the schematic on 2026-12-22. `make blocks` reruns every block bench at every corner and writes its output under build/blocks/.

## vcm_switch and bootstrap_switch

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| vcm_switch DC resistance at 0.9 V (vcm_ron) | 110.4 ohm | 114.5 ohm | 117.8 ohm | at most 1 kOhm at ss_cold |
| bootstrap_switch on-resistance over the input range (bootstrap) | 30 to 35 ohm | 30 to 35 ohm | 30 to 35 ohm | |
| bootstrap_switch least boosted Vgs (bootstrap) | | 1.52 V | | |

## strongarm

The offset bench of the whole sign-off run drew 40 fixed-seed mismatch samples at tt: mean 0.80 mV, sigma 5.06 mV.

## nonoverlap

The gaps bench drives the phase generator from PWL sequencer outputs through buffers, with the schematic core, the sign comparator and the next stage's comparator as its loads, and measures every gap at the switch gates themselves, boosted ones included. A switch counts as conducting from 0.3 V of gate drive above the level it passes (below it for the p-channel UP switch), so a gap is time in which no path conducts even weakly. Runs: `signoff sim signoff/kavos.toml gaps --corner CORNER --schematic` of 2026-12-23, with the strobe delayed by one buffer.

| Gap (ps) | tt | ss_cold | ff_hot | Plan |
|---|---|---|---|---|
| S1 off to strobe on | 187 (before the strobe buffer) | 422 | 154 | 150 to 500 |
| R2 off to the down shift on (pos) | 277 | 490 | 195 | 150 to 500 |
| down shift off to R2 on (pos) | 642 | 1303 | 405 | 150 to 500 |
| R2 off to the up shift on (neg) | 390 | 720 | 254 | 150 to 500 |
| up shift off to R2 on (neg) | 605 | 1252 | 377 | 150 to 500 |
| R1 off to SS on | 308 | 538 | 215 | 150 to 500 |
| SS off to R1 on | 345 | 683 | 231 | 150 to 500 |
| dpos and dneg both high (mV) | 8.7 | 7.4 | | 0 |

Every gap keeps at least 150 ps at ff_hot. At ss_cold five gaps exceed the planned 500 ps, most of all where a vcm_switch closes (R2 at the end of hold, 1.3 ns), because its booster lifts the gate slowly at 1.62 V and -40 C. No spec row depends on these gaps directly: R2 and R1 close into an 18.75 ns track phase, and settling at ss_cold is met with SS closing 538 ps after R1 opens. They stay on signoff/pending as `gaps_bench`. The 7 to 9 mV of "both high" is the crossing of the two edges at the start of shift, not an overlap.

## Not yet recorded

The race bench (sequencer and nonoverlap, sign edge stepped across the clock edge in 10 ps steps) ran out of its time-out at ss_cold and has no count yet, and it has not been run at ff_hot. The gaps bench of the nonoverlap has not been run at ff_hot and ss_cold. Both stand on signoff/pending.
