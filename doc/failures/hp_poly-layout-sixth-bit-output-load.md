# hp_poly layout: the sixth bit's switches loaded the outputs

## What failed

The first cut of the sixth bank bit (DR43) put bit 5 in four rows above bit 4, with one 3.4 um switch in
the gap above each row and their gate line in the column gap left of the m4 spine. DRC and LVS passed,
but every output carried 19.2 fF to vss against 10.2 fF on the five-bit layout of commit 619aa1d. A
femtofarad on the R_L node costs about ten times as much trim reach as one on s3 (failure note on the
extracted polyphase), and it takes swing at hp_obuf's inputs.

## Cause

Each switch's source is the output. It runs on m1 along its row gap to the dummy column and then on m2
to the output line, and the output line on m3 runs down past the new rows to the lowest source line.
Four more rows gave four more source lines, each about 17 um long with the switches left of the spine,
and 12.8 um more output line.

## What was tried

Capacitance to vss from `signoff extract` (fF), 1.2 um units, and the smaller side's trim margin at
ss_hot, 0.3 GHz in the poly bench (signoff runs of hp_poly on the working tree before commit 01b6aaa,
run folder build/runs/hp_poly, extracted). The last row is the layout of commit 01b6aaa.

| bit 5 | units | ip, qp, qn | in | bit-5 node | margin |
|---|---|---|---|---|---|
| four 3.4 um switches, gate line left of the spine | 1.2 um | 19.19 | 18.46 | 6.49 | 3.82 deg |
| four 3.4 um switches, gate line under the spine | 1.2 um | 17.43 | 16.71 | 6.60 | 3.86 deg |
| two 6.8 um switches, each feeding the row above too | 1.2 um | 14.94 | 14.23 | 6.92 | 3.95 deg |
| the same | 1.25 um | 14.99 | 14.28 | 6.98 | 4.03 deg |

## Fix

Bit 5 now has two 6.8 um switches, in the gaps above rows 4 and 6. Each one's drain stack also reaches
the plate of the row above with one more via2, so bit 5 keeps DR40's node of units, via stacks and
drains with no bit line, and its node carries 0.22 fF a unit like bit 4's 0.20. The gate line drops on
m2 under the m4 spine, the free column gap nearest the output line, which cuts each source line to
about 9 um. The outputs still carry 4.8 fF more than with five bits, which is the two new source lines
and the longer output line.
