# CPU time

Each bench runs as one single-thread ngspice process, and every stage deck prints its own analysis CPU time with `rusage time`. `make cpu` (scripts/cpu_table.py) reads that figure from every run folder of a whole `signoff run signoff/kavos.toml` and sums it.

## Where the time goes

A stage deck holds about 990 MOSFETs at drive 2: 576 in the synthesized sequencer, 182 in the phase generator, 148 in the core and 27 in each strongarm. ngspice evaluates every device at every Newton iteration, and that load is 72 to 77 % of the analysis time, so the cost of an iteration follows the device count and the logic carries more than half of every run. The timestep is set by edges: every 100 ps edge costs about 14 timepoints, and the whole stage, the logic alone and the core alone need nearly the same grid (7735, 7548 and 6624 accepted timepoints in 400 ns at tt). These figures come from copies of the sfdr deck with `rusage all` at every clock period, run by hand with one thread on 2026-12-23 on the schematic core. The scripts of that study were not committed.

At ss_cold a timepoint took 9.7 Newton iterations against 4.2 at tt when the deck started at full supply, and the three decide periods that held about 700 timepoints each were at vd = -0.30, -0.18 and -0.43 V, none near zero. A decide period at vd = 0, forced through cal_en, holds as many timepoints as any other.

## Cuts

| Cut | Effect | Figures moved |
|---|---|---|
| Every stage deck ramps its supply from 0 V | sfdr at ss_cold, 2 us: 1687 s to 701 s of CPU (579,668 to 260,384 Newton iterations); no change at tt | residues from the third conversion on moved by at most 0.024 mV at tt and 0.010 mV at ss_cold; the first conversion is the one that the reset fix mends |
| Sequencer synthesized to single-drive cells | gates alone at drive 1: 1.19 times faster at tt, 1.35 at ss_cold; every cell at drive 1: 1.27 and 1.46 times | the sample instant moves by up to 26 ps, so the sine residues move; G and S are measured in the same run, and the rows were run again after the change |

Solver settings that coarsen the grid were tried on a 400 ns window at tt and rejected, because each moved a residue by more than the 0.02 mV that S needs: trtol = 20 (1.12 mV), chgtol = 1e-13 (4.57 mV), tmax = 1 ns (0.076 mV), gear (0.106 mV), vntol = 1e-5 (0.121 mV) and bypass (0.121 mV). abstol = 1e-10, itl4 = 30 and running without KLU gave no gain.

## Tolerance of the sfdr deck

S must move by less than 0.02 mV when reltol is tightened tenfold. The sfdr deck of the signoff run, on the extracted core, was run by hand up to the end of the two conversions at vd = 0 (350 ns), once at reltol = 1e-4 and once at 1e-5, at tt and at ff_hot, on 2026-12-23 with the sequencer at drive 2.

| Corner | S at reltol = 1e-4 | S at reltol = 1e-5 | Difference | CPU seconds |
|---|---|---|---|---|
| tt | 633.3899 mV | 633.3944 mV | 0.0045 mV | 160, 395 |
| ff_hot | 616.7010 mV | 616.7091 mV | 0.0081 mV | 248, 509 |

S at 1e-4 equals the S of the whole sfdr run at the same corner to the last printed digit, so reltol = 1e-4 stays.

## Whole runs

These are the analysis CPU seconds of the runs of `signoff sim signoff/kavos.toml sfdr -j 4` and `signoff sim signoff/kavos.toml function transfer swing settle -j 3` of 2026-12-23 on the extracted core, after the last change to the sequencer, read with `python3 scripts/cpu_table.py --runs FOLDER`.

| Bench | tt | ss_cold | ff_hot | Mismatch samples at tt |
|---|---|---|---|---|
| sfdr | 554 | 930 | 1400 | 552, 511, 1229, 1165, 530 |
| function | 238 | 267 | 215 | |
| transfer | 223 | 229 | 229 | |
| settle | | 126 | | |
| swing | 64 | 63 | 61 | |

The eight sfdr runs took 115 CPU-minutes and 35 minutes of wall time with four at once, and the ten short runs 29 CPU-minutes. Why ff_hot and two of the mismatch samples take twice as long as tt was not found. The sfdr bench's time-out is 45 minutes, because ff_hot took 23 minutes of CPU while seven other runs shared the machine.

## The whole run of CI

