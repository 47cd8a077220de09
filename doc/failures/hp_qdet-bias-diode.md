# hp_qdet: preamplifier starved by a pfet_01v8 bias diode

## What failed

The first cut took ib_det into a pfet_01v8 diode of W = 2 um, L = 1 um. An operating point of the
`qdet` deck at tt put ib_det at 0.54 V, so the 105 kOhm stand-in for the hp_bias sink drew 5 uA, the
preamplifier tail ran at a quarter of its 20 uA and its gain was about 2.

## Cause

The pfet_01v8 threshold at L = 1 um is near 1 V, and the diode needed 1.36 V of source-gate voltage
for 10 uA. The stand-in, like hp_bias itself, expects the consumer's diode near 0.75 V.

## Fix

The diode (MPD) and its 2x copy (MPM) are pfet_01v8_lvt at W = 20 um, L = 2 um, as in hp_cp. The same
operating point then gave ib_det at 1.12 V and 10.6 uA through the diode.
