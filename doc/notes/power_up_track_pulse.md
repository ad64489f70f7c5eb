# Track pulse during the supply ramp

## Failure

The function bench at ff_hot found 17 conversions where the deck makes 16,
and the bench failed although every real conversion was right.

## Cause

The sequencer's flip-flops have a synchronous reset, so they hold an unknown
state until the first clock edge that sees the supply up. At ff_hot track and
ready pulsed for under a nanosecond during the 10 ns supply ramp, and the
measurement took that track fall as a sample.

## Fix

The measurement takes a sample only where track falls after at least two
clock periods high, which a real track phase (three periods) always gives.
A unit test plants such pulses before the first conversion. The first real
track phase samples afresh for three periods, so the pulses do not reach
the first conversion.
