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

The whole stage is transistors from the SKY130 kit (nfet_01v8, pfet_01v8, nfet_01v8_lvt, cap_mim_m3_1 and sky130_fd_sc_hd cells). The core (kavos_core, with its samplers, series and shunt switches, boosters and capacitor array) is drawn by `layout/kavos_core.py` and signed off alone with zero DRC errors and an LVS match. Every stage bench simulates the core's extracted netlist (capacitance only), with the sequencer, phase generator and comparator as schematics with junction areas on every MOSFET. A real-number model of the stage (`model/kavos.sv`) is fitted to the transistors at each corner by the model bench, described in `doc/model.md`.

![kavos_core layout](doc/kavos_core.png)

## Results

Every figure below is from one `signoff sim signoff/kavos.toml sfdr function transfer swing settle -j 8` run of 2026-12-23 on the extracted core, at the three corners of the locked limits, after the last change to the sequencer, the phase generator and the decks, unless the row says otherwise. The sfdr run also ran the five mismatch samples at tt. The whole run of CI on a clean clone (commit 214195a, 2026-12-23) printed the same figures for every row of that run, and gave the rows marked as its own.

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|
| function_tt, function (good conversions) | at least 16 | 16 | 16 | 16 | extracted | met |
| gain (each half) | 1.80 to 2.00 V/V | 1.866, 1.867 | 1.876, 1.877 | 1.854, 1.855 | extracted | met |
| shift_v (transfer) | printed | 0.633 V | 0.648 V | 0.617 V | extracted | |
| settling (ss_cold) | at most 1 mV | | 0.228 mV, tau 0.316 ns | | extracted | met |
| snr (85 C, estimate from .noise and kT/C) | at least 70 dB | 75.17 dB | 75.04 dB | 75.07 dB | extracted, whole CI run of 2026-12-23 | met |
| offset_sigma (40 samples, tt) | at most 12 mV | 5.12 mV | | | schematic (the strongarm alone), whole CI run of 2026-12-23 | met |
| node_range (margin) | at least 0 V | 0.116 V | 0.129 V | 0.093 V | extracted | met |
| sfdr | at least 62 dB | 83.1 dB | 77.2 dB | 80.3 dB | extracted | met |
| sfdr_mismatch (5 samples at tt) | at least 62 dB | 78.2 to 84.7 dB | | | extracted | met |
| sfdr_typical (stretch) | at least 68 dB | 83.1 dB | | | extracted | met |
| power (tt) | at most 0.5 mW | 0.454 mW | | | extracted | met |
| core_gain (signoff/kavos_core.toml, each half) | 1.80 to 2.00 V/V | 1.866, 1.867 | 1.876, 1.876 | 1.855, 1.855 | extracted, whole CI run of 2026-12-23 | met |
| core_area | stretch | 80,392 um2 | | | layout, whole CI run of 2026-12-23 | printed |

The model bench is built, and its row model_sfdr is missed at tt (9.4 dB against at most 3, `doc/model.md`). It stays on `signoff/pending` with the sequencer's own bench, reset test and OpenROAD flow, which are not built yet, and every other item not yet met. `doc/blocks.md` holds the block benches, `doc/crossings.md` the crossings of the ranges, and `doc/cpu.md` the CPU time.

## Getting started

You need the SKY130 kit under `$PDK_ROOT`, ngspice, Icarus Verilog, Yosys, KLayout with its Python module (`$PYTHON_EXE` is used where it is set), Magic, Netgen and the `signoff` tool on the path. `signoff` is the project's sign-off: it runs the benches at every corner and holds each figure to the specification, and only a run whose last line reads SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN still has rows on `signoff/pending`.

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
| rst_n | in | reset, asserted without a clock; hold it low for at least 30 ns once the supply is up, so that every booster charges; period 0 begins on the first clock edge after rst_n rises |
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

## Layout of the core

`make layout` draws build/kavos_core.gds. One row of transistors sits over a p-tap strip, the p side's switches on the left and the n side's on the right, and each bootstrap_switch and vcm_switch keeps its pfets in an n-well of its own, tied to its boost node. Above the row a channel holds one met3 track a net. Above the channel lie the p side's boost capacitors, the main array and the n side's boost capacitors. The main array holds C1, C2 and CX of both sides (64 units of 0.5 pF) in common centroid inside a ring of 36 dummy units tied to vss. Each half column is one capacitor's units on one met3 bottom plate, a half column and its point mirror belong to the same capacitor, and the left and right halves mirror p into n. The core measures 325 um by 247 um.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block: bootstrap_switch, vcm_switch, kavos_core, strongarm, nonoverlap and the top kavos |
| layout/ | the klayout.db script that draws kavos_core, and the script of its picture |
| rtl/ | the sequencer in SystemVerilog, synthesized to sky130_fd_sc_hd by `make all` into build/sequencer.spice |
| model/ | the real-number model of the stage and its Icarus testbench |
| benches/ | ngspice decks of the stage benches and of the block benches |
| python/kavos/ | the measurements (reconstruction, SFDR, the two-line fit of G and S, settling and node margin), the netlist reader of the noise bench, and the model's fit, quantizer and Icarus runs |
| tests/ | unit tests of the measurements, inputs in tests/cases/, the planted faults in tests/faults/ |
| signoff/ | the sign-off configurations of the stage and of the drawn core, the locked limits and the pending list |
| crossings/ | the configuration of `make crossings`, which runs each block's shortest bench at the crossings of the ranges, outside CI |
| doc/ | the design review, the block bench results and the notes on design failures |

The block benches (`vcm_ron`, `bootstrap`, `gaps`, `race`) are not rows of the specification and run on the schematic with `make blocks`. Their results are in `doc/blocks.md`.

The noise bench is a command bench, so that it runs unchanged on the schematic and on the extracted core. `python/noise_bench.py` reads the netlist that signoff simulates, finds the MIM units of C1, C2 and CX by the nets they join, names each floating node as that netlist does (`xssp.bt` in the schematic, `xssp_bt` once flat), and fills in `benches/noise.sp`. It stops before simulating if a unit on a plate net joins a pair that belongs to no capacitor, or if a capacitor or net is missing. `doc/notes/noise_bench_extracted.md` shows how to try it on a flat netlist.
