# model bench: ripple jitter read from a ring still settling

## What failed

The first `model` bench at tt (schematic) printed ripple_jitter_pp_ps = 63.7 to 74.6 against the 12 ps
limit. The supply-to-delay gains behind it were out of all proportion: 61800 ps/V of vbuf for hp_poly,
which is a passive filter, and 703 MHz/V of vreg for the ring.

## Cause

The ripple run measured from 8 ns after its operating point. The ring's control stage takes about 40 ns
to settle from there, so the ring's period fell steadily from 4.041 to 4.003 ns over the 50 ns window and
every stage's delay drifted with it. A 20 MHz sine fitted to one ripple period took most of that drift,
and dividing it by the small ripple on vreg and vbuf made gains hundreds of times too large.

## Fix

The ripple run now waits 40 ns before its window, and each sine is fitted together with a straight line
for what remains of the drift. The two regulators also got a rejection each, where the first cut gave
hp_reg one figure for both. The same bench then gave 4.4 to 6.0 ps, with 36.7 dB of rejection on vreg,
492 MHz/V of vreg for the ring and -106 ps/V of vdd for hp_obuf.

## Run

`model` bench at tt, before and after (schematic).
