# hp_ring: regular-Vt devices do not switch on a 0.9 V rail

## What failed

The first ring was drawn with nfet_01v8 and pfet_01v8 on vreg = 0.9 V. In a hand deck at tt, with
the tail bias at its full value, it ran near 0.1 GHz against a target of about 0.5 GHz for the top
band.

## Cause

At tt a pfet_01v8 of W = 2 um, L = 0.3 um passes under 1 uA at a source-gate voltage of 0.9 V, and an
nfet_01v8 of the same size passes about 50 uA. The threshold of the regular devices is too close to
vreg, so the pull-ups barely conduct.

## Fix

Every device on vreg is now nfet_01v8_lvt or pfet_01v8_lvt. Only the band switches stay nfet_01v8,
because their gates see the 1.8 V band bits and a regular device leaks less when off. The `osc`
bench at tt then gives 0.15 to 0.53 GHz over the eight bands.
