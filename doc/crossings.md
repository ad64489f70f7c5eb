# Crossings of the ranges

The three corners of the sign-off hold process, supply and temperature together. `make crossings` runs each block's shortest bench once more at the crossings that the specification's ranges allow, outside CI, from `crossings/crossings.toml`. Every block is simulated as its schematic there, the core included (it has no estimated wire loads once drawn), so the core gain reads about 0.08 above its extracted value.

## Crossings

| Name | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_low_rc | ss | 1.62 V | -40 C | low |
| ff_hot_low_vdd_high_rc | ff | 1.62 V | 85 C | high |
| sf_cold_low_vdd | sf | 1.62 V | -40 C | typical |
| fs_cold_low_vdd | fs | 1.62 V | -40 C | typical |
| ss_hot_high_vdd | ss | 1.98 V | 85 C | typical |

## Results

Run: `signoff run crossings/kavos.toml -j 3` of 2026-12-23, schematic, 12 minutes. That run ended in SIGNOFF FAIL for two reasons outside its rows. The file then carried the stage's name, so signoff asked it to include the stage's locked limits, and the stage's pending rows applied to it and had nothing under them. The file has since been renamed `crossings/crossings.toml`. Every row below was met.

| Row | Limit | ss_cold_low_rc | ff_hot_low_vdd_high_rc | sf_cold_low_vdd | fs_cold_low_vdd | ss_hot_high_vdd |
|---|---|---|---|---|---|---|
| vcm_switch resistance at 0.9 V (vcm_ron) | at most 1000 ohm | 116.8 | 136.5 | 91.2 | 103.4 | 129.2 |
| least boosted sampler drive (bootstrap) | at least 1.2 V | 1.488 | 1.511 | 1.503 | 1.501 | 1.838 |
| least gap at the switch gates (gaps) | at least 150 ps | 414.6 | 233.4 | 384.8 | 288.3 | 263.1 |
| strongarm resolves 1 mV (offset) | at most 2 ns | 0.958 | 0.462 | 0.921 | 0.775 | 0.471 |
| core gain, each half (core) | 1.80 to 2.00 V/V | 1.942 | 1.952 | 1.951 | 1.945 | 1.945 |
| good conversions (function) | at least 16 | 16 | 16 | 16 | 16 | 16 |

No block stopped working or missed a row at a crossing, so no crossing was added to the sign-off.
