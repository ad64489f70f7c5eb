# CPU time

Each bench runs as one single-thread ngspice process. The table gives the time from the deck being written to the end of its log for each stage bench at ss_cold, read by `make cpu` (scripts/cpu_table.py) from the whole `signoff run signoff/kavos.toml` of 2026-12-22, which ran 8 to 9 runs at once on 8 cores. These are wall seconds of a single-thread run on a loaded machine, so they are an upper bound on its CPU time. That run used KLU for every deck.

| Bench | Run folder | Seconds at ss_cold |
|---|---|---|
| function | ss_cold | 930 |
| transfer | ss_cold | 795 |
| sfdr | ngspice did not finish in build/signoff/kavos/spec/sfdr/ss_cold | not measured |
| settle | ss_cold | 421 |
| noise | ngspice did not finish in build/signoff/kavos/spec/noise/ss_cold_temp_85 | not measured |
| offset | no run at this corner | not measured |
| swing | ss_cold | 187 |

The sfdr runs did not finish within their time-out of 60 minutes (20 minutes, patience 3) at any corner or sample, and the noise runs stopped at once because .noise cannot run with KLU (now fixed, see doc/notes/klu_noise.md). The offset bench runs only at tt, in 40 mismatch samples. A 250 ns stretch of the function deck at tt took 139 s with KLU and 194 s without it, with three runs at once.

The whole run took 44 minutes (17:05 to 17:49) and ended in SIGNOFF FAIL, with the sfdr runs cut off by their time-out. No whole `.ci/run` on a clean clone has finished yet, so the CI time against the 30 minute aim is not known.
