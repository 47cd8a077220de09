# hp_ring: the ring followed its switches, not its tails

## What failed

The first cut of the redesigned ring (both edges starved, switches of 12/0.35 um PMOS and 6/0.35 um
NMOS, tails of 90/0.7 um at 4.5 times the reference) ran at 0.283 to 0.318 GHz in band 0 over 0.5 to
1.1 V at tt, only 12 % of tuning. Its control stage alone, in a DC sweep with the same sizes, moved the
tail reference from 45 to 63 uA over the same range, 35 %.

## Cause

The frequency grew as about the third power root of the tail current. With small switches, each
inverter's current was set by its switch for most of the slow input edge, so the tails only limited
the end of each transition.

## Fix

The switches are now 32/0.35 um (PMOS) and 16/0.35 um (NMOS). With tails of 160/0.7 um at 4 times a
reference of twice the width, band 0 tuned from 0.313 to 0.375 GHz over 0.5 to 1.1 V at tt (+20 %). The
final sizes are beside the devices in the schematic.

## Run

Development deck: the `osc` bench's ramp with bands 0 and 7 only, tt, schematic; before and after.
