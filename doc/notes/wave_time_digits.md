# Waveform time printed with too few digits

## Failure

In the CI run of 10cddd3 (2026-12-24, 8 cores), the sfdr bench's post failed at tt, mismatch sample 3, with `waves.txt: time does not increase`, and the row sfdr_mismatch gave no value there. ngspice itself had ended without an error. Rows 30669 and 30670 of that record both read 1.37600000e-06 s, with different node voltages.

## Cause

The decks wrote their records with `option numdgt = 8`, nine significant digits. At 1.376 us, a breakpoint of the sine source, the solver took a step of a few femtoseconds past the breakpoint, and nine digits print both instants alike. python/kavos/waves.py refuses a record whose time does not increase, as it should: the two rows are different solutions, and a repeated time makes every interpolation there ambiguous.

## Fix

Every deck that writes a record with wrdata (aperture, function, model, noise, power, settle, sfdr, swing) now sets `option numdgt = 12`, thirteen significant digits: 0.1 fs at 1.3 us. The reader still refuses a repeated time, and tests/cases/repeated_time_waves.txt, the two rows as they were printed, is one of the garbled records that tests/test_conversions.py expects it to refuse.
