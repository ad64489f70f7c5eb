# Supply power with the standard cells extracted

## Failure

The stage benches took the kit's SPICE netlists of the sky130_fd_sc_hd cells, which give each MOSFET its width and length and nothing else. Once every cell was simulated from the kit's own layout, extracted with its junctions and the wiring inside the cell, the sfdr bench at tt printed power_mw = 0.5324 against at most 0.5 mW, where the same circuit had given 0.4581 mW (`signoff sim signoff/kavos.toml sfdr --corner tt --samples 0`, 2026-12-25, extracted core).

## Cause

The power bench at tt split the 0.5316 mW of the four blocks as follows (extracted core and cells, 2026-12-25).

| Block | Power |
|---|---|
| kavos_core, its fourteen boosters | 256.0 uW |
| phase drivers and gates (nonoverlap) | 185.0 uW |
| sequencer | 87.3 uW |
| sign comparator | 3.3 uW |

The sequencer doubled. A standalone deck of the sequencer and the phase generator with the extracted cells (ngspice at tt, one thread, not committed) put 75 of its 88 uW in its nine flip-flops, each of which switches its own clock inverters at 160 MHz whatever its data do. The clock pins themselves are driven by the bench's clock buffer and are not counted. An extracted dfrtp_1 costs about 7 uW of clock power alone, a dlxtn_1 latch 4.5 uW.

In the phase generator the sampler phase carried about 350 fF, two thirds of it the gates of P1 and P0 (40 and 30 um a side). They recharge CX with a time constant of 0.38 ns at ss_cold, about fifty of them within track. The drivers of ref1, ref1b, ref2 and ref2b switch three times a conversion and were sized for 60 fF, while their outputs and their own pre-drivers added about half as much again.

## Fix

- The sequencer's three falling-edge flip-flops (pos_armed, neg_armed and period_one_seen) became one latch that is open while clk is low. It passes step[3] or the decode of period 1 on half a period late, and pos, neg and refresh are decoded from it. Every output keeps its edges.
- P1 is 24 um (43 ohm at ss_cold) in place of 40 um, and P0 keeps its 30 um. The sampler phase's driver was made smaller for the lighter load (320 fF, 95 ps fall at tt against 70 ps), and its enable is an and4b_2.
- The drivers of ref1, ref1b, ref2, ref2b and trkb were sized for their extracted loads.

The power bench at tt then gave 0.4934 mW: the core 252.9 uW, the phase generator 167.3, the sequencer 69.9 and the comparator 3.3.

## Attempts

Every power figure is `signoff sim signoff/kavos.toml power --corner tt --samples 0` of 2026-12-25 on the extracted core and cells, in a scratch copy of the tree. The sequencer figures come from the standalone deck. P0's time above 1.98 V of Vgs comes from `signoff sim signoff/kavos.toml overstress --corner ff_hot --samples 0 --schematic` on the same cells; `signoff/pending` lists 1.06 ns for it, and the circuit before these attempts gave 0.91 ns in the same run of the day.

| Attempt | Change | Stage (power bench) | Core | Phase generator | Sequencer | P0 above 1.98 V |
|---|---|---|---|---|---|---|
| before | the circuit of commit debf08e | 531.6 uW | 256.0 | 185.0 | 87.3 | 0.91 ns |
| 1 | P1 and P0 at 12 and 10 um, the sampler phase's driver scaled, its enable an and4b_2 | 533.2 uW | 271.7 | 170.8 | 87.4 | |
| 2 | as 1, with the switches beyond P1 and P0 kept at their places, the enable an and4b_4 | 522.4 uW | 259.8 | 171.9 | 87.3 | |
| 3 | as 2 with the and4b_2 | 519.3 uW | 257.4 | 171.2 | 87.3 | |
| 4 | the sequencer's latch (standalone deck) | | | | 88.0 to 70.7 | |
| 5 | clock gate on idle and sign (standalone deck, a hand-edited netlist) | | | | 65.0 | |
| 6 | 3 and 4, with the drivers of the references and trkb sized for their loads | 489.5 uW | 254.8 | 161.5 | 69.9 | 2.36 ns |
| 7 | as 6 with P0 at 20 um | 490.7 uW | 254.1 | 163.4 | 69.9 | 1.67 ns |
| 8 | as 6 with P0 at 30 um | 492.0 uW | 253.5 | 165.3 | 69.9 | 1.28 ns |
| 9 | as 8 with P1 at 40 um | 496.8 uW | 253.7 | 169.9 | 69.9 | 0.90 ns |
| 10 | as 8 with P1 at 20 um | 492.9 uW | 253.1 | 166.6 | 69.9 | 1.13 ns |
| 11, committed | as 8 with P1 at 24 um | 493.4 uW | 252.9 | 167.3 | 69.9 | 1.00 ns |

In attempt 1 the narrower P1 and P0 moved every switch beyond them 2.6 um toward the middle of the core, and the boosted gates of the four samplers took about 20 fF more wiring each, which the boosters pay in every conversion. The layout now leaves the fingers that P1 gave up as space. Attempt 6 met the power row, but P1 and P0 then held XN so loosely at the sample that P0 stood above 1.98 V of Vgs for 2.36 ns at ff_hot, and one more core device (XM7 of S2, 2.188 V for 0.1 ns) broke the overstress rule, so it was left out. P0 went back to 30 um, and P1 is the narrower of the two widths tried (20 and 24 um) that keeps P0's time under the listed 1.06 ns. Attempt 5 saved another 5.7 uW but delayed sign by 145 ps and the first track after reset by 156 ps, and it needs the kit's clock-gate cell in the RTL, so it was left out. A delay cell in place of the strobe's eight buffers was not tried in the stage: the kit's dlygate4sd3_1 stops ngspice at ss_cold, where the model of its long high-threshold pfet fails the BSIM4 parameter check.
