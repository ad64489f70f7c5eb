# Model against transistors: SFDR

The model's 32-point SFDR must lie within 3 dB of the transistors' at every corner (model_sfdr). It does not yet, and the row stays on signoff/pending.

## Attempt 1: r = G vd - D1 S + offset + a3 vd^3

The model bench takes G, offset and a3 from ten DC conversions of its own transistor run (S fixed by the fold), and the model is then HD3-limited. At tt (`signoff sim signoff/kavos.toml model --corner tt`, 2026-12-23, extracted core) it gave a model SFDR of 92.5 dB against 83.2 dB on the transistors, an error of 9.4 dB. The transistors' largest spur is HD2 at -83.2 dBc, which a model with no even-order term cannot make. The DC conversions hold no even-order term to speak of (the two halves' gains agree within 4e-4).

The whole CI run of commit 5c3f2b1 (2026-12-23, extracted core, 8 cores) ran the model bench at every corner:

| Corner | Transistor SFDR | Model SFDR | sfdr_error_db | Model a3 (V/V^3) | sndr_db (model, stretch) |
|---|---|---|---|---|---|
| tt | 83.17 dB | 92.55 dB | 9.38 | 0.000275 | 65.95 |
| ss_cold | 76.78 dB | 86.70 dB | 9.91 | 0.000542 | 66.08 |
| ff_hot | 81.90 dB | 90.17 dB | 8.28 | 0.000359 | 65.86 |

## Cause

The transistor records at reltol = 1e-5 (copies of the sfdr deck of the CI run of 2026-12-23, run by hand) gave 83.0 dB at tt and 76.8 dB at ss_cold, against 83.1 and 77.2 dB at 1e-4, so the spurs are the circuit's and not the solver's. A regression of the ss_cold record's error on candidate terms, for diagnosis only, put most of it on D1' dvd/dt, where D1' is the previous conversion's decision: the sampling instant moves by about 3 ps with the previous shift direction. Because D1' D1 follows the input at twice its frequency, that term makes HD2.

## Attempt 2: the previous decision and the input slope

benches/aperture.sp converts vd = 0 and ramps of +40 and -40 mV/ns through the sample (near the full-scale sine's 47 mV/ns at its zero crossing) under every pair of previous and present forced decisions, twelve conversions after a lead-in. python/kavos/aperture.py fits r = -D1 S + offset + m1 D1' + m2 D1 D1' + (k + k1 D1' + k0 D1) dvd/dt. Run by hand before the model took the terms (`signoff sim signoff/kavos.toml aperture --corner C`, 2026-12-23, extracted core, 176 s of analysis at ss_cold), it gave:

| Corner | k1 (mV per V/ns) | k0 (mV per V/ns) | m1 (mV) | m2 (mV) |
|---|---|---|---|---|
| tt | -2.69 | -0.62 | -0.071 | 0.005 |
| ss_cold | -5.34 | -1.09 | -0.058 | -0.010 |
| ff_hot | -1.78 | -0.53 | -0.083 | 0.020 |

The model bench now runs the aperture deck at its corner and gives these terms to model/kavos.sv, which takes D1' from its own last conversion and dvd/dt from its input over the half nanosecond before the sample. Runs of `signoff sim signoff/kavos.toml model --corner C --samples 0` of 2026-12-23 (extracted core), at ff_hot on a clone of commit a40c11a and at tt on the working tree that was then committed as a40c11a:

| Corner | Transistor SFDR | Model SFDR | sfdr_error_db | Transistor HD2, HD3 | Model HD2, HD3 |
|---|---|---|---|---|---|
| tt | 83.17 dB | 85.07 dB | 1.91 | -83.17, -84.06 dBc | -85.07, -90.89 dBc |
| ff_hot | 81.90 dB | 88.72 dB | 6.83 | -87.71, -81.90 dBc | -89.14, -88.72 dBc |

The model's HD2 now lies within 2 dB of the transistors' at both corners, and tt is met. ss_cold was not run with this attempt. At ff_hot the transistors' largest spur is HD3, which the model's a3 (static, from the DC conversions) puts 6.8 dB too low, so the row is missed there.

## Cause of the dynamic HD3

Each side's sampling instant moves with that side's input. In the differential residue the part of that movement that is odd in the input cancels, and the even part leaves vd^2 dvd/dt, which makes HD3. For diagnosis only, the difference between the ff_hot transistor record of attempt 2 and the model's equation evaluated on the same conversions was regressed on candidate terms, with the linear terms (dvd/dt and the input at the read time) taken up as well. A term k2 vd^2 dvd/dt with k2 = 14.5 mV per V^2 V/ns takes the model's HD3 from -89.0 to -83.5 dBc (transistors -81.9), and at tt k2 = 13.8 takes it from -91.6 to -83.6 dBc (transistors -84.1). No model parameter was taken from that regression.

## Attempt 3: the slope term in vd^2

