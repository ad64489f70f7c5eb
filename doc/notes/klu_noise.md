# KLU and the noise bench

## Failure

With `klu` among the sign-off's ngspice options, every noise run stopped with
"Noise simulation is not (yet) supported with 'option KLU'" and gave no figure.

## Cause

ngspice 45 runs .noise only with its default sparse solver.

## Fix

The configuration keeps the default solver, and only the long transient decks
(function, transfer, sfdr, settle, swing and race) set `.option klu`. A 250 ns
run of the function deck at tt took 139 s with KLU and 194 s without it.
