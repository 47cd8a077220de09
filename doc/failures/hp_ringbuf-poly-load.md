# hp_ringbuf: slow edges into the real hp_poly

## What failed

When the 1.5 kohm and 1 pF stand-in was replaced by hp_poly, the ckp edges (20 to 80 % of 0.9 V) slowed from
136 and 93 ps to 268 ps rising and 402 ps falling, and the power drawn from vbuf rose by half.

## Cause

Each hp_poly input carries a 0.75 pF MIM capacitor straight to the next phase node, so the driver sees that
capacitor with no resistor in between. The first driver (15 um nfet) had about 400 ohm of pull-down.

## Fix

The driver went to 26 um and 156 um (6:1) and stage 3 to 10 um and 50 um, which keeps a fanout near 3.3.

## Run

Bench ringbuf at tt: edges 213 ps rising and 201 ps falling, duty cycle 50.0 %, 1.39 mW drawn from vdd.
