# Previous decision at the sampling instant

The stage samples where trk falls at S1 and S2. While track lasts, the current that charges C1 and C2 (C dv/dt, about 80 uA a side at 20 mV/ns) flows through S1 and S2 into the top plates and out of the bottom plates through R1 and R2 to VCM. The charge held when S1 and S2 open is therefore C (top - bottom), and the bottom plate sits about 12 mV from VCM on the ramps of the aperture deck. Any change of R1's or R2's on-resistance moves the held charge in proportion to the input slope, as a shift of the sampling instant does. This note shows that the previous conversion's decision D1' reaches the instant this way, through the boosted gate of R1P, and not through the samplers.

## What was run

Both runs were at ss_cold (ss, 1.62 V, -40 C, res and cap high) on the extracted core from build/kavos_core.gds, on commit caba746:

```
signoff sim signoff/kavos.toml aperture --corner ss_cold --samples 0
```

It wrote build/signoff/kavos.sim.aperture/spec/aperture/ss_cold/run.sp (the kit header, `.include cells.spice`, then spice/kavos.spice and benches/stage.inc written inline in place of the deck's includes, then the deck's own sources and control block) and cells.spice (Magic's flat extraction of kavos_core, capacitance only, with the schematics of the other cells). The deck prints no figure, so signoff ends with "no line 'name = number' was printed", as expected. A copy of run.sp and cells.spice was then run in a separate folder with the same `.spiceinit` (num_threads=1) and only the `.control` block changed to save these nodes on both sides:

| Group | Nodes in the extracted netlist |
|---|---|
| Phases | xdut.trk, xdut.trkb, xdut.ref1, xdut.ref1b, xdut.ref2, xdut.ref2b, xdut.dpos, xdut.dneg, xdut.ser, xdut.strobe |
| Core | outp, outn, xdut.xcore.t2p, t2n, b1p, b1n, b2p, b2n, xpp, xpn, xnp, xnn, and vcm, inp, inn |
| Boosters | xdut.xcore.xs1p_gate, xs1p_bt, xs1p_bb, xs1p_pg, xs1p_mid, and the same for xs1n, xs2p, xs2n, xr1p, xr1n, xr2p and xr2n |

It took the same 18684 time points as the signoff run, and the model bench's fit of its waves gives the same terms as the committed model at ss_cold (k1 = 6.061 mV per V/ns, k0 = -0.093, m1 = -0.047 mV).

The deck's twelve conversions near vd = 0 form six pairs with the same D1 and slope and the other D1' (conversions 1/4, 5/8 and 9/12 with D1 = +1, and 10/7, 2/11 and 6/3 with D1 = -1, each pair on a +40 mV/ns ramp, a -40 mV/ns ramp or at rest). Every figure below is the value with D1' = +1 minus the value with D1' = -1. "Start" is trk's rise through half supply, and "before" is 0.2 ns before trk's fall through half supply, just before its edge begins.

## Conventions

A delay of one side's switch by 1 ps moves that side's held voltage by 1 mV per V/ns of that side's slope. The slope used here is the differential dvd/dt (40 mV/ns on the ramps, 20 mV/ns a side), so one side's delay of 1 ps is 0.5 mV per V/ns of dvd/dt, and equal delays on both sides are 1 mV per V/ns. A change of the differential voltage held on C1 or C2, divided by dvd/dt, is given in mV per V/ns (equal to ps of that capacitor pair's instant). The residue takes C1 and C2 in about equal parts, with G/2 = 0.94 each, so k1 is 0.94 times half the sum of the C1 and C2 figures (half, because D1' swings from -1 to +1).

## Results

Trk's fall at half supply differs by -0.10 ps on average (-0.44 to +0.33 ps) within a pair.

| Switch | Gate - source through track (mV) | Gate - source at the edge (mV) | Delay to source + 0.5 V (ps) |
|---|---|---|---|
| S1P | +2.63 (+2.45 to +2.82) | +2.56 (+2.39 to +2.68) | +0.26 (-0.44 to +1.17) |
| S1N | -0.60 (-0.81 to -0.47) | -0.53 (-0.65 to -0.46) | -0.15 (-0.83 to +0.76) |
| S2P | -0.06 (-0.17 to +0.10) | -0.11 (-0.22 to -0.06) | -0.10 (-0.79 to +0.83) |
| S2N | -0.30 (-0.52 to -0.18) | -0.27 (-0.41 to -0.20) | -0.22 (-0.88 to +0.71) |
| R1P | +38.55 (+38.48 to +38.64) | +38.60 (+38.52 to +38.68) | on until stack |
| R1N | -0.83 (-0.86 to -0.82) | -0.88 (-0.91 to -0.86) | on until stack |
| R2P | -6.87 (-6.88 to -6.84) | -6.85 (-6.86 to -6.83) | on until the shift |
| R2N | -3.27 (-3.30 to -3.23) | -3.28 (-3.30 to -3.26) | on until the shift |

The values are the mean over the six pairs with the range in parentheses. The gate-to-source voltages are about 1.45 V, and the delays are 160.6 to 163.3 ps. The source of R1 and R2 is VCM. The solver's steps near trk's fall are 7 to 25 ps, so the delays are resolved to about 1 ps. Their differences do not follow the slope, and averaged they give at most 0.26 ps on one side, under 0.2 mV per V/ns.

| Node | Start (mV) | Before, +40 mV/ns (mV) | Before, -40 mV/ns (mV) | Before, at rest (mV) |
|---|---|---|---|---|
| T1 (outp, outn) | -619.0, +636.3 | +0.009, +0.005 | -0.014, -0.000 | 0.000, 0.000 |
| T2 (t2p, t2n) | -817.8, +781.3 | -0.004, +0.004 | -0.001, +0.001 | 0.000, 0.000 |
| B1 (b1p, b1n) | -635.5, +653.9 | -0.719, -0.015 | +0.671, +0.017 | 0.000, 0.000 |
| B2 (b2p, b2n) | -886.4, +849.1 | +0.117, -0.059 | -0.109, +0.064 | 0.000, 0.000 |
| XP (xpp, xpn) | -382.6, +380.2 | 0.000, 0.000 | +0.001, +0.001 | 0.000, 0.000 |
| XN (xnp, xnn) | -433.1, +432.9 | 0.000, 0.000 | +0.001, +0.001 | 0.000, 0.000 |

| Booster | Start: gate, bt, bb, pg, mid (mV) | Before: gate, bt, bb, pg, mid (mV) |
|---|---|---|
| S1P | +0.3, -0.3, -1.2, +7.6, 0.0 | +2.55, +2.55, 0.00, 0.00, +0.48 |
| S1N | +0.2, +2.4, -2.3, -4.4, 0.0 | -0.53, -0.53, 0.00, 0.00, +1.99 |
| S2P | +0.3, -1.4, +4.1, -2.4, +0.1 | -0.12, -0.12, 0.00, 0.00, +1.45 |
| S2N | +0.1, +3.1, -2.8, -1.0, -0.1 | -0.26, -0.26, 0.00, 0.00, -5.92 |
| R1P | +397.9, -62.9, -62.1, -204.3, +47.1 | +38.60, +38.59, 0.00, 0.00, +4.49 |
| R1N | +24.1, -22.3, -26.8, -71.0, +10.2 | -0.88, -0.87, 0.00, 0.00, -22.01 |
| R2P | +36.9, +8.0, +19.6, -26.8, +36.6 | -6.85, -6.85, 0.00, 0.00, +1.30 |
| R2N | +28.2, +2.6, -0.2, -33.0, +29.2 | -3.28, -3.28, 0.00, 0.00, -1.40 |

The booster figures are means over the six pairs. Before the sample, those of R1 and R2 vary by at most 0.15 mV between pairs, whatever the slope and D1.

Taken at each sampler's own crossing, the part of the held differential voltage that reverses with the slope is given below. The split between the plates is taken 0.2 ns before trk's fall, because both plates move together during the turn-off.

| Capacitor pair | Held (mV at 40 mV/ns) | mV per V/ns of dvd/dt | Of which top plate, before the edge | Of which bottom plate, before the edge |
|---|---|---|---|---|
| C1 | +0.665 (0.586 to 0.706) | +16.6 | +0.2 | +17.0 |
| C2 | -0.207 (-0.264 to -0.165) | -5.2 | -0.1 | -4.4 |

Together they give 0.94 (16.6 - 5.2) / 2 = 5.4 mV per V/ns, and the residues of the same pairs give k1 = 6.03 mV per V/ns. The stage's instant moves by 5.7 ps between D1' = -1 and +1, or +/-2.9 ps.

## What carries D1'

R1P carries it. At the start of track B1 and B2 still hold the last residue, which flips with D1' (B1P at 0.40 V after D1' = +1 and at 1.04 V after D1' = -1). In the first nanosecond, while R1 closes and drives B1 to VCM, R1P's boost capacitor ends 38.6 mV higher after D1' = +1 (in conversions 1 and 4, R1P's gate is 1.33 V against 0.94 V at trk's rise, and the difference of bt - bb grows from 10 mV at 0.5 ns to 37 mV at 1 ns). The boosted gate then floats and keeps the difference through track. R1P's on-resistance is about 6% lower after D1' = +1, so B1P sits 0.72 mV nearer VCM on the rising ramp and 0.67 mV on the falling one. On the P side alone that is 36 mV per V/ns of the side's slope, 36 ps of the P side's C1 instant. R2P (-6.9 mV) and R2N (-3.3 mV) work the other way on C2, and R1N (-0.9 mV) hardly at all. The samplers carry almost nothing. Their boosted gates differ by 2.6 mV at most, the top plates by 0.01 mV before the edge, and the gate crossings by under 0.3 ps on average.

R1P's boost island (xr1p_bt) has 8.6 fF of extracted coupling to xnp and 8.2 fF to b2p, which both swing by D1' as track begins (0.43 V and 0.89 V apart at the start). R1N's has 2.1 fF to b2n. A diagnostic copy of the probe deck with those two capacitors deleted from its cells.spice (same corner, ngspice run by hand in the run folder, no change to the circuit) gave 26.2 mV on R1P, -0.44 mV on B1P on the rising ramp and k1 = 2.93 mV per V/ns. The coupling therefore carries about a third of R1P's difference and half of k1. The rest, and why R1N differs from R1P, was not found.

## Bottom-plate sampling

If R1 and R2 were opened just before S1 and S2, D1' would still reach the instant. The held charge would then be frozen when R1 and R2 open, and it still contains the drop of C dv/dt across R1 and R2 up to that moment, so the 16.6 and -5.2 mV per V/ns above remain unless the on-resistance of R1 and R2 is made independent of D1'. R1's and R2's gates and boost nodes at the sampling edge do differ between D1' = +1 and -1: gate and bt by +38.6 mV on R1P, -0.9 mV on R1N, -6.9 mV on R2P and -3.3 mV on R2N. bb and pg follow VCM within 0.01 mV. Their turn-off would also move. At the end of hold, where R1 opens today on the same boost charge, R1P's gate reaches VCM + 0.5 V 3.5 to 6.3 ps later after D1' = +1 than after -1, and R1N's within 1.4 ps, in the three pairs whose ref1 edges agree within 3 ps (the gate falls at about 13 mV/ps there). That adds about 2 to 3 mV per V/ns on C1 in the same direction as the drop across R1P. Bottom-plate sampling takes S1 and S2 out of the instant, but S1 and S2 do not carry D1' here. To remove k1, the boost of R1 and R2 must not depend on the voltage that B1 and B2 hold when they close.

## Not run

Only ss_cold was run, with no mismatch samples. The threshold crossings were taken from the solver's own time points with no finer step. The bottom-plate case was not simulated. Its figures are inferred from R1's and R2's turn-off at the end of hold in the same record.
