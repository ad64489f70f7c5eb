# Real-number model

`model/kavos.sv` (module `kavos_model`) models the stage and its sign comparator around the sequencer RTL of `rtl/sequencer.sv`. The comparator decides when track falls, the sequencer registers the decision as D1, and on the rise of stack the residue becomes

r = G vd - D1 S + offset + a3 vd^3 + m1 D1' + m2 D1 D1' + (k + k1 D1' + k0 D1 + k2 vd^2) dvd/dt + n

where vd is the input held when track fell, dvd/dt its slope over the half nanosecond before (V/ns), D1' the previous conversion's D1 (0 after reset) and n a normal sample of rms NOISE drawn once a conversion. The terms in D1' and dvd/dt belong to the sampling instant. D1' moves it by a few picoseconds, and because D1' D1 follows the input at twice its frequency, k1 makes HD2. The instant also moves with the square of the input on each side, which leaves k2 vd^2 dvd/dt in the differential residue and makes HD3. The outputs are outp, outn = VCM +/- r/2. During track they follow the input at unity gain, as S1 makes the transistor stage do, and sign and ready come from the sequencer.

| Parameter | Meaning | Taken from |
|---|---|---|
| GAIN | G, V/V | least squares over the DC conversions, with S from the fold |
| SHIFT | S - m1, V | the fold: vd = 0 converted once with D1 forced to +1 and once to -1, S = (r(-1) - r(+1))/2 |
| OFFSET | residue offset + m2, V | least squares, with G and a3 |
| CUBIC | a3, V/V^3 | least squares, with G and offset |
| COMPARATOR_OFFSET | input at which the decision flips, V | `benches/offset.sp` on the strongarm alone, at nominal mismatch |
| PREVIOUS, PAIR | m1 and m2, V | `benches/aperture.sp`, least squares below |
| APERTURE, APERTURE_PREVIOUS, APERTURE_PRESENT | k, k1 and k0, V per V/ns | `benches/aperture.sp` |
| APERTURE_SQUARE | k2, V per V^2 V/ns | `benches/aperture.sp` |
| NOISE | rms of the residue noise, V | the square root of kT/C of C1, C2 and CX plus the hold noise of the worse shift direction, as the noise bench sums them |
| VCM | output common mode, V | 0.9 |
| SEED | seed of the noise | 1 |

`model/kavos_bench.sv` (top `kavos_bench`) drives the model with the clock, reset and input timing of the stage decks. It reads `stimulus.txt` (a header line with the sine's start, amplitude, frequency and the number of conversions, then the DC and calibration segments) and writes one line a conversion to `conversions.txt`. The parameters are passed with `-P` on the top.

## The model bench

The `model` bench in `signoff/kavos.toml` runs `python3 python/model_bench.py` once a corner. In its run folder it runs three decks on the simulated netlist (the extracted core and standard cells, and the comparator's and the phase generator's own transistors as schematics):

| Folder | Deck | Result |
|---|---|---|
| stage | `benches/model.sp`, the whole stage as in the sfdr deck | the conversions below |
| offset | `benches/offset.sp`, with the run's kit and netlist in place of its include | comparator offset |
| noise | `benches/noise.sp`, written as the noise bench writes it | residue noise |
| aperture | `benches/aperture.sp`, with the run's kit and netlist in place of its cell includes | m1, m2, k, k1, k0 and k2, and the standard errors of k, k1 and k0 |

Every conversion of the aperture deck has its decision forced through cal_en. After a lead-in come eight groups of three conversions: one at vd = +0.7 or -0.7 V (0.35 V a side) with D1 the sign of its input, then two that pass vd = 0 on a ramp of +80 or -80 mV/ns, 1.7 times the full-scale sine's slope at its zero crossing. Each pair of previous and present decision thus meets each slope twice at vd = 0, once after a level and once after vd = 0, so the previous input is spread over the range. Each level is converted at rest and on both slopes. Every ramp starts 6 ns before the sample and stops 5 ns after it, so what remains of its start and the feedthrough of the input moving in hold are the same on every ramp, and neither side leaves 0.59 V. The deck runs 1297 ns with a largest timestep of 20 ps. At 250 ps the solver's step history moved the sampling instant by up to 15 ps from one ramp to the next, which put up to 1.6 mV on the residue, and at 50 ps the fall of track still wandered by up to 24 ps at ss_cold on the bottom-plate circuit, which left 0.34 mV of residuals and k1's standard error at 1.24 mV per V/ns (doc/notes/solver_step_jitter.md). python/kavos/aperture.py fits

r = -D1 S + offset + m1 D1' + m2 D1 D1' + (k + k1 D1' + k0 D1) dvd/dt + g vd + e |vd| + (k2 vd^2 + kv vd) dvd/dt + ka |dvd/dt| + (mp + kp dvd/dt) vd'

to the 24 conversions after the lead-in, where vd' is the previous conversion's input and dvd/dt is taken from the source over a nanosecond about each sample. Each term comes with its standard error, sigma^2 (X^T X)^-1 with sigma^2 the residual sum of squares over the 10 degrees of freedom. The fit refuses a record with fewer than 8 degrees of freedom, one in which a pair of decisions meets a slope at vd = 0 fewer than twice, one without a level on each side at rest and on both slopes, and a singular design. The model keeps m1, m2, k, k1, k0 and k2. After a level D1' is the level's sign, so a residue that remembers the previous input would pass to m1 and k1 without mp and kp. On the level ramps D1 follows the input, so without kv and ka their terms in vd dvd/dt and |dvd/dt| would pass to k0 and m1. The model leaves mp, kp, kv and ka out. Added to the model's record at ff_hot in a Python check (not in the Icarus model), kv and ka put HD2 at -77 dBc, against -86.9 dBc on transistors, so they are taken to belong to the ramps that go on moving after the sample, not to the sampling instant. That choice was made after the comparison with the ff_hot transistor record, on the earlier deck with ramps of 40 mV/ns. Its G, S, offset and a3 come from the stage deck. Every DC and fold conversion of the stage deck follows one of the other sign, where m1 D1' + m2 D1 D1' reads as -m1 D1 - m2, so the model's SHIFT and OFFSET are the fold's S less m1 and the fitted offset plus m2. The stage record then gives the model's own fit back.

The stage deck converts, in order:

| Conversions | Input vd | Use |
|---|---|---|
| 2 | +0.5, -0.5 V | warm-up, left out |
| 8 | +0.1875, -0.75, +0.5625, -0.375, +0.375, -0.5625, +0.75, -0.1875 V | G, offset and a3 |
| 2 | 0, D1 forced to +1 then -1 through cal_en | S |
| 1 | the sine's first sample | lead-in, left out |
| 32 | 0.8 V sine at 9.375 MHz, 15 cycles | transistor SFDR |

The first conversions after reset read up to 0.5 mV off in the direction of D1, which is why two are left out. The DC magnitudes run in an order that reads the same backwards, so that a slow drift does not correlate with |vd| and leak into a3. With the magnitudes in rising order, the first trial gave a3 = -0.0024 at tt.

The model then runs in Icarus on the same record with its noise off. The bench checks that the model's own DC conversions and fold give its parameters back to one part in 1e6, which catches a parameter that did not reach it, and measures both 32-point records as the sfdr bench does: G from the slopes of the DC halves, S from the fold, and the spectrum of (r + D1 S)/G. Last, the model converts a coherent 1024-point record (479 cycles, 9.355 MHz, 0.8 V) with its noise on. An ideal 10-bit quantizer spans +/-0.9 V of residue, which holds the largest residue G 0.8 - S (0.86 V at tt, 0.87 V at ff_hot), and the input is rebuilt as vd = (V(code) + D1 S)/G with the model's G and S.

| Figure | Meaning |
|---|---|
| model_gain, model_shift_v, model_offset_mv, model_a3 | the model's G, S, offset and a3 |
| comparator_offset_mv, noise_rms_mv | the model's comparator offset and residue noise |
| model_sfdr_db, model_hd3_dbc | the model's 32-point record, noise off |
| model_m1_mv, model_m2_mv, model_k_mv_ns, model_k1_mv_ns, model_k0_mv_ns, model_k2_mv_ns | the model's terms from the aperture deck, in mV, mV per V/ns and mV per V^2 V/ns |
| model_k_se_mv_ns, model_k1_se_mv_ns, model_k0_se_mv_ns | the standard errors of k, k1 and k0 from the aperture fit, in mV per V/ns |
| model_hd2_dbc | the model's 32-point record, noise off |
| transistor_sfdr_db, transistor_hd2_dbc, transistor_hd3_dbc | the stage deck's 32-point record |
| sfdr_error_db | \|model_sfdr_db - transistor_sfdr_db\|, row model_sfdr (at most 3 dB) |
| sndr_db | the model's 1024-point record after the quantizer, row model_sndr (stretch, at least 60 dB) |

The rebuilt records are written to `model_32.txt`, `transistor_32.txt` and `model_1024.txt` in the run folder, one value a line after a header line, for the datasheet's spectra.

Run the bench at one corner:

```
signoff sim signoff/kavos.toml model --corner tt --out build/model_tt
```

With `KAVOS_MODEL_PART=characterise` in the environment (or `--part characterise`), the stage deck stops after the fold and the bench prints the model's figures but no transistor SFDR. The offset, noise and aperture decks run as in the whole bench, and the stage deck's 33 conversions of the sine record are left out.

## Results

From `signoff sim signoff/kavos.toml model --samples 0 -j 3` of commit 5e9083d on 2026-12-25, with every standard cell extracted from the kit's layout and the power mend of doc/notes/standard_cell_power.md: at tt the model's SFDR is 79.88 dB against 80.81 on transistors (sfdr_error_db 0.93), at ff_hot 80.24 against 80.61 (0.36), and sndr_db is 66.03 and 65.71 dB. k1 is 0.155 and -0.016 mV per V/ns. At ss_cold the bench gave no figure: the aperture deck's conversions at vd = 0 were sampled at +/-0.131 V, 1.6 ns (at 80 mV/ns) from the ramps' zero crossings that the deck was laid out for, so the fit found no ramp with D1' +1, D1 +1 and a rising slope and refused the record. The slower extracted cells at ss_cold probably move the sample; the waveforms were not read to confirm it. The deck's timing has not been mended, and model_sfdr at ss_cold stays on `signoff/pending` with its figure of the earlier run below.

### On the circuit before the standard cells were extracted

From the model bench in the whole CI run of commit 3fdb208 on 2026-12-24 on six cores (`taskset -c 2-7`, fresh clone, empty HOME), on the extracted core with bottom-plate sampling, the refresh of R1 and R2 and their re-close after the sample, and the aperture deck at 20 ps a step; every figure but the transistor ones is the model's.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| model_gain (V/V) | 1.86804 | 1.87845 | 1.85420 |
| model_shift_v (V) | 0.638240 | 0.653199 | 0.621089 |
| model_offset_mv | 7.729 | 6.922 | 8.956 |
| model_a3 (V/V^3) | -0.001060 | -0.000219 | -0.000888 |
| model_m1_mv | 0.0086 | 0.0017 | 0.0174 |
| model_m2_mv | 0.0035 | 0.0016 | 0.0023 |
| model_k1_mv_ns (mV per V/ns) | -0.018 +/- 0.079 | 0.338 +/- 0.055 | -0.164 +/- 0.116 |
| model_k0_mv_ns (mV per V/ns) | -0.154 +/- 0.068 | -0.116 +/- 0.047 | -0.158 +/- 0.100 |
| model_k2_mv_ns (mV per V^2 V/ns) | 2.94 | 0.89 | 3.75 |
| comparator_offset_mv | 0.0366 | 0.0364 | 0.0372 |
| noise_rms_mv | 0.1722 | 0.1327 | 0.1864 |
| model_sfdr_db | 80.70 | 94.34 | 81.94 |
| model HD2, HD3 (dBc) | -108.24, -80.70 | -98.50, -94.34 | -115.62, -81.94 |
| transistor_sfdr_db | 82.93 | 77.37 | 81.87 |
| transistor HD2, HD3 (dBc) | -94.81, -82.93 | -87.46, -77.37 | -92.21, -81.87 |
| sfdr_error_db (row model_sfdr, at most 3) | 2.22 | 16.97 | 0.06 |
| sndr_db (row model_sndr, stretch, at least 60) | 65.78 | 66.24 | 65.73 |

The slope terms of the sampling instant fell once the memory and the signal left it: k1 from 4.39, 6.06 and 2.76 mV per V/ns at tt, ss_cold and ff_hot (the CI run of 74e2583, below) to -0.02 +/- 0.08, 0.34 +/- 0.05 and -0.16 +/- 0.12, and k2 from 4.58, 3.54 and 14.00 to 2.94, 0.89 and 3.75 mV per V^2 V/ns. The model's HD2 now lies 11 to 23 dB below the transistors'. model_sfdr is met at tt (2.22 dB) and ff_hot (0.06 dB) and missed at ss_cold by 14 dB, where the transistors' HD3 (-77.4 dBc) sets SFDR and the model's cubic and slope terms give only -94.3 dBc; it stays on signoff/pending (doc/notes/model_sfdr_attempts.md). The transistor records are the stage deck's at 250 ps a step, whose HD2 and HD3 near -80 dBc carry the solver's error (doc/notes/solver_step_jitter.md).

### Before bottom-plate sampling

From the model bench in the CI run of commit 74e2583 on 2026-12-24 under two cores (extracted core, with the fingered switches, the booster mend of attempt 29 and the end-of-hold order; every figure but the transistor ones is the model's).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| model_gain (V/V) | 1.87605 | 1.88575 | 1.86369 |
| model_shift_v (V) | 0.640428 | 0.655931 | 0.622545 |
| model_offset_mv | 14.682 | 12.037 | 17.631 |
| model_a3 (V/V^3) | -0.000299 | -0.000320 | 0.000160 |
| model_m1_mv | -0.0498 | -0.0470 | -0.0330 |
| model_m2_mv | -0.0066 | -0.0143 | -0.0026 |
| model_k1_mv_ns (mV per V/ns) | 4.392 | 6.061 | 2.760 |
| model_k0_mv_ns (mV per V/ns) | 0.171 | -0.093 | -0.347 |
| model_k2_mv_ns (mV per V^2 V/ns) | 4.58 | 3.54 | 14.00 |
| comparator_offset_mv | 0.0366 | 0.0364 | 0.0372 |
| noise_rms_mv | 0.1757 | 0.1358 | 0.1893 |
| model_sfdr_db | 79.03 | 75.82 | 81.68 |
| model HD2, HD3 (dBc) | -79.03, -91.13 | -75.82, -91.31 | -81.68, -83.44 |
| transistor_sfdr_db | 76.53 | 72.36 | 81.03 |
| transistor HD2, HD3 (dBc) | -76.53, -85.71 | -72.36, -86.25 | -81.03, -83.47 |
| sfdr_error_db (row model_sfdr, at most 3) | 2.50 | 3.46 | 0.65 |
| sndr_db (row model_sndr, stretch, at least 60) | 65.62 | 65.56 | 65.53 |

In that run model_sfdr was missed at ss_cold by 0.46 dB. HD2 set both SFDRs at tt and ss_cold, and the model's HD2 lies 2.5 and 3.5 dB below the transistors'. HD2 comes from the previous decision's slope term k1, which changed sign and grew with the fingers and the booster mend (-2.82, -5.45 and -1.62 mV per V/ns before, in the CI run of commit 27580b4) and which the aperture deck resolves only to within about a quarter (doc/notes/model_sfdr_attempts.md). The offset grew from about -1.5 to 12 to 18 mV with the booster mend's larger turn-off step; it is a constant of the transfer, which the fit takes up. The earlier attempts and the choice of terms are in doc/notes/model_sfdr_attempts.md.

## The model fault

`tests/faults/comparator_pair_load.patch` draws the strongarm's input pair twenty times larger (w=66 l=0.7). Both comparators on outp and outn, the sign comparator and the SAR's, then load the stacked output with their extra gate capacitance, so G and S fall. It is the `comparator_pair_load` fault of `signoff/kavos.toml`, caught by the gain row. In a patched copy of the tree of commit fd55806, `signoff sim signoff/kavos.toml function --corner tt --samples 0` of 2026-12-23 gave half gains of 1.78169 and 1.78169 V/V against the 1.80 limit. The same command on the project gave 1.86611 and 1.86612 V/V.

`make model-fault` copies the tracked files into `build/model_fault/patched`, applies the patch, and runs the model's characterisation at tt there and on the project. Its run of 2026-12-23 on the tree of commit 27580b4 (extracted core) printed:

| Figure | Project | With the fault |
|---|---|---|
| model_gain | 1.86667 | 1.79534 |
| model_shift_v | 0.633518 V | 0.576681 V |
| model_offset_mv | -1.5615 mV | -1.21668 mV |
| model_a3 | 0.0000804 | -0.00945 |
| model_m1_mv | -0.0600 mV | -0.0486 mV |
| model_k1_mv_ns | -2.816 | 3.123 |
| model_k0_mv_ns | -0.606 | 1.712 |
| model_k2_mv_ns | 13.06 | 65.97 |
| comparator_offset_mv | 0.0366 mV | 0.0893 mV |
| noise_rms_mv | 0.1746 mV | 0.1662 mV |
| model_sfdr_db | 84.57 dB | 60.89 dB |
| model_hd2_dbc | -84.57 dBc | -87.49 dBc |
| model_hd3_dbc | -84.89 dBc | -60.89 dBc |
| sndr_db | 65.78 dB | 59.64 dB |

The project column gives the same G, S, offset and a3 as the whole model bench at tt in the CI run of commit 27580b4. With the fault, the larger comparator pair also changes the sampling instant's terms, and k2 grows five times.

The fault also bends the transfer: a3 is -0.0094 with the fold's S and 0.024 with S free.
