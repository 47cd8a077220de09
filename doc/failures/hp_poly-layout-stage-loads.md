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

## What was tried

The hp_poly configuration now has a small-signal bench (poly_ac) that drives the block from the poly
bench's driver network and loads it with hp_obuf's input pairs, and prints the four output spacings and
the pair spacings at code 0. On the layout of commit 9fc7982 it reads 0.19 to 0.25 deg for the worst
spacing and -0.18 to -0.24 deg for the Q pair over the nine corner and frequency points (poly_ac at
commit b0d6f39 on that layout, extracted). The schematic reads at most 0.0005 deg.

1. Every resistor and capacitor stub now runs across its whole channel, so each node crosses every other
   track of its channel once on each of its layers, whatever its place in the order. The resistor stubs
   of two successive rows already met through the channel. The loads with their couplings then agree
   within 0.3 fF in each stage, but the load to vss alone still differs by 0.7 to 1.5 fF, the end
   branches (0 and 270 deg) the heaviest. In a scratch AC run (tt, 0.25 GHz, 8 fF on each output) the
   Q pair moved only from -0.23 to -0.21 deg.
2. Netlist swaps on that extraction showed the rest. Equal loads to vss on s1 to s3 left -0.06 deg, and
   adding the coupling that 270 deg lacks to 0 deg (each row of four capacitors is a line, so the ring
   does not close) left -0.05 deg. A wider capacitor gap only halves the coupling (5 and 8 um instead of
   2.5 um gave -0.15 and -0.13 deg).
3. The output capacitors were turned over, with the bottom plate on s3 and the top plate on the output,
   and R_L moved under the output line (for the trim reach, see the failure note on the extracted
   polyphase). The outputs' loads fell from 17.4 to 18.0 fF to 9.9 to 10.2 fF, and their neighbours'
   large plates no longer face them.

With all three in the layout of commit 619aa1d, poly_ac reads -0.07 to -0.11 deg for the worst spacing
and -0.05 to -0.09 deg for the Q pair (poly_ac at commit b0d6f39, extracted). The in output now carries
9.86 fF against 10.22 to 10.23 fF on the other three, so no dummy edge was added beside its slot.

## Status

Two thirds of the error is gone. The rest comes from each stage's capacitors standing in a line, where
the two end branches see one neighbour and the ring does not close. Placing each stage's four branches
in a 2 by 2 block, each turned by 90 deg, would close it, but it changes every channel and is not drawn.
The remaining error is a pair spacing error of under 0.1 deg, which the half-period trim takes with less
than one of its steps, so it stays listed in signoff/pending.
