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

## Not yet recorded

The race bench (sequencer and nonoverlap, sign edge stepped across the clock edge in 10 ps steps) ran out of its time-out at ss_cold and has no count yet, and it has not been run at ff_hot. The gaps bench of the nonoverlap has not been run at ff_hot and ss_cold. Both stand on signoff/pending.
