# hp_ring: the control stage's noise takes most of the jitter budget

## What failed

The noise budget puts 6.4 ps rms (10 kHz to 25 MHz) on the ring's bias chain alone at tt, against
4 ps for the whole ring in the plan's budget, and 7.4 ps in all (N = 5, tt, schematic netlists, lock
point typed in from the loop notes, estimate from the model). At ss_hot the bias chain gives 9.6 to
11.6 ps and the total 10.5 to 12.6 ps over N = 4 to 6, and at ff_cold 11.4 ps at N = 5, against the
10 ps limit (lock points from the `osc` bench at those corners).

## Cause

The V-to-I stage (MIN with RDEG), the pc diode and mirror (MPC, MPM), the floor mirror and the nb diode
(MND) drive all six tails together, so their noise moves the frequency as a noise on vctrl would. A
.noise run with the ring's outputs held reads 95 nV/rtHz at 1 MHz referred to vctrl (mostly thermal
noise of MPC, MND and MIN), and the charge-kick sensitivity turns the same chain into 104 nV/rtHz. At
K_vco near 100 MHz/V that is -103 dBc/Hz at 1 MHz, ahead of the ring stages' own thermal noise
(-117 dBc/Hz).

## Fix

None in the budget script. The stage needs a larger gm for its noise (more current in MIN and the pc
branch, or less degeneration with a longer MIN), or a smaller mirror gain from pc to the tails so that
MND and MPM carry more current. Either changes K_vco and the band plan, so it belongs with the ring.

## Run

`model/noise_budget.py` on `tests/cases/lock_point_tt_n5.txt` at tt, as a command bench; the 95 nV/rtHz
figure from a .noise of v(xring.nb) referred to the vctrl source in the same held state.
