# hp_qdet: null moved by the simulator's time step

## What failed

The averages are compared to about 0.2 mV, which is 0.01 deg or 0.1 ps at 0.25 GHz. With the usual
50 ps maximum step and reltol = 1e-3, the settled difference of the two averages at tt, 0.25 GHz and
Q on time was -2.6 mV (0.12 deg). The second pair of Q sources that makes the 3 deg step moved it by
2.6 mV before the step was taken, although their output was not yet used.

## Cause

Each gate output edge is placed by the integrator to within about a picosecond, and the averaging
turns that error into a DC shift. Any extra breakpoint, here the edges of the unused sources, changes
the time points near the gate edges and so the result.

## Fix

The deck runs with a 10 ps maximum step and reltol = 1e-4. Repeating the run with a 5 ps step and
reltol = 1e-5 gave +0.20 mV against +0.17 mV, so the remaining error is about 0.002 deg. The stepped Q
sources now start at the step, so before it the deck has the same breakpoints as one without them.
