# Late complements of the phase enables

## Failure

The gaps bench at ss_cold measured six break-before-make gaps above the
planned 500 ps: 1300 ps from the end of the down shift to R2 closing, 1250 ps
for the up shift, 721 ps from R2 opening to the up shift, and 693, 538 and
509 ps elsewhere. Every gap kept at least 150 ps at ff_hot.

## Cause

A copy of the gaps deck at ss_cold, run by hand with the phase enables, the
drivers and the R2 booster nodes saved, showed that ref2b fell 800 ps after
ref2 rose. The complement enables of R1 and R2 were OR gates (or3b, or4bb),
whose output rises through three or four series pfets, while the true
enables were AND gates, whose output rises through series nfets and an
inverter. In those 800 ps the gate pull-down of the vcm_switch (XM9, XM10,
held on by ref2b) fought its booster (XM4), held the gate at 0.15 V and
pulled the boost node bt from 1.62 V down to 1.3 V. After that, the remaining
path to R2 closing was five gate stages from the fall of pos (an OR of pos
with idle, then a four-input AND with two inverted inputs), 644 ps at
ss_cold.

## Fix

The complement enables of ser, ref1, ref2, dpos and dneg are now NANDs of
the same inputs as their AND (nand3b for ref1b, nand4 for ref2b, nand2b for
dposb, dnegb and serb), so each moves no later than its true enable. The trk
pair keeps its OR complement (or3b): at ss_cold trkb falls 215 ps after trk
rises at the start of track, and S1 conducts 108 ps after that, into an
18.75 ns track phase. R2 closes on a NOR of pos and neg, idle and
the two shift drivers' rail-level outputs (nor2 into and4 and nand4). The
trk enable is one size stronger (and4b_4), which took 90 ps off the end of
hold at ss_cold, and the comparator strobe waits one buffer more, because
the stronger trk enable cut S1 off to strobe on to 127 ps at ff_hot.

The gaps bench then gave every gap within 155 to 489 ps (ff_hot and
ss_cold, schematic, `signoff sim signoff/kavos.toml gaps --corner CORNER
--schematic`, 2026-12-23), as doc/blocks.md lists.

## Start-up

With the NAND complements, the first run of the gaps bench at ss_cold left
R1 open for the whole first conversion. That bench ramped the supply over
5 ns and released idle 5 ns later, before the boost capacitor of R1 had
charged (1.1 V across it when idle fell). With ref1b falling first, XM3 let
go of the bottom plate, XM2 lifted the whole capacitor toward the supply, and
the pg node never fell far enough to turn XM4 on. The OR complement had hidden
this, because XM3 held the bottom plate down until the late complement fell. The stage
decks hold idle for 31 ns after a 10 ns ramp, and the gaps bench now does the
same (30 ns) and prints the R1 and R2 gates before the first stack and shift
(2.45 V at ss_cold). The README asks for rst_n to stay low for 30 ns once the
supply is up.
