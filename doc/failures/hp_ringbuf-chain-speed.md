# hp_ringbuf: chain too slow on the 0.9 V rail

## What failed

The first cut took 1.4 ns from the ring crossing to the ckp and ckn crossing, with stage edges of 300 to 500 ps
at tt, and ckn trailed ckp by about 200 ps.

## Cause

On vbuf a pfet_01v8_lvt (L = 0.35 um, the shortest the kit models) gives about a third of the current of an
nfet_01v8_lvt, and the first cut used a 3:1 width ratio, so every pull-up was slow. The stacked select gates
halved the drive of the first stage, and the cross-coupled inverters at stages 2 and 3 had to be overpowered
before each edge could finish.

## Fix

We moved to a 5:1 pfet to nfet ratio (6:1 in the driver, where the polyphase load sees it), replaced the per-side
stacked select by shared enable devices at four times the input width, and dropped the cross-coupled inverters.
The chain keeps four inversions, so the rising and the falling path each pass two pull-ups and two pull-downs.
A three-inversion version was tried and put the crossing at 0.75 V, since each output edge then saw a different
mix of pull-ups and pull-downs.

## Run

Bench ringbuf at tt, loaded by hp_poly: chain delay 1.21 ns, duty cycle 50.0 %, crossing 37 mV below mid-rail on
both edges.
