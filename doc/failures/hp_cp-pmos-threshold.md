# hp_cp: PMOS mirror on pfet_01v8 had no headroom

## What failed

The first cut used pfet_01v8 at L = 2 um for the ib_cp diode, the UP source and the dummy buffer.
The `cp` bench at tt gave iup_ua = 29.4 instead of about 50, and the diode node sat at 0.65 V.

## Cause

At L = 2 um the pfet_01v8 threshold is close to 1 V, so the diode needed 1.15 V of source-gate voltage
for 10 uA. That leaves little source-drain voltage for the UP source near the top of the control window,
and the resistor stand-in for the ib_cp sink delivered only 6 uA at that node voltage.

## Fix

The mirror, the UP source and the PMOS devices of the dummy buffer are now pfet_01v8_lvt, which take
0.67 V at 10 uA. The `cp` bench at tt then gave iup_ua = 51.0 and idn_ua = 52.2.