The aperture deck gains six conversions that pass +0.5 V and -0.5 V at the sample, at rest and on ramps of the same shape as the others (so the feedthrough of the input moving in hold is the same), with D1 the sign of the input. The fit adds g vd + e |vd| + k2 vd^2 dvd/dt, and the model takes k2. The deck runs 997 ns in place of 697 ns.

The fit first took all its terms from the eighteen conversions jointly, without kv and ka. At ff_hot (`signoff sim signoff/kavos.toml model --corner ff_hot --samples 0` on a clone of commit 183e0e9, 2026-12-23) that gave k2 = 21.1 mV per V^2 V/ns, but it moved m1 from -0.083 to -0.022 mV and k0 from -0.53 to -1.83 mV per V/ns, because on the ramps at +/-0.5 V the present decision follows the input and the previous one is the same on every ramp. The model then read 79.25 dB against 81.81 dB on transistors (2.55 dB), with its HD2 at -95.9 dBc against -86.9. With the terms kv vd dvd/dt and ka |dvd/dt| in the fit, m1 and k0 came back to -0.071 mV and -0.55 mV per V/ns. kv and ka were added to the model's ff_hot record in Python (not in the Icarus model) as a check: they put HD2 at -77 dBc, against -86.9 on transistors, so the model leaves them out. That choice was made after this comparison with the ff_hot transistor record. The fits were redone from the saved waves of the aperture and stage decks of the ff_hot and ss_cold runs and of an aperture run at tt, with the model run again in Icarus, before the whole run below (at tt 0.97 dB, with the stage record of attempt 2; at ss_cold 1.32 dB; at ff_hot 1.97 dB).

The CI run of commit 27580b4 on 2026-12-23 under two cores ran the final fit at every corner (extracted core, doc/model.md):

| Corner | Transistor SFDR | Model SFDR | sfdr_error_db | Transistor HD2, HD3 | Model HD2, HD3 |
|---|---|---|---|---|---|
| tt | 83.00 dB | 84.57 dB | 1.58 | -83.13, -83.00 dBc | -84.57, -84.89 dBc |
| ss_cold | 76.95 dB | 78.27 dB | 1.32 | -76.95, -80.96 dBc | -78.27, -90.49 dBc |
| ff_hot | 81.81 dB | 79.83 dB | 1.97 | -86.94, -81.81 dBc | -90.52, -79.83 dBc |

model_sfdr is met at every corner. The model's HD3 at ss_cold lies 9.5 dB below the transistors', where k2 is smallest (6.9 mV per V^2 V/ns); that corner's SFDR is set by HD2 in both. The transistor record at tt moved from 83.17 to 83.00 dB between attempt 2 and this run, whose sine starts with the other sign. Its S moved by 0.05 mV with it, because the second fold conversion is read just after the clock edge that ends hold (doc/notes/residue_read_instant.md).

## After the fingers and the booster mend

The fingers, the joined risers, the booster mend and the end-of-hold order changed the transistors' spectrum, and the model bench refits itself on each run. Runs of `signoff sim signoff/kavos.toml model --corner C --samples 0` of 2026-12-24 on the extracted core:

| Circuit | Corner | Transistor SFDR | Model SFDR | sfdr_error_db | Transistor HD2, HD3 | Model HD2, HD3 | k1 (mV per V/ns) |
|---|---|---|---|---|---|---|---|
| attempt 26 of the booster mend (8acb7c9) | tt | 77.16 dB | 79.27 dB | 2.11 | -77.16, -78.51 dBc | -79.27, -80.93 dBc | 4.33 |
| attempt 26 of the booster mend (8acb7c9) | ss_cold | 72.62 dB | 73.28 dB | 0.67 | -72.62, -82.82 dBc | -73.28, -87.36 dBc | 7.53 |
| attempt 26 of the booster mend (8acb7c9) | ff_hot | 77.53 dB | 81.54 dB | 4.02 | | -81.54 dBc (HD3) | 2.60 |
| attempt 29, as committed (9547f85) | tt | 76.53 dB | 79.03 dB | 2.50 | | | |
| attempt 29, as committed (9547f85) | ss_cold | 72.36 dB | 75.82 dB | 3.46 | -72.36, -86.25 dBc | -75.82, -91.31 dBc | 6.06 |
| attempt 29, as committed (9547f85) | ff_hot | 81.03 dB | 81.68 dB | 0.65 | | | |

