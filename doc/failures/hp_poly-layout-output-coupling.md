# hp_poly layout: coupling between the outputs of the first cut

## What failed

The first cut of the layout passed DRC and LVS, but the poly bench (tt, 0.25 GHz) read -2.94 deg at
code 0 at hp_poly's differential outputs, against -1.99 deg on the schematic, and the trim margin fell
from 2.79 to 1.36 deg. The four branches had matched to within 1 % in every stage.

## Cause

In the first cut every node ran on a full-width m2 track in a channel of four, at 0.4 um spacing, and the
four outputs shared one such channel in the order ip, qp, qn, in. Magic gave 12 fF between neighbouring
outputs (ip to qp, qn to in), about 2 % of an output's load. This couples a part of the I pair into the Q
pair with the same sign on both sides, which turns Q towards I and reads as a negative error. The stage
channels had the same kind of coupling (13 fF between neighbours), which a linear track order cannot make
cyclic, so the 270 to 0 neighbour pair had none.

## What was tried

Poly bench, tt, 0.25 GHz, scratch runs of uncommitted cuts of the script unless named.

| layout | error at code 0 | Q reach | I reach | margin |
|---|---|---|---|---|
| schematic (no wire loads) | -1.99 deg | 2.79 deg | 7.12 deg | 2.79 deg |
| first cut, shared output channel | -2.94 deg | 1.36 deg | 7.14 deg | 1.36 deg |
| outputs local to their slots, vss shields between tracks | -2.43 deg | 2.18 deg | 7.26 deg | 2.18 deg |
| as above, 0.3 um tracks at 1 um pitch, shorter stage channels (commit f4db07c) | -2.40 deg | 2.21 deg | 7.27 deg | 2.21 deg |
| f4db07c without the m4 to m3 overlap that Magic counts over each MIM | -2.21 deg | 2.39 deg | 7.12 deg | 2.39 deg |
| dummies off s3 and tied to vss (committed with this note) | -2.31 deg | 2.33 deg | 7.21 deg | 2.33 deg |

## Fix

Each output now stays in its own slot with its R_L, series capacitor, bank and switches, so no output
track runs beside another. Every node track lies between two vss shields, which gives every node the same
neighbours. The remaining 0.4 deg against the schematic comes from load that every node carries alike
(about 27 fF on s1, 25 fF on s2 and 29 fF on s3 to vss) and from Magic's count of the m4 to m3 overlap over every
MIM (84 aF/um², about 4 % of each capacitor), which the kit's generator draws the same way.
