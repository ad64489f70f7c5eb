# The noise bench on the extracted core

## Failure

Once kavos_core is drawn, signoff simulates its extracted netlist, which is flat, has renumbered devices and names inner nets x1_n. The former noise deck read C1, C2 and CX by instance name (`@c.xa.xc1p0.c1[capacitance]`), so on a flat copy of the core every read stopped with "no such device or model name c.xa.xc1p0.c1" and the run gave no figure.

## Fix

The bench is now a command bench. `python/noise_bench.py` reads `$SIGNOFF_NETLIST`, takes each MIM unit of kavos_core by the pair of nets it joins, and writes `run.sp` from `benches/noise.sp`, which includes `$SIGNOFF_HEADER` so that the units take their capacitance from the kit's model at the corner's cap setting. Floating nodes are named as the netlist has them, `xa.xssp.bt` in the schematic and `xa.xssp_bt` in a flat netlist. The method and the figures (`snr_db`, `ktc_snr_db`, `hold_snr_db`) are unchanged.

| Unit on a plate net | Taken as |
|---|---|
| outp to b1p, outn to b1n | C1 |
| t2p to b2p, t2n to b2n | C2 |
| xpp to xnp, xpn to xnn | CX |
| outp or outn to vss | output trim, not summed |
| any other pair | an error, and the bench exits non-zero |

Dummy units drawn in the array must keep off the plate nets, or join outp or outn to vss.

## Check on a flat netlist

You can run the bench on a flat copy of the schematic core, with its devices renumbered and inner nets named as an extraction names them:

```
python3 tests/flat_core.py kavos_core build/flat/kavos_core.spice spice/kavos_core.spice spice/bootstrap_switch.spice spice/vcm_switch.spice
```

Then point a configuration of your own at it, for example build/flat/kavos_flat.toml:

```
include = "signoff/kavos.toml"

[[cell]]
name = "kavos_core"
netlist = "build/flat/kavos_core.spice"
```

and run `signoff sim build/flat/kavos_flat.toml noise --corner tt --at temp=85 --samples 0`.

| Netlist at tt, 85 C | ktc_snr_db | hold_snr_db | snr_db |
|---|---|---|---|
| former deck, schematic | 82.716 | 75.137 | 74.438 |
| command bench, schematic | 82.716 | 75.137 | 74.438 |
| command bench, flat copy | 82.716 | 75.137 | 74.438 |
| former deck, flat copy | no figure | no figure | no figure |
