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
