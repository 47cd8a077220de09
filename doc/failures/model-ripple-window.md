# model bench: vreg's ripple read while the regulator still rings

## What failed

With the ring's control chain at 2.6 times its current, the `model` bench gave ripple_jitter_pp_ps
8.44 ps at ff_cold, N = 4, against the stretch row's 8 ps (7.09 ps before the change), and the
rejection it printed for vreg at ss_hot fell from 44.9 to 37.2 dB. A change of the ring's load alone
should not move the regulator's rejection by 7 dB.

## Cause

The ripple run starts from its operating point, and vreg rings down after the start for longer than
the 40 ns the bench waits. In the bench's own run (ss_hot, the control chain before the change) the
20 MHz sine fitted over 50 ns windows starting at 10, 20, 30 and 40 ns reads 996, 548, 248 and 83 uV
on vreg, and the same circuit run for 150 ns settles at about 140 uV from 60 ns on. The bench's
window (40 to 98 ns) read 57 uV.
With the chain at 2.6 times the current vreg settles faster, so the same window read 135 uV, close to
its settled 152 uV. Most of the step in the printed rejection is the window, not the ring.

Settled figures from a 150 ns run of the same circuit (ring at the N = 5 lock point, hp_ringbuf and
hp_poly as load, 10 mV of 20 MHz on vdd, window 60 to 150 ns, ss_hot, schematic):

| ring | vreg ripple | ring's gain from vreg | ring's frequency swing |
|---|---|---|---|
| control chain before the change | 145 uV | 396 MHz/V | 57 kHz |
| chain at 2.6 times the current | 153 uV | 428 MHz/V | 65 kHz |
| the same with the floor's gate low-passed (attempt 2) | 154 uV | 358 MHz/V | 55 kHz |

So the larger chain makes the ring about 14 % more sensitive to ripple at 20 MHz, and the bench
reported about twice that, while it had understated the ring before the change.

## Fix

The ripple run now waits 100 ns before its window (60 ns were enough in the settled run above), so
its stop moved from 98 to 158 ns. The floor's low-pass lowered the ring's sensitivity (with the old
40 ns wait the bench then gave 3.75 to 4.90, 6.91 to 7.05 and 4.80 to 5.91 ps at tt, ss_hot and
ff_cold, against 3.61 to 4.70, 6.64 to 6.84 and 5.37 to 7.09 ps before the chain's change), but it was
not kept: its pole broke the model's agreement (the note on the control chain's noise).

With the longer wait and the kept ring, the bench gives 3.58 to 5.08, 5.30 to 5.73 and 4.89 to
6.25 ps at tt, ss_hot and ff_cold (run folder build/model-b, model on the schematic's parameters).

## Run

`model` bench at ss_hot and ff_cold, before and after the change (schematic). The settled figures
come from a development deck that copies the bench's ripple circuit and runs it for 150 ns.
