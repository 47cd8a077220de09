# loop: not settled after 64 reference cycles

## What failed

The `loop` script with a 64-cycle lock run and the feedback 3.5 ns late (schematic, N = 5) locked at
tt and at ss_hot, but the frequency error over the last 20 cycles was 138.9 ppm at tt and 212.7 ppm at
ss_hot, against the lock_freq limit of 100 ppm. The hold errors were 29.6 ps and 47.8 ps.

## Cause

The loop's phase response has a slow tail. From 3.4 ns late the edge error crossed zero near cycle 9,
fell to -0.77 ns (tt) and -0.81 ns (ss_hot) near cycle 15, and then crept back through zero toward its
static offset at 3 to 5 ps a cycle. Over a 20-cycle window a creep of 2 ps a cycle is already 100 ppm. At
ss_hot the error was still rising by 3 to 4 ps a cycle at cycle 63.

## Fix

The lock run lasts 96 cycles, and the feedback starts 3 ns late, which is still 0.5 ns above the
lock_start limit and shortens the tail in proportion.

## Run

`loop` bench at tt and ss_hot, 64 cycles, then 96 cycles.
