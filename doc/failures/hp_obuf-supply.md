# hp_obuf: edge moves 0.7 ps per mV of vdd

## What failed

The ripple bench with vbuf and vmid from ideal sources (tt, schematic) gave 14.7 ps peak-to-peak on the
I+ rising edges for 20 mV peak-to-peak of 20 MHz on vdd, 0.73 ps/mV against a budget of 0.1 ps/mV for the
whole chain.

## Cause

Edge errors taken node by node in that run: 0.06 ps at the polyphase outputs, 0.18 ps at the input pair's
diode loads, 2.2 ps at xp (fixed 0.9 V threshold) and 15.5 ps at I+. The node xp falls at only 1.5 mV/ps,
because the polyphase output reaches the buffer as an 80 mV sine, so the final inverter's PMOS turns on at
a point referred to vdd and the edge follows the supply. The inverter's own output edge (4.8 mV/ps into
50 fF) adds to it.

## What was tried

| attempt | result (ripple bench with ideal vbuf, tt, schematic) |
|---|---|
| input pair with diode loads, 2x mirrors into xp | 0.73 ps/mV |
| resistor-loaded preamplifier ahead of the pair (gain near 7) | 0.78 ps/mV, and no change in the polyphase bench at 0.25 GHz (6.0 deg at code 0, largest step 0.289 deg); not kept |

## Fix

Not fixed in this cut. The next step is a faster xp (larger mirror ratio, a smaller final inverter driven
by a second current-mode stage) and a stronger final inverter, which trades against the 3 mW budget.
