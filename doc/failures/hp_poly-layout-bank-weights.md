# hp_poly layout: bank bits that are not binary

## What failed

On the drawn block the bank's steps spread from 0.048 to 0.241 deg at tt, 0.2 GHz, against 0.111 to
0.193 deg on the schematic with the same mean (polyphase bench at commit 2e46429, extracted and
`--schematic`). The largest step is the bit-0 step and the carry into code 16 is the smallest. At
ff_cold, 0.2 GHz trim_step read 0.306 deg against its 0.3 deg. DRC and LVS pass it. The finding is DR40.

## Cause

Every bit node carries 1.2 to 1.6 fF of wiring to vss that does not scale with the bit, mostly the line
from the bank down to its switch, on top of about 0.2 fF a unit. An off unit loads s3 through that node,
so bit 0 weighs about one and a half mean steps.

## What was tried

The layout of commit 17fb8dc shortened the bit lines (switches hung under the tap), which brought
trim_step at ff_cold, 0.2 GHz to 0.27 deg, but the bit nodes still read 1.33, 1.32, 1.67, 2.50 and
5.20 fF.

The review proposed a bank of unit cells, each unit with its own switch of the bit-0 size. Before
drawing it we split the schematic's switches that way (16, 8, 4, 2 and 1 switches of 0.43 um per
output, each with its own unit) and ran the polyphase bench at tt, 0.25 GHz on both netlists (scratch
runs on the schematic of commit 9fc7982). The reach fell from +4.85 and -5.15 deg to +4.61 and
-4.91 deg, because 31 small drains carry more junction perimeter than five scaled ones, and the run took
273 s against 213 s, since every bench that simulates hp_poly would carry 104 more transistors. With the
trim reach at ss_hot already short, that bank was not drawn.

## Fix

The layout of commit 619aa1d keeps one switch per bit, but each switch now sits in the gap directly
above its own run of units, turned so that its width lies along the row. Its drain rises through one
via stack into the run's plate, so a bit node is its units, that stack and the drain, and there is no
bit line at all. Bit 4's two rows each get a 3.4 um switch, joined on m2 between their stacks, which LVS
merges into the schematic's 6.8 um. The gates drop to the trim tracks on m2 in the column gaps. The
bit-4 units are now 1.2 um like the others, since 1.19 um had been chosen to match the schematic's
carry and left the drawn block's carry step at about 0.6 of its neighbours.

| bit node to vss (fF), extraction | bit 0 | bit 1 | bit 2 | bit 3 | bit 4 |
|---|---|---|---|---|---|
| commit 2e46429 | 1.81 | 1.73 | 1.97 | 2.79 | 5.39 |
| commit 17fb8dc | 1.33 | 1.32 | 1.67 | 2.50 | 5.20 |
| commit 619aa1d | 0.42 | 0.56 | 1.29 | 1.50 | 3.57 |

In the polyphase bench with the block of commit 619aa1d (extracted, every corner), the largest step is
0.170 to 0.245 deg and the smallest 0.064 to 0.101 deg. At tt, 0.2 GHz the steps lie within 0.098 and
0.197 deg against 0.048 and 0.241 deg before, and ff_cold, 0.2 GHz reads 0.245 deg against 0.27. The
smallest step is still the carry into code 16 (into 17 at ss_hot, 0.3 GHz), since the bits below still
carry a little more per unit than bit 4 (0.42 fF on the bit-0 unit against 0.22 fF on a bit-4 unit), and
the largest is one of the first codes on either side. The
polyphase bench now prints the smallest step as a reported row (poly_trim_step_min).

## Status

Fixed as far as the binary weights go. With the sixth bit (layout of commit 01b6aaa, 1.25 um units) the bit
nodes carry 0.43, 0.56, 1.30, 1.50, 3.20 and 6.98 fF, about 0.2 fF a unit on bits 4 and 5, and the
largest step at ff_cold, 0.2 GHz is 0.226 deg (polyphase bench at that commit, extracted). The trim
rows with this layout are in the failure note on the extracted polyphase.
