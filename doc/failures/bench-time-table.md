# bench time table: the folders' file times counted the wait for a core

## What failed

The README's table of CPU time for each bench of the CI run of release 0.2 came from the file times of
each run folder (first deck written to last file), on the reading that with one run per core the wall
time of a run stands for its CPU time. It gave the detector bench 104.8 minutes for its 15 runs. The
same 15 runs took 30.8 CPU-minutes (`/usr/bin/time` of `signoff sim signoff/hubphase.toml qdet -j 5`,
1848 s user), and one of them 80 s alone.

## Cause

signoff writes a run's deck when it queues the run, not when a core takes it, so a folder's file times
hold the wait for a core as well as the run. Every bench whose runs waited behind others was counted
high, the sum too.

## Fix

Each run now prints its own time, and `bench/run_times.py` reads that and nothing else: every deck ends
its control block with `rusage totalcputime`, which prints ngspice's time since it started ("Total
elapsed time"), and every command bench prints `cpu_minutes` for its script and every simulator it ran.
A run that printed no time fails the table. The Python post scripts after a deck are not counted.

## Run

`signoff sim signoff/hubphase.toml qdet -j 5` timed whole; `bench/run_times.py` on a run of the cp,
reg, logic and reset benches.
