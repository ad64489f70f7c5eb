# Bottom-plate sampling and the refresh of R1 and R2

## Failure

The previous conversion's decision D1' moved the sampling instant by about 3 ps at ss_cold (k1 = 6.06 mV per V/ns on the extracted core), and D1' D1, which follows the input at twice its frequency, made HD2 the largest spur at tt and ss_cold (-76.4 and -72.3 dBc). doc/notes/sampling_instant_memory.md traces it to R1P's boosted gate. While track lasts, the current that charges C1 and C2 flows out of their bottom plates through R1 and R2, so the on-resistance of R1 and R2 is part of the stage's tracking time constant. R1 and R2 closed at the start of track while B1, B2, XN, T1 and T2 were still moving from the last residue, and their boosted gates float from then on. The extracted coupling of R1P's boost island to xnp and b2p (8.6 and 8.2 fF), among others, left R1P's gate 38.6 mV higher after D1' = +1, about 6 % of its on-resistance.

## Cause

Bottom-plate sampling alone does not remove it. With R1 and R2 opening before S1 and S2, the charge is still frozen with the drop across R1 and R2 in it, and the drop still follows R1's boosted gate.

Closing R1 and R2 later in track removes the memory, but B1 and B2 then float while S1 and S2 pull T1 and T2 from the last residue to the new input, so they wander up to about 0.8 V from VCM, and R1 then closes on them with its full boost. The overstress bench put R1's XM1 at 2.24 V of Vgd at ff_hot, past the 2.18 V limit.

## Fix

R1 and R2 close at the start of track as before, so B1 and B2 stay at VCM while T1 and T2 settle. The sequencer's new output refresh is high in the second half of period 1. R1 and R2 open in it, so their boosters recharge, and close again at the start of period 2 on plates that have settled, so their boosted gates no longer depend on what the last conversion left. R1 and R2 open when track ends, 0.17 to 0.33 ns before S1 and S2, because the sampler phase passes five buffers and their enables two gates.

Once the sampler phase has fallen, R1 and R2 close again and hold B1 and B2 at VCM until the stack and the shift, as before this change, and the comparator's strobe waits for R1's phase. Without that re-close (attempts 4 to 11), B1 and B2 floated from the sample on, and the samplers' turn-off pulled the top plates down with them: the comparator's inputs fell by 0.35 V at the cold, low-supply crossings (schematic), where it decided +0.02 and +0.1 V as negative in the first two conversions (make crossings: function 14 of 16 at ss_cold_low_rc, fs_cold_low_vdd and sf_cold_low_vdd), and XN reached -0.24 V at ff_hot, which halved the swing bench's node margin. With the re-close every crossing converts 16 of 16.

Re-closing R1 and R2 charges their four boosters again, twice more in each conversion. The architecture rejected a re-close before decide for that cost. The stage draws 0.457 mW at tt (power bench, extracted core), against 0.359 mW before and the 0.46 mW budget.

With the instant taken from VCM, what remains of HD3 is mostly the tracking lag through S1 and S2, whose on-resistance follows the input through the body effect, and the current that XM3 draws from the input through XM5 at turn-off while S1 and S2 still conduct. The sampler's main device is now seven 5 um fingers (35 um), and XM5 and XM11 were widened with it. XM3 stays at 1 um.

## Attempts

Every run is `signoff sim signoff/kavos.toml BENCH --corner C --samples 0` of 2026-12-24 on the extracted core, in a scratch copy of the working tree, unless marked schematic. k1 comes from the aperture deck at ss_cold fitted by python/kavos/aperture.py: the twelve-conversion deck of the time for the first three rows, the 25-conversion deck with standard errors for the others. SFDR is given at tt, ss_cold and ff_hot.

