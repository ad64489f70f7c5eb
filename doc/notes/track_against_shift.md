# Track against the shift at the end of hold

## Failure

Measured at the switch gates, P0 closed 39 ps before the down shift's
switches opened at the end of hold (gaps bench at tt, schematic). For that
time CX joined VCM to VFS/2 through the DN vcm_switch and P1, and B2 to VSS
through DN and P0, while R2 was closing.

## Cause

The phase generator kept track apart from the strobe only. At the end of
hold the same clock edge raises track and drops pos or neg, and the two paths
through the sequencer and the drivers are about as long, so nothing ordered
them. The gaps bench measured the pair only at the start of shift, where the
sequencer's own timing separates them by 9.5 ns.

## Fix

The track enable also waits for dposb and dnegb, the rail-level outputs of
the shift drivers, and the complement enable takes the same condition through
a NAND. The gaps bench now measures the pair at the end of hold: 309 ps at
tt, 509 ps at ss_cold and 235 ps at ff_hot.
