# The solver's largest step moved the sampling instant

## Failure

On the committed bottom-plate circuit, the aperture deck at ss_cold (extracted core) gave k1 = -0.60 +/- 1.24 mV per V/ns, and the fit left 0.34 mV of residuals against 18 uV on an earlier circuit (doc/notes/sampling_instant_refresh.md, attempt 12). The same deck with more nodes saved, run outside signoff without its .spiceinit, gave k1 = 3.02 +/- 1.12: the figure moved by four of its own standard errors between two runs of one circuit.

## Cause

The largest timestep. In the deck's record the fall of track, which the analysis takes as each conversion's sample time, lies between 76 and 100 ps past a whole nanosecond, although the conversions start 50 ns apart on a clock that nothing in the circuit moves: it wanders by up to 24 ps from one conversion to the next. The residuals were largest on the ramps (0.2 to 0.6 mV) and smallest on the levels at rest, which is what a sampling instant that wanders by a picosecond or two at 160 mV/ns of residue slope gives. The sfdr bench's record, with its largest step of 250 ps, showed the same: the fall of track moved by up to 16 ps at ss_cold.

Runs of 2026-12-24 on the extracted core, one thread each; the aperture runs are at ss_cold, copies of the run folder of signoff's run with its .spiceinit. Time is the analysis time that ngspice printed, on a machine running other simulations:

| Deck | Largest step | reltol | k1 (mV per V/ns) | Fit residuals | Spread of the sample times | Time |
|---|---|---|---|---|---|---|
| aperture | 50 ps | 1e-4 | -0.60 +/- 1.24 | 0.34 mV | 24 ps | 935 s |
| aperture | 50 ps | 1e-5 | 0.17 +/- 0.05 | 14 uV | not read | 1563 s |
| aperture | 20 ps | 1e-4 | 0.34 +/- 0.05 | 15 uV | 0.1 ps | 1077 s |

| Deck | Largest step | Corner | SFDR (dB) | HD2 (dBc) | HD3 (dBc) | Spread of the sample times | Newton iterations | Time |
|---|---|---|---|---|---|---|---|---|
| sfdr | 250 ps (the CI run of 10cddd3, 8 cores) | tt | 86.63 | -94.7 | -86.6 | 2.3 ps | 246,938 | 1060 s |
| sfdr | 20 ps | tt | 85.32 | -90.8 | -85.3 | 0.2 ps | 418,243 | 1397 s |
| sfdr | 250 ps (the same CI run) | ss_cold | 78.35 | -81.1 | -78.4 | 16 ps | 264,552 | 1055 s |
| sfdr | 50 ps | ss_cold | 76.65 | -83.5 | -76.6 | 22 ps | 298,587 | 1029 s |
| sfdr | 20 ps | ss_cold | 78.40 | -86.6 | -78.4 | 0.05 ps | 405,133 | 1409 s |
| sfdr | 250 ps (the same CI run) | ff_hot | 82.13 | -92.9 | -82.1 | 1.2 ps | 224,662 | 918 s |
| sfdr | 20 ps | ff_hot | 85.30 | -99.1 | -85.3 | 0.1 ps | 418,406 | 1460 s |

The 20 ps sfdr runs at tt and ff_hot are `signoff sim signoff/kavos.toml sfdr --corner C --samples 0 -j 1` on a working tree whose sfdr deck took at most 20 ps a step; the rest are copies of signoff's run folders run by hand. A copy of the aperture deck at ss_cold that kept the 50 ps step and added a breakpoint every 80 ps for 2.3 ns from each clock edge that ends track (a dummy PWL source) cut the residuals only to 0.21 mV (k1 = 0.43 +/- 0.76), with the sample times still spread by 8 ps, so the wander is not made in that window alone.

## Fix

The aperture deck takes at most 20 ps a step, for 36 % more Newton iterations (192,593 to 262,891 at ss_cold). In the model bench at ss_cold (`signoff sim signoff/kavos.toml model --corner ss_cold --samples 0 -j 1`, 2026-12-24, extracted core) it gives k1 = 0.34 +/- 0.05 mV per V/ns with 15 uV of residuals. k1 at 20 ps and at reltol 1e-5 differ by 0.17 mV per V/ns, three of their standard errors, so that much of k1 may still be the solver's; both are within the 1 mV per V/ns limit.

The sfdr deck and the model bench's stage deck keep their largest step of 250 ps. At 20 ps they take 1.6 to 1.9 times the Newton iterations, and those two decks are most of the CPU time of a whole CI run, which must finish within 100 minutes on two cores. Their HD2 and HD3 near -80 dBc therefore carry the solver's error: at 20 ps HD3 at ss_cold is the same (-78.4 dBc) and is the circuit's, HD2 at ss_cold is 5.5 dB lower (-86.6 against -81.1 dBc), HD3 at ff_hot 3.2 dB lower (-85.3 against -82.1 dBc), and HD3 at tt 1.3 dB higher (-85.3 against -86.6 dBc). The sfdr rows' limit is 62 dB, which the error does not reach.
