# noise budget: K_vco check fails on the redesigned ring

## What failed

The `model` bench calls the noise budget at each N. On the ring of release 0.2 the script stopped at
every corner with "the sensitivity gives K_vco = 5.9 MHz/V but the control step 83.4 MHz/V, so the bias
points do not resolve the cycle" (tt, N = 4, schematic), and no random jitter figure came out. The same
script had agreed within 20 % at every point on release 0.1's ring.

## Cause

The script read the control gain at each bias point from the noise of vctrl's 1 kOhm source
resistance, which gives its square and so loses its sign. Release 0.1's ring was starved at the
pull-down alone, so the gain had one sign around the whole cycle and its magnitude served. The new
ring is starved at both ends: vctrl adds current into o1p while the pull-up conducts and takes it out
while the pull-down does, and the impulse sensitivity changes sign between the same two parts of the
cycle. With the sign dropped, the two halves cancelled in the mean and the gain came out about 14
times low. The noise of the shared sources (bias chain, regulator, bias cell) was read through the same
unsigned densities and was underestimated the same way.

## Fix

Each bias point of the ring noise run now has a one-point ac run from vctrl that prints the signed
current into o1p (`read_gains`), checked against the magnitude that the noise run gives (within 5 %).
The control gain is the mean of the sensitivity times that signed gain, and each shared source is given
the control gain's sign at each bias point (`cyclo_dc` with `sign`), since the bias chain feeds both tails
from vctrl's node. The sensitivity check now agrees within 7 to 16 % at tt and ff_cold and at ss_hot
for N = 4 and 5 (for example 91.0 against 83.4 MHz/V at tt, N = 4), and the estimate is 8.64 ps at tt,
8.61 ps at ff_cold and 10.14 ps at ss_hot, N = 4, against the row's 10 ps. At ss_hot, N = 6 (band 0,
the fastest point of the slow corner) the check still fails, 106.9 against 80.9 MHz/V, so that point is
not estimated. The sensitivity reads the gain high at every point, most at the points where the ring
runs fastest for its corner; the held bias points take the transfer as quasi-static, which fits less as
the edges fill more of the cycle. That is a reading of the figures, not a measured cause.

The largest shared sources at ss_hot, N = 4, each alone: the nb mirror's diode xring.xmnd 3.6 ps, the pc
load xring.xmpc 3.3 ps, xbias.xmn1 2.4 ps, the follower xring.xmsh 2.2 ps and the mirror xring.xmpm 2.0
ps. The mirror's noise reaches the six NMOS tails 15.6 times over (104/40 each), so a design that lowers
the random jitter lowers gm/Id of that mirror and its tails together; that touches every ring row and
waits for its own attempt.

## Run

`model` bench at tt, ss_hot and ff_cold (schematic), before: CI run of release 0.2; after:
`signoff sim signoff/hubphase.toml model` with hp_lf at R1 11.8k, C1 39.1p, C2 1.12p.
