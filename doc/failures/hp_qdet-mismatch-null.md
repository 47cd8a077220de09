# hp_qdet: one mismatch sample of six outside the null limit

## What failed

With the pass-gate exchange and its mirrored dummy, the `qdet` bench at tt, 0.25 GHz with six
mismatch samples (schematic) gave null_deg = -0.116, -0.149, +0.129, +0.099, -0.331 and -0.162. Sample 5
is outside +-0.3 deg, with read 0 at -0.749 and read 1 at +0.087. Release 0.1's multiplexer exchange had
three samples outside, the worst at -0.82 deg.

## Cause

Not separated. The reads of each sample differ by up to 2 deg, so the comparator's offset is large
and the exchange removes it. What stays is common to both reads. The bench's own phase drivers (kit
inv_4 cells, which carry mismatch too) take part in it: the exact quadrature is set at their inputs,
and in sample 5 Q+ already lagged I+ at the detector's pins by 0.11 deg more than 90 on rising edges
and 0.32 deg on falling edges (read from the step run's waveforms). I- and Q- are not written by the
deck, so the full error at the pins was not computed.

## What was tried

| attempt | result (qdet, tt, 0.25 GHz, schematic) |
|---|---|
| pass gates alone, no dummy | -1.253 deg without mismatch (the failure note on the exchange load) |
| pass gates with the mirrored dummy exchange | -0.004 deg without mismatch; 5 of 6 samples within +-0.3 deg, worst -0.331 |
| sample 5 again with the search runs at release 0.1's 82 ns instead of 60 ns | -0.331 deg, both reads unchanged, so the shorter runs are not the cause |

## Next step

Write all four detector pins in the step run and give the null against the quadrature error that the
pins actually carry (mean of both edge directions, as the XORs see it), so that the drivers' skew is
left out of the detector's figure.
