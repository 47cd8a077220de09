# hp_ring: control current flattened at the top of the window

## What failed

The first control stage loaded the V-to-I device (MIN) with a 10/0.7 um pfet_01v8_lvt diode that
also carried the floor current. In a DC sweep at tt the diode node pc fell from 0.66 V at vctrl = 0.4 V
to 0.31 V at 1.3 V, and the band curves of the `osc` bench flattened above 1 V (band 3 rose by only
35 MHz/V from 1.1 to 1.3 V against 140 MHz/V from 0.6 to 0.85 V). A second try with a 40/0.7 um diode
still compressed, and its mirrors gave ratios of 1.6 and 3.0 where 2 and 4 were drawn.

## Cause

MIN went into triode as pc fell. The mirrors also had different finger widths on their two sides,
which puts them in different model bins, and at L = 0.7 um their output resistance was low while nb
rose toward vreg.

## Fix

The diode is now 40/1 um with a x4 mirror of the same finger width, and the floor has its own diode
and x4 mirror so it no longer pulls pc down. The master has the tails' finger width. In the same DC
sweep pc stays at 0.36 V or above up to vctrl = 1.3 V, and both mirrors hold 3.4 to 3.8 (x4 drawn)
from 0.6 to 1.3 V. The `osc` bench at tt gives bands of +-12.5 to 16.3 % over 0.4 to 1.3 V, with
every lock point between 0.80 and 0.91 V.
