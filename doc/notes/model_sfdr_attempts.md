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

## Attempt 2, measured but not yet in the model

benches/aperture.sp converts vd = 0 and ramps of +40 and -40 mV/ns through the sample (near the full-scale sine's 47 mV/ns at its zero crossing) under every pair of previous and present forced decisions, twelve conversions after a lead-in. python/kavos/aperture.py fits r = -D1 S + offset + m1 D1' + m2 D1 D1' + (k + k1 D1' + k0 D1) dvd/dt. The runs (`signoff sim signoff/kavos.toml aperture --corner C`, 2026-12-23, extracted core, 176 s of analysis at ss_cold) gave:

| Corner | k1 (mV per V/ns) | k0 (mV per V/ns) | m1 (mV) | m2 (mV) |
|---|---|---|---|---|
| tt | -2.69 | -0.62 | -0.071 | 0.005 |
| ss_cold | -5.34 | -1.09 | -0.058 | -0.010 |
| ff_hot | -1.78 | -0.53 | -0.083 | 0.020 |

The fit leaves at most 0.042 mV at ss_cold. A Python estimate of the model with these terms added (not the Icarus model, and not run by the model bench) gives 85.1 dB at tt (transistors 83.2) and 78.9 dB at ss_cold with the a3 of the transfer bench (transistors 77.2), both within 3 dB, against 92.6 and 84.3 dB without them.

## Next

Add D1' and the input slope to model/kavos.sv with these four parameters, run benches/aperture.sp from the model bench at each corner, and record the model bench's figures at all three corners as attempt 2.
