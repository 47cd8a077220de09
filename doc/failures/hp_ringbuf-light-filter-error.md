# hp_ringbuf: lighter filters let the harmonics back into the untrimmed error

## What failed

To triple the swing at hp_obuf's inputs we raised hp_poly's R_L to 5 kohm, lowered the ring buffer's
summing and series resistors to about 290 and 240 ohm, and made both filter sections lighter. With
11 um capacitors in both sections (0.25 pF each, 0.5 pF across each pair) and a bank of 1.1 um units
the untrimmed I/Q error was
-2.6 deg at 0.2 GHz and -3.0 deg at 0.3 GHz at tt, against the ±3 deg of poly_error_untrimmed. With
12 um it read -3.2 deg at ss_hot and +3.1 deg at ff_cold, both at 0.2 GHz.

## Cause

The same as in "hp_poly: the limiting buffer showed the 5th and 7th harmonics again". The lighter
sections pass more of the 5th and 7th harmonics, and hp_obuf decides at the true crossings. The error
turns over with corner, so no fixed offset in the banks can centre it, and a heavier filter costs
fundamental. The swing and the error trade directly.

## What was tried

Scratch cut of the polyphase deck: static code 0, the last 3 of 14 cycles, schematic, on the cells of
commit eca540c with the filter capacitors and resistors changed as listed. Slope is the smaller of the
two pairs' crossing slopes at hp_obuf's inputs.

| filter capacitors (W = L), resistors | error ss_hot 0.2 GHz | error ff_cold 0.2 GHz | slope ss_hot 0.2 GHz | amplitude ss_hot 0.3 GHz |
|---|---|---|---|---|
| 12 um, 290 and 240 ohm | -3.25 deg | +3.12 deg | 0.174 V/ns | 108 mV |
| 13 um, 290 and 240 ohm (kept) | -2.49 deg | +1.51 deg | 0.156 V/ns | 96 mV |
| 13 um, 257 and 211 ohm | -2.92 deg | +2.37 deg | 0.165 V/ns | 104 mV |
| 14 um, 257 and 211 ohm | -2.16 deg | +1.03 deg | 0.151 V/ns | 93 mV |
| 14 um, 290 and 240 ohm | -1.67 deg | +0.38 deg | 0.142 V/ns | 86 mV |
| 11 um in the first section, 15.6 um in the second | -2.29 deg | +0.16 deg | 0.141 V/ns | 87 mV |

The same cut on the cells of release 0.2 read 28 mV at ss_hot, 0.3 GHz, and 0.047 V/ns at ss_hot,
0.2 GHz.

## Fix

13 um capacitors in both sections (0.35 pF each), with the 290 and 240 ohm resistors. This keeps the
error within 2.5 deg at the corners at 0.2 GHz and leaves the slope at ss_hot, 0.2 GHz a few percent
above 0.15 V/ns, which is the tightest point of the design.
