# quad: a sample costs fifteen CPU-minutes

## What failed

The `quad` bench at tt, 0.25 GHz, no mismatch (schematic) took 918 s of CPU for one sample. The
locked rows need 54 samples (six at each corner and frequency), about 14 CPU-hours, where the plan
allows the bench 30 to 40 CPU-minutes of the 200 that CI may spend.

## Cause

The chain on transistors (hp_bias, the vbuf hp_reg, hp_ringbuf, hp_poly with both trim banks, two hp_obuf
and hp_qdet with its dummy exchange, about 15 ms a time point) costs 1.65 CPU-s per ns of simulated time
at 200 steps a period and reltol = 1e-4. One sample simulates 556 ns: the preview (80 ns) and, in each
search, two live decisions behind the SAR's own waits of 5 and 4 reference cycles (222 ns a search, then
32 ns at the kept code). The preview alone costs more than two minutes, so no scheme that keeps the
real waits of even one decision fits 40 s a sample.

## What was tried

| attempt | result (quad, tt, 0.25 GHz, schematic) |
|---|---|
| first decisions of each search planned at time zero from the preview, averages preset, two live decisions a search | 918 s, error after trim 0.375 deg |
| the same at 40 ps steps and reltol = 1e-3 | 413 s for the same three runs (the script then stopped at a race in the wrapper's log of the kept code, since mended); preview edge errors within 0.043 deg of the 200-step run |

## Fix

The bench no longer waits for the detector on the transistors. A sample reads the four instants and the
detector's levels at a few codes back to back, finds the comparator's trip by runs of a few
nanoseconds, and runs the SAR in Icarus against the thresholds, about 100 periods and a dozen short
runs in all (doc/quad.rst). The searches on the transistors run once in CI at tt (``quad_closed``) and
for every sample in ``make quad``.
