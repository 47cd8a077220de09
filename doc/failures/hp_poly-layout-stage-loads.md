# hp_poly layout: unequal loads on the four nodes of a stage

## What failed

The schematic's four outputs are in quadrature within 0.001 deg at code 0. The drawn block puts qn
0.118 deg off half a period after qp (AC deck of the review, tt, 0.25 GHz, commit 2e46429), and the
polyphase bench at tt, 0.2 GHz reads the Q pair 0.116 and 0.100 deg off on rising and falling edges,
against 0.004 and 0.002 deg on the schematic. The finding is DR41.

## Cause

The tracks of a channel are alike, but the stubs that reach them cross different tracks and shields on
different layers, so the 270 deg node is the heaviest in every stage (29.10 to 30.00 fF on s3 at commit
2e46429), and the in output, in the last slot, lacks a neighbour. Making every node's load its stage's
mean took the Q pair's error to 0.025 deg in the same deck.

## Fix

Every track reached from the same side on the same layers, or the track order mirrored between
channels, and a dummy edge beside the in slot. Not drawn yet (the layout of commit 17fb8dc still gives
18.8 to 20.2 fF on s2); it stands in signoff/pending. The error is a pair spacing, which the half-period
trim can take at the cost of part of its range.
