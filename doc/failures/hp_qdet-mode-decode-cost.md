# hp_qdet: the mode decode doubles the cell's simulation time

## What failed

With the pair modes the cell grew from 118 to 212 transistors and adds no switching node, yet a
chain-free deck of hp_qdet (hp_bias, the qdet bench's inv_4 drivers and 50 fF loads, I/Q mode,
swap = 0, tt, 0.25 GHz, 10 ps steps, reltol 1e-4, 120 ns) took 60.2 s of transient time against 30.2 s
before, run side by side on the same machine (schematic, scratch decks). The iterations grew by
7 % only.

## Cause

The same deck with the 58 decode transistors replaced by ideal sources on the enable lines took
32.4 s against 23.0 s for the old cell in a second side-by-side pair, so the 32 new pass-gate devices
cost about 40 % and the static decode about as much again. The enables drive the gates of the pass
gates, whose overlap capacitance most likely couples every phase edge onto them, so the inv_1 and nand3_1 cells
that hold them are never quiet and are solved at every step like switching logic. This was not
checked further.

## Fix

Not made yet. Ways to try: fewer decode cells (the six enables are one-hot, so each needs one gate and
one inverter at least), a small capacitor on each enable line so that the edges no longer move it,
or enables built from fewer, larger devices.
