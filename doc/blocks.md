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

The gaps bench drives the phase generator from PWL sequencer outputs through buffers, with the schematic core, the sign comparator and the next stage's comparator as its loads, and measures every gap at the switch gates themselves, boosted ones included. A switch counts as conducting from 0.3 V of gate drive above the level it passes (below it for the p-channel UP switch), so a gap is time in which no path conducts even weakly. Runs: `signoff sim signoff/kavos.toml gaps --corner CORNER --schematic` of 2026-12-23, with the strobe delayed by one buffer and track gated by dposb and dnegb.

| Gap (ps) | tt | ss_cold | ff_hot | Plan |
|---|---|---|---|---|
| S1 off to strobe on | 250 | 439 | 158 | 150 to 500 |
| R2 off to the down shift on (pos) | 277 | 490 | 195 | 150 to 500 |
| down shift off to R2 on (pos) | 640 | 1300 | 397 | 150 to 500 |
| down shift off to P0 on, end of hold (pos) | 309 | 509 | 235 | 150 to 500 |
| R2 off to the up shift on (neg) | 391 | 721 | 255 | 150 to 500 |
| up shift off to R2 on (neg) | 603 | 1250 | 366 | 150 to 500 |
| up shift off to P0 on, end of hold (neg) | 309 | 509 | 235 | 150 to 500 |
| R1 off to SS on | 309 | 538 | 215 | 150 to 500 |
| SS off to R1 on | 360 | 693 | 235 | 150 to 500 |

Every gap keeps at least 150 ps at ff_hot. Before the strobe buffer, S1 off to strobe on was 112 ps at ff_hot, and before track waited for dposb and dnegb, P0 closed 39 ps before the down shift opened at tt (see doc/notes/track_against_shift.md). At ss_cold six gaps exceed the planned 500 ps, most of all where a vcm_switch closes (R2 at the end of hold, 1.3 ns), because its booster lifts the gate slowly at 1.62 V and -40 C. No spec row depends on these gaps directly: R2 and R1 close into an 18.75 ns track phase, and settling at ss_cold is met with SS closing 538 ps after R1 opens. They stay on signoff/pending as `gaps_bench`. dpos and dneg are never high together (7 to 9 mV is the edge of one crossing the other's low level).

## Sequencer and phase generator race

The race bench runs the synthesized sequencer and the phase generator with the core's gate loads, and steps the comparator decision (sign_in) across the clock edge that ends decide in 41 conversions, 10 ps apart (from 250 ps before to 150 ps after the clock source's edge). A conversion is bad when dpos and dneg are ever high together, or when not exactly one of them is high from the rise of ser to the end of hold. Runs: `signoff sim signoff/kavos.toml race --corner CORNER --schematic` of 2026-12-23, with the sequencer synthesized to single-drive cells and track gated by dposb and dnegb.

| Figure | ss_cold | ff_hot |
|---|---|---|
| bad conversions | 0 of 41 | 0 of 41 |
| worst delay from the falling clock edge of shift to dpos or dneg | 1724 ps | 804 ps |
| conversions whose register took the new decision | 1 of 41 | 6 of 41 |

The last row shows where the decision register's setup window lies. Where the decision arrives too late, the register keeps the previous conversion's decision, so the stage still shifts in exactly one direction, but possibly the wrong one. That can only happen for an input so close to zero that the comparator resolves late, and a wrong direction there keeps every node in range (the swing bench forces 50 mV the wrong way).