With the sampler's 3 um XM3 the transistors' HD3 at ff_hot came from the turn-off fight of XM3 and XM5 (doc/notes/booster_overstress.md), which neither the DC curvature nor the aperture deck's slope terms carry, and the model missed by 4.02 dB. With XM3 back at 1 um the model follows at ff_hot, but at ss_cold the SFDR of both is set by HD2, which the previous decision's slope term k1 makes, and the model's HD2 lies 3.5 dB below the transistors'. Between the two circuits the transistors' HD2 at ss_cold moved by 0.26 dB while the fitted k1 moved from 7.53 to 6.06 mV per V/ns, which is the aperture deck's limited resolution of k1 (the design review's finding 30), not a change of the circuit. model_sfdr is back on signoff/pending with its best figure. Steeper or repeated ramps in the aperture deck, with k1's standard error printed, and bottom-plate sampling, which is to remove k1 itself, come with the next change of the core.

## Resolving k1

The aperture deck was reworked so that it can judge a k1 of 1 mV per V/ns (doc/model.md describes it): ramps of 80 mV/ns in place of 40, each pair of decisions met twice on each slope, and a level of +/-0.7 V before a third of the ramps, so that the previous input is no longer always near zero. The fit gains mp vd' and kp vd' dvd/dt, and every term comes with its standard error. Both decks were run with `signoff sim signoff/kavos.toml aperture --corner ss_cold --samples 0` on 2026-12-24 on the extracted core of commit caba746 (the circuit is unchanged since), and fitted with python/kavos/aperture.py (the earlier deck with its own twelve terms):

| Term | Earlier deck | Reworked deck |
|---|---|---|
| S (mV) | 655.831 ± 0.009 | 655.938 ± 0.011 |
| offset (mV) | 12.021 ± 0.014 | 11.929 ± 0.043 |
| m1 (mV) | -0.047 ± 0.008 | -0.026 ± 0.013 |
| m2 (mV) | -0.014 ± 0.007 | -0.008 ± 0.009 |
| k (mV per V/ns) | -2093.18 ± 0.27 | -2126.47 ± 0.14 |
| k1 (mV per V/ns) | 6.06 ± 0.27 | 6.20 ± 0.16 |
| k0 (mV per V/ns) | -0.09 ± 0.27 | -0.22 ± 0.14 |
| g (V/V) | 1.885336 ± 0.000031 | 1.885534 ± 0.000028 |
| e (mV/V) | -0.014 ± 0.033 | 0.070 ± 0.033 |
| k2 (mV per V^2 V/ns) | 3.54 ± 2.15 | -0.48 ± 0.58 |
| kv (mV per V V/ns) | -5.26 ± 0.94 | -3.52 ± 0.40 |
| ka (mV per V/ns) | 1.70 ± 0.41 | 1.60 ± 0.51 |
| mp (mV/V) | | 0.142 ± 0.029 |
| kp (mV per V V/ns) | | 1.34 ± 0.36 |
| residuals (uV rms) | 30.6, 6 degrees of freedom | 43.5, 10 degrees of freedom |
| analysis CPU time, Newton iterations | 329 s, 106,499 | 475 s, 168,504 |

k1 is resolved to 0.16 mV per V/ns, within the 0.3 that the 1 mV per V/ns target needs. mp and kp stand 4.9 and 3.7 standard errors from zero, and without them the residuals were 89 uV rms. Part of the earlier deck's residuals comes from the scatter of its sampling instants, 0.21 ps rms over its ramps of 40 mV/ns, which is 16 uV rms of residue. Its ramps start right after the step back and run 17 ns to the sample, which probably leaves the same solver step history on every ramp, so its 0.25 ns timestep was good enough. The reworked deck's ramps start 6 ns before the sample. With a 0.25 ns timestep its sampling instant moved by up to 15 ps between ramps, with 0.1 ns by up to 3.6 ps (first ten conversions, run by hand), and with 50 ps by 0.07 ps. The transient is 1.30 times as long, but the 50 ps timestep makes the run cost 1.45 times the analysis time and 1.58 times the Newton iterations. The other corners were not run with the reworked deck.

## After bottom-plate sampling

Bottom-plate sampling and the refresh of R1 and R2 (doc/notes/sampling_instant_refresh.md) took k1 to within 1 mV per V/ns, and the aperture deck now takes at most 20 ps a step (doc/notes/solver_step_jitter.md). The model bench at ss_cold (`signoff sim signoff/kavos.toml model --corner ss_cold --samples 0 -j 1`, 2026-12-24, extracted core, with its aperture and stage decks at 20 ps a step) gave k1 = 0.34 +/- 0.05 and k2 = 0.89 +/- 0.21 mV per V^2 V/ns, a3 = -0.00028, and SFDR 92.19 dB from the model against 81.46 dB on transistors (HD3 -92.2 against -81.5 dBc): sfdr_error_db = 10.73. The CI run of 10cddd3 (stage deck at 250 ps, aperture deck at 50 ps) gave 11.53 dB there, and 2.05 at tt and 0.03 at ff_hot. The CI run of 3fdb208 on six cores (stage deck at 250 ps, aperture deck at 20 ps) gave 16.97 dB at ss_cold (model 94.34 against transistors 77.37 dB, model a3 -0.00022), 2.22 at tt and 0.06 at ff_hot. What is now missing at ss_cold is HD3. The static cubic gives about -92 dBc and k2 about -107 dBc at the sine's amplitude and slope, so the transistors' HD3 comes from a term that neither the DC conversions nor the aperture deck's ramps show; a term in the input's curvature (d2vd/dt2, zero on a ramp), through the input-dependent on-resistance of S1 and S2, is one that the decks cannot see. This was not pursued further here, so model_sfdr stays on signoff/pending.
