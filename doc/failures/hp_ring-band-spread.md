# hp_ring: bands narrow at ss_hot and sit high at ff_cold

## What failed

Release 0.1's ring missed the band plan at both outer corners (`osc` bench, schematic): at ss_hot the
bands narrowed to about +-9 % and adjacent bands overlapped by -8.3 %, and at ff_cold the lowest band
started at 0.2027 GHz, so 0.2 GHz would have locked at 0.36 V. Read on a slow ramp of vctrl, the tt
curves were flat below about 0.65 V (band 7 stayed at 0.181 GHz from 0.4 to 0.7 V) and their gain went
from 190 MHz/V near vmid to 40 MHz/V at 1.3 V.

## Cause

Only the pull-down of each inverter was starved. The pull-up was a strong PMOS, so part of every cycle
was out of the control's reach, and that part grew at ss_hot where the PMOS is weakest. The V-to-I
device (1/4 um with 4 kOhm) carried almost nothing below 0.6 V and went into triode above 1 V because
its drain sat on a diode at 0.37 V. The band step was set for the plan's assumed spread, not the
measured one.

## Fix

Both edges are now starved, from PMOS and NMOS tails that copy one reference. The reference is the sum
of two degenerated NMOS branches, one on vctrl and one on vreg (the floor, so the ring never stops), and
a wide follower shifts the PMOS reference's gate below its drain so the vctrl branch stays saturated to
about 1.2 V. The switched unit is 16 fF against about 175 fF of fixed node load (from the ratio of band 0 to band
7 at tt), so adjacent bands are 4 to 11 % apart.
The figures at every corner are in the ring's design note.

## Run

`osc` bench at tt, ss_hot and ff_cold, schematic, before (release 0.1's ring, and the same ring on the
ramp at tt) and after.