| Attempt | Circuit | k1 at ss_cold (mV per V/ns) | SFDR (dB) | HD2 (dBc) | HD3 (dBc) |
|---|---|---|---|---|---|
| before | R1 and R2 closed from the start of track to stack and shift | 6.06 | 76.4, 72.3, 80.7 | -76.4, -72.3, -80.7 | -88.1, -84.7, -82.6 |
| 1 | bottom-plate sampling alone | 7.06 | ss_cold 74.1 | ss_cold -74.1 | ss_cold -78.2 |
| 2 | R2 and R1 close one and two sky130_fd_sc_hd__dlygate4sd3_1 after track rises | 4.77 | | | |
| 3 | four and eight delay cells | 1.76; R1's XM1 2.24 V Vgd at ff_hot (schematic), and 48 delay-cell devices past the rule | | | |
| 4 | refresh over the whole of period 1, 28 um samplers | 1.31 +/- 0.94, with 0.26 mV of residuals and 1.8 mV per V of previous input | 90.2, 77.2, 81.4 | -97.1, -84.0, -92.5 | -90.2, -77.2, -81.4 |
| 5 | refresh in the second half of period 1, 42 um samplers with XM3 at 3 um, a third buffer on the sampler phase | 0.03 +/- 0.09 | 71.9, 72.8, 74.5 | -89.3, -72.8, -92.2 | -71.9, -77.3, -74.5 |
| 6 | as 5 with XM3 at 1 um | 0.27 +/- 0.09 | 84.8, 73.5, 77.9 | -88.9, -73.5, -90.2 | -84.8, -80.1, -77.9 |
| 7 | as 5 with 28 um samplers | | tt 77.1 | tt -85.2 | tt -77.1 |
| 8 | as 6 with 28 um samplers and the booster's XM5 and XM11 as before | 1.18 +/- 0.16 | 88.6, 73.9, 80.5 | -88.6, -80.0, -90.8 | -91.7, -73.9, -80.5 |
| 9 | as 8 with two buffers on the sampler phase | 1.34 +/- 0.13 | 90.7, 76.6, 80.1 | -90.7, -82.0, -90.3 | -96.3, -76.6, -80.1 |
| 10 | as 6 with two buffers | 0.39 +/- 0.22 | 86.3, 73.6, 78.9 | -88.4, -73.6, -90.6 | -86.3, -78.9, -78.9 |
| 11 | as 10 with 35 um samplers | 0.34 +/- 0.07 | 82.6, 79.3, 79.6 | -90.8, -88.9, -94.7 | -82.6, -84.1, -79.6 |
| 12, committed | as 11, with R1 and R2 closed again after the sample, the strobe after them and five buffers on the sampler phase | -0.60 +/- 1.24, with 0.34 mV of residuals | 86.6, 78.4, 82.1 | -94.7, -81.1, -92.9 | -86.6, -78.4, -82.1 |
| 12, with a largest step of 20 ps | the same circuit, with the aperture and sfdr decks at most 20 ps a step | 0.34 +/- 0.05, with 15 uV of residuals | 85.3, 78.4, 85.3 | -90.8, -86.6, -99.1 | -85.3, -78.4, -85.3 |

Attempt 4 took the previous input's settling into period 2. B1 then floated from 5 ns into track on what was left of the input's own settling (its time constant is about 1.3 ns at ss_cold through the 50 ohm source and R1 and R2), which the re-closed R1 could not remove in period 2. With the second half of period 1 alone, B1 settles for about 8 ns before it floats. A third buffer on the sampler phase (attempts 5 to 8) lengthened the time between R1 and S1 opening and cost 2.7 dB of HD3 at ss_cold (attempts 8 and 9). XM3 at 3 um, which relieves its Vgd at ff_hot, cost 13 dB of HD3 at tt (attempts 5 and 6). On the schematic core at ss_cold, XM3 at 3 um had cost nothing (-83.3 against -82.8 dBc), so that corner alone did not show it.

On the committed circuit the aperture fit left 0.34 mV of residuals with the deck's largest step of 50 ps, so k1's standard error (1.24 mV per V/ns) missed the 0.3 target. The residuals were the solver's, not the re-close's: with that step the fall of track wandered by up to 24 ps from one conversion to the next, and with a largest step of 20 ps every sample falls on the same instant and the same circuit gives k1 = 0.34 +/- 0.05 mV per V/ns with 15 uV of residuals (doc/notes/solver_step_jitter.md). The aperture deck now takes at most 20 ps a step. The sfdr deck and the model's stage deck keep 250 ps for their CPU time, so their HD2 and HD3 near -80 dBc carry the solver's error, which the last row shows. The figures of attempt 12 at ss_cold are those of the CI run (doc/blocks.md). With four strobe buffers in place of eight, the same circuit gave SFDR 79.8 dB at ss_cold (HD2 -82.8, HD3 -79.8 dBc), but the comparator decided +20 mV as negative at tt. The largest spur of attempt 11 at ss_cold (-79.3 dBc) was neither HD2 nor HD3. At tt and ff_hot HD3 sets SFDR, at -82.6 and -79.6 dBc, short of the -85 dBc aim. The sampler's width moves HD3 at the three corners in different directions (attempts 9, 10 and 11), so the committed width is the one with the best worst corner and k1 under 1 mV per V/ns.