`.ci/run` was run twice on a clean clone with an empty HOME, on 8 cores, on 2026-12-23. The first run (commit e8c3681, 2142 s of wall time, 193 CPU-minutes) ended in SIGNOFF FAIL because the planted fault shift_swapped still patched the schematic of kavos_core, which the stage no longer simulates once the core is drawn. The fault was then moved to the phase generator, which the stage still simulates as a schematic.

The second run (commit 54935ec) passed: `signoff run signoff/kavos.toml` ended in SIGNOFF OPEN with only the rows of `signoff/pending` open, and `signoff run signoff/kavos_core.toml` in SIGNOFF PASS. It took 2379 s of wall time and 11483 s of user CPU (191 CPU-minutes, rusage of the whole `.ci/run`, installs, unit tests, both configurations and both faults included). Another sign-off run of the project was still running on the same machine for its first 20 minutes.

Each stage run's analysis CPU time in the second run, read by `python3 scripts/cpu_table.py --runs build/signoff/kavos/spec`:

| Bench | Run | CPU seconds |
|---|---|---|
| function | ff_hot | 337 |
| function | ss_cold | 406 |
| function | tt | 360 |
| transfer | ff_hot | 285 |
| transfer | ss_cold | 359 |
| transfer | tt | 331 |
| sfdr | ff_hot | 1874 |
| sfdr | ss_cold | 1416 |
| sfdr | tt | 939 |
| sfdr | tt_sample_1 | 856 |
| sfdr | tt_sample_2 | 840 |
| sfdr | tt_sample_3 | 1710 |
| sfdr | tt_sample_4 | 1589 |
| sfdr | tt_sample_5 | 813 |
| settle | ss_cold | 149 |
| noise | ff_hot_temp_85 | 15 |
| noise | ss_cold_temp_85 | 15 |
| noise | tt_temp_85 | 16 |
| offset | tt_sample_1 | 11 |
| offset | tt_sample_10 | 11 |
| offset | tt_sample_11 | 13 |
| offset | tt_sample_12 | 12 |
| offset | tt_sample_13 | 11 |
| offset | tt_sample_14 | 12 |
| offset | tt_sample_15 | 11 |
| offset | tt_sample_16 | 11 |
| offset | tt_sample_17 | 11 |
| offset | tt_sample_18 | 11 |
| offset | tt_sample_19 | 12 |
| offset | tt_sample_2 | 12 |
| offset | tt_sample_20 | 11 |
| offset | tt_sample_21 | 11 |
| offset | tt_sample_22 | 11 |
| offset | tt_sample_23 | 11 |
| offset | tt_sample_24 | 11 |
| offset | tt_sample_25 | 11 |
| offset | tt_sample_26 | 12 |
| offset | tt_sample_27 | 11 |
| offset | tt_sample_28 | 11 |
| offset | tt_sample_29 | 11 |
| offset | tt_sample_3 | 11 |
| offset | tt_sample_30 | 12 |
| offset | tt_sample_31 | 11 |
| offset | tt_sample_32 | 12 |
| offset | tt_sample_33 | 11 |
| offset | tt_sample_34 | 11 |
| offset | tt_sample_35 | 11 |
| offset | tt_sample_36 | 11 |
| offset | tt_sample_37 | 11 |
| offset | tt_sample_38 | 11 |
| offset | tt_sample_39 | 12 |
| offset | tt_sample_4 | 11 |
| offset | tt_sample_40 | 11 |
| offset | tt_sample_5 | 12 |
| offset | tt_sample_6 | 11 |
| offset | tt_sample_7 | 11 |
| offset | tt_sample_8 | 11 |
| offset | tt_sample_9 | 12 |
| swing | ff_hot | 67 |
| swing | ss_cold | 76 |
| swing | tt | 66 |
| all | 61 of 61 runs measured | 12967 |

The runs' own analysis times add up to 12967 s (216 CPU-minutes), more than the 191 CPU-minutes that `/usr/bin/time` gave for the whole `.ci/run`, so that figure did not count every child process. Either way the run is over the 150 CPU-minutes that this stage may take before the model is added, and over the 190 of a whole run on 2 cores. The eight sfdr runs took 167 CPU-minutes of it, about 45 % more than when four ran at once with nothing else on the machine; why was not measured. This stands on `signoff/pending` as `cpu_budget`.
