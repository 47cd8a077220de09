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

## The half-period searches

With hp_obuf's fixed levels and trim (67 devices each), the new hp_ringbuf and hp_poly and hp_qdet's
duty mode (212 devices with its decode), the chain alone costs about 2.4 CPU-s a period at tt,
0.25 GHz, and three searches need about three times the code reads. Run as before, with the detector
on the chain, a sample took 11 to 22 CPU-minutes in scratch runs, so 54 samples would pass CI's wall
time. The bench now splits the work (doc/quad.rst): the chain runs one transient for the whole sample
through ngspice's pipe mode, so it starts once, with its code pins on DC sources rather than 26 kit
buffers (a third of its devices), one read period a code and the default reltol; and hp_qdet runs
alone on the chain's replayed outputs. Scratch runs by hand on the final cells, with four runs sharing
the machine, took 5.7 CPU-minutes (tt, 0.25 GHz, sample 1), 7.5 (ss_hot, 0.2 GHz, sample 2) and 7.6
(ff_cold, 0.3 GHz, sample 1); the comparator's trip runs, about 2.9 s each and six brackets a sample,
were a third of that, so their resolution went from 0.25 to 0.5 mV and the detector's reads from
three periods to two before the CI run. The cost of hp_qdet's decode is in its own note.

In the CI run of commit 2372c4f (clean clone, eight runs at once) the 54 samples took 150.7
CPU-minutes, 2.3 to 3.5 a sample, with three periods of settling a code and twelve for the kept codes.
The two closed searches on the transistors are single runs of about 20 (I/Q) and 30 (half-period)
minutes; the configuration lists their rows first among the project's rows, since signoff starts the
runs in the order of the rows and they would otherwise set the run's wall time. The README's time
table has the figures of the CI run that the release names.
