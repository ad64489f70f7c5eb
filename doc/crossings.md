# Crossings of the ranges

The three corners of the sign-off hold process, supply and temperature together. `make crossings` runs each block's shortest bench once more at the crossings that the specification's ranges allow, outside CI, from `crossings/crossings.toml`. Every block is simulated as its schematic there, the core included (it has no estimated wire loads once drawn), so the core gain reads about 0.08 above its extracted value. The standard cells are extracted from the kit's layouts, as in the sign-off, since 2026-12-25. The results below were taken before that, with the kit's plain cell netlists and the circuit before the power mend of doc/notes/standard_cell_power.md, and `make crossings` has not been run on the committed cells.

## Crossings

| Name | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_low_rc | ss | 1.62 V | -40 C | low |
| ff_hot_low_vdd_high_rc | ff | 1.62 V | 85 C | high |
| sf_cold_low_vdd | sf | 1.62 V | -40 C | typical |
| fs_cold_low_vdd | fs | 1.62 V | -40 C | typical |
| ss_hot_high_vdd | ss | 1.98 V | 85 C | typical |

## Results

Run: `make crossings` (`signoff run crossings/crossings.toml`) of 2026-12-23, schematic, after the Johnson-counter sequencer, the NAND complement enables of the phase generator and `rshunt` in the stage decks; it ended in SIGNOFF PASS with 6 of 6 rows met, 354 s for the spec check. An earlier run of the same file on 2026-12-23, before those changes, also met every row (least gap 414.6, 233.4, 384.8, 288.3 and 263.1 ps, in the order of the table).

| Row | Limit | ss_cold_low_rc | ff_hot_low_vdd_high_rc | sf_cold_low_vdd | fs_cold_low_vdd | ss_hot_high_vdd |
|---|---|---|---|---|---|---|
| vcm_switch resistance at 0.9 V (vcm_ron) | at most 1000 ohm | 116.8 | 136.5 | 91.1 | 103.4 | 129.2 |
| least boosted sampler drive (bootstrap) | at least 1.2 V | 1.488 | 1.511 | 1.503 | 1.501 | 1.838 |
| least gap at the switch gates (gaps) | at least 150 ps | 360.6 | 211.5 | 278.3 | 246.9 | 231.6 |
| largest gap at the switch gates (gaps, printed) | plan: at most 500 ps at the slow corner | 492.4 | 322.5 | 464.8 | 386.2 | 308.4 |
| strongarm resolves 1 mV (offset) | at most 2 ns | 0.958 | 0.462 | 0.921 | 0.775 | 0.471 |
| core gain, each half (core) | 1.80 to 2.00 V/V | 1.942 | 1.952 | 1.951 | 1.945 | 1.945 |
| good conversions (function) | at least 16 | 16 | 16 | 16 | 16 | 16 |

No block stopped working or missed a row at a crossing, so no crossing was added to the sign-off. The largest gap is printed by the gaps bench and is not a row of the file; R1's gate stood at 2.43 to 2.78 V before the first stack at every crossing.

## Bottom-plate sampling

`make crossings` was run on 2026-12-24 on the circuit with bottom-plate sampling and the refresh of R1 and R2 but before their re-close after the sample. It ended in SIGNOFF FAIL: function converted 14 of 16 at ss_cold_low_rc, fs_cold_low_vdd and sf_cold_low_vdd, because the comparator, whose inputs the samplers' turn-off pulled down by 0.35 V while B1 and B2 floated, decided +0.02 and +0.1 V as negative. The other rows of that run were met. With the re-close and the strobe after it, `signoff sim crossings/crossings.toml function --corner C --samples 0` converted 16 of 16 at all five crossings with four strobe buffers, and at ss_cold_low_rc and fs_cold_low_vdd with the eight that are committed. The whole file was then run again on the committed circuit (below).

## The committed circuit

Run: `make crossings` (`signoff run crossings/crossings.toml`) of 2026-12-24, schematic, on commit 18df94d (bottom-plate sampling, the refresh of R1 and R2, their re-close after the sample and the 35 um samplers), under `taskset -c 2-7` while a whole `.ci/run` ran on two other cores. It ended in SIGNOFF PASS with 6 of 6 rows met, 455 s for the spec check.

| Row | Limit | ss_cold_low_rc | ff_hot_low_vdd_high_rc | sf_cold_low_vdd | fs_cold_low_vdd | ss_hot_high_vdd |
|---|---|---|---|---|---|---|
| vcm_switch resistance at 0.9 V (vcm_ron) | at most 1000 ohm | 118.0 | 128.2 | 98.9 | 110.9 | 128.7 |
| least boosted sampler drive (bootstrap) | at least 1.2 V | 1.484 | 1.505 | 1.495 | 1.498 | 1.834 |
| least gap at the switch gates (gaps) | at least 150 ps | 327.4 | 218.4 | 249.5 | 256.9 | 201.3 |
| largest gap at the switch gates (gaps, printed) | plan: at most 500 ps at the slow corner | 1491.5 | 899.9 | 1239.9 | 1107.2 | 947.9 |
| strongarm resolves 1 mV (offset) | at most 2 ns | 0.958 | 0.462 | 0.921 | 0.775 | 0.471 |
| core gain, each half (core) | 1.80 to 2.00 V/V | 1.943 | 1.952 | 1.951 | 1.945 | 1.945 |
| good conversions (function) | at least 16 | 16 | 16 | 16 | 16 | 16 |

At every crossing the largest gap is the strobe's (gap_trk_strobe_ps), which waits for R1's phase and eight buffers after the re-close, and the re-close of R1 and R2 itself (gap_trk_ref_ps) reaches 635 ps at ss_cold_low_rc; both are longer than the plan's 500 ps on purpose (doc/blocks.md, nonoverlap).
