# quad bench: dec read before the latch had settled at ss_hot

## What failed

At ss_hot, 0.2 GHz, sample 2, the trip search in the swap-high state found no trip within 9 mV of the
swap-low one, and read dec = 0 at a difference 8.8 mV above it (schematic, first tries of the bench).

## Cause

The trip runs read dec 1 ns after the strobe source rose. At ss_hot the strobe reaches the latch
through a kit buffer and the and2b in 0.25 ns, the latch decides about 0.4 ns later, and the SR latch
and output inverter take dec across mid-rail at about 1.2 ns, so the run read a dec still on its way
(0.11 of vdd), whichever way it was going.

## Fix

dec is read 1.6 ns after the strobe source, and a trip run whose dec lies between 0.2 and 0.8 of vdd
is an error instead of a decision.
