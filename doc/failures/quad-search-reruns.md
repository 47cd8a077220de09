# quad bench: searches run again up to five times, and samples past the time-out

## What failed

In the quad sweep at every corner (commit c01a090), six of 54 samples passed the bench's 60 minutes
of wall time with ten or more runs on eight cores, and signoff stopped them without figures: tt,
0.25 GHz sample 5; tt, 0.3 GHz sample 6; ss_hot, 0.25 GHz samples 2 and 5; ss_hot, 0.3 GHz sample 5;
ff_cold, 0.3 GHz sample 6. The skew case at tt ran past the time-out too. Each had run a search four
or five times. A sample whose searches run once costs 5 to 10 CPU-minutes; among the samples that
finished, those that ran their searches again took up to 54.5 CPU-minutes (ff_cold, 0.2 GHz,
sample 6).

## Cause

A search is run again with one planned decision fewer whenever it ends at the edge of the codes its
live decisions can reach. Search 2 is planned around search 1's result. Search 1 ends near the null
plus the first read's detector offset and search 2 near the null less it, so with an offset of several
codes under mismatch (7 codes in sample 5, whose two searches end at +7 and -7) search 2's plan is
twice the offset off, and it falls one planned decision at a time until no decision is planned. Search
1 does the same when the preview's parabola misses the first read's result by the offset.

## Fix

The bench was rebuilt without planned decisions. It now measures the detector's threshold in each swap
state on the transistors and runs the SAR against them in Icarus, so no search runs on the transistors
and none is run twice (doc/quad.rst). Both searches from reset still run closed on the transistors once
in CI (``quad_closed``) and for every sample in ``make quad``.

## Run

`signoff sim signoff/sweeps/quad.toml quad --corner tt,ss_hot,ff_cold -j 6` (build/quad-all), the
folders of the stopped samples list their search runs (search1_0 to search1_4, search2_0 to
search2_4).
