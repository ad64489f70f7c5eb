# Input step read as settling error

## Failure

The settle bench on the extracted core at ss_cold gave 5.46 mV of error and a
time constant of 7 ns, against 0.19 mV on the schematic. The residue itself was
within 0.2 mV of its final value 4 ns after the stack edge.

## Cause

The benches stepped the DC input to the next conversion's value at the start of
each 50 ns frame, 0.24 ns before the clock edge that ends hold. The residue is
read 0.5 ns before ready falls, which is about 0.1 ns after that edge, so the
read fell inside the input's 1 ns ramp. The open samplers and the drawn input
wiring couple about 0.6 % of an input step onto the held output, so a 0.8 V
step moved the read residue by 5 mV. The same step also reached the reads of the
function, transfer, swing and sfdr decks.

## Fix

Every DC step now starts 1 ns into track, after the last residue is read. The
settle bench on the extracted core at ss_cold (`signoff sim signoff/kavos.toml
settle --corner ss_cold`) then gave 0.213 mV and a time constant of 0.311 ns.
The sine of the sfdr deck still moves through hold, as a real input does.
