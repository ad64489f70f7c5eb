# kavos

kavos is the differential sample-and-hold and sign stage in front of a 10-bit SAR ADC, in SKY130 at 20 MS/s. Each side samples the input through a bootstrapped switch onto two equal capacitors C1 and C2, a StrongARM comparator decides the sign D1, a capacitor CX shifts the sample by VFS/2 toward VCM in the direction D1 sets, and a bootstrapped series switch stacks C1 on C2 so that the residue leaves with a passive gain of about two. The SAR behind it reconstructs the input as (r + D1 S)/G.

```
              +---------------------------- kavos ------------------------------+
 clk, rst_n   |  sequencer  track decide  nonoverlap  trk ref1 ref2 dpos dneg    |
 cal_en ----->| (std cells) pos neg ----> (break-     ser strobe --+             |
 cal_sign     |   ^  sign   stack ready    before-make)             |             |
              |   |                                                 v             |
              |   +------- decision ------- strongarm <------- outp, outn        |
 inp, inn --->|                                                    ^             |
 vcm, vhalf ->|  kavos_core: S1, S2, SS (bootstrap_switch), R1, R2, DN, UP      |--> outp, outn
              |  (vcm_switch), P1, P0, C1 = C2 = 4 pF, CX = 8 pF a side          |--> sign, ready
              +-----------------------------------------------------------------+
```

The whole stage is transistors from the SKY130 kit (nfet_01v8, pfet_01v8, nfet_01v8_lvt, cap_mim_m3_1 and sky130_fd_sc_hd cells). The core has no layout yet, so every figure below is from the schematic, with junction areas on every MOSFET and estimated wire loads. No figure is extracted and no model exists yet.

## Results

All figures are from the schematic (no layout or model exists yet). "Whole run" is the `signoff run signoff/kavos.toml` of 2026-12-22 (ended in SIGNOFF FAIL), in which every sfdr run ran out of its time-out and every noise run stopped at once; the noise figures come from separate `signoff sim signoff/kavos.toml noise --corner CORNER` runs of the noise command bench. "function tt" is `signoff sim signoff/kavos.toml function --corner tt`.

| Row | Limit | tt | ss_cold | ff_hot | Run | Status |
|---|---|---|---|---|---|---|
| function_tt, function (good conversions) | at least 16 | 16 | 16 | 16 (measurement re-read by hand after a fix) | function tt, whole run | met at tt |
| gain (each half) | 1.80 to 2.00 V/V | 1.889, 1.894 | 1.581, 1.899 | 1.888, 1.889 | whole run, transfer | unmet at ss_cold |
| shift_v | printed | 0.683 V | 0.605 V | 0.675 V | whole run, transfer | |
| settling | at most 1 mV | | 81.0 mV | | whole run, settle | unmet |
| snr (85 C, estimate) | at least 70 dB | 74.44 dB | 74.57 dB | 73.87 dB | noise command bench, each corner at 85 C | met |
| offset_sigma (40 samples) | at most 12 mV | 5.06 mV | | | whole run, offset | met |
| node_range (margin) | at least 0 V | -0.155 V | -0.323 V | 0.094 V | whole run, swing | unmet |
| sfdr, sfdr_mismatch, power | 62 dB, 62 dB, 0.5 mW | timed out | timed out | timed out | whole run, sfdr | no figure |

The worst settling, the low gain at ss_cold and part of the spread come from the first conversion after reset, described in `doc/notes/vcm_switch_first_conversion.md`.

A stretch row gates nothing. Every row that is not met is listed in `signoff/pending` with its measured figure and reason, and CI prints that list.

## Getting started

You need the SKY130 kit under `$PDK_ROOT`, ngspice, Yosys and the `signoff` tool on the path. `signoff` is the project's sign-off: it runs the benches at every corner and holds each figure to the specification, and only a run whose last line reads SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN still has rows on `signoff/pending`.

Run the main job, the function bench at the typical corner, which prints each of its sixteen conversions:

```
make function
```

Run the tests (Python unit tests, then `signoff run` on each configuration in `signoff/`), as CI does:

```
make test
```

`.ci/run` installs the packages it needs and then calls `make test`.

## Ports

| Port | Direction | Function |
|---|---|---|
| inp, inn | in | differential input, 1.6 Vpp about VCM = 0.9 V |
| outp, outn | out | residue r = voutp - voutn, held from period 5 to the end of period 7 |
| vcm, vhalf | in | VCM = 0.9 V and VFS/2 = 0.4 V from the bench |
| clk | in | 160 MHz, eight periods a conversion |
| rst_n | in | synchronous reset, released into period 0 |
| cal_en, cal_sign | in | replace the comparator's decision by cal_sign |
| sign | out | D1, high when vd > 0 |
| ready | out | high in hold, periods 6 and 7 |
| vdd, vss | supply | 1.62 to 1.98 V |

## Conversion

| Period | Step | Sequencer outputs high |
|---|---|---|
| 0 to 2 | track | track |
| 3 | decide | decide |
| 4 | shift | pos or neg, from the middle of the period |
| 5 | stack | pos or neg, stack |
| 6 to 7 | hold | pos or neg, stack, ready |

The sample is taken where track falls at the samplers. One flip-flop samples the decision at the edge that ends decide, and pos and neg are loaded from its two outputs on the falling edge half a period later.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block: bootstrap_switch, vcm_switch, kavos_core, strongarm, nonoverlap and the top kavos |
| rtl/ | the sequencer in SystemVerilog, synthesized to sky130_fd_sc_hd by `make all` into build/sequencer.spice |
| benches/ | ngspice decks of the stage benches and of the block benches |
| python/kavos/ | the measurements (reconstruction, SFDR, the two-line fit of G and S, settling and node margin) and the netlist reader of the noise bench |
| tests/ | unit tests of the measurements, inputs in tests/cases/, the planted fault in tests/faults/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review, the block bench results and the notes on design failures |

The block benches (`vcm_ron`, `bootstrap`, `gaps`, `race`) are not rows of the specification and run with `make blocks`. The results recorded so far are in `doc/blocks.md`.

The noise bench is a command bench, so that it runs unchanged on the schematic and on the extracted core. `python/noise_bench.py` reads the netlist that signoff simulates, finds the MIM units of C1, C2 and CX by the nets they join, names each floating node as that netlist does (`xssp.bt` in the schematic, `xssp_bt` once flat), and fills in `benches/noise.sp`. It stops before simulating if a unit on a plate net joins a pair that belongs to no capacitor, or if a capacitor or net is missing. `doc/notes/noise_bench_extracted.md` shows how to try it on a flat netlist.
