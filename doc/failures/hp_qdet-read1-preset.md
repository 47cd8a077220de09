# hp_qdet: read 1 searched before its averages settled

## What failed

At tt, 0.2 GHz, the null search of read 1 stopped with "dec is not monotonic in the Q delay". Its
first runs started from read 0's settled averages with gates A and B exchanged and lasted 80 ns.

## Cause

Exchanging the inputs keeps each gate's output intervals but swaps which of its inputs rises and
which falls at each edge, and the kit gate's rise and fall arcs differ. The first-section averages of
read 1 sit 3 to 4 mV from the exchanged read 0 values, and they were still settling at the strobe.

## Fix

Read 1 first settles for 200 ns with Q on time and keeps its own averages as the start of every later
run. The `qdet` deck at tt, 0.2 GHz then closed both reads in two runs each.
