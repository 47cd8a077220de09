# hp_poly: the polyphase chain on the extracted block

## What failed

With hp_poly's layout key set, the polyphase bench simulates the extracted block between hp_ringbuf and
both hp_obuf. Rows that the schematic met now miss: trim_down at ss_hot, 0.25 and 0.3 GHz, trim_step at
ff_cold, 0.2 GHz, and poly_settle at four more points, while trim_up and poly_input_slope at ss_hot fall
further.

| corner | GHz | trim up | trim down | step | settle | amplitude | slope |
|---|---|---|---|---|---|---|---|
| tt, schematic | 0.2 / 0.25 / 0.3 | 4.62 / 4.85 / 4.91 | -4.74 / -5.15 / -4.68 | 0.19 / 0.21 / 0.21 | 0.018 / 0.026 / 0.014 | 151 / 126 / 111 mV | 0.204 / 0.183 / 0.184 V/ns |
| tt, extracted | 0.2 / 0.25 / 0.3 | 4.68 / 4.69 / 4.56 | -4.74 / -4.83 / -4.18 | 0.24 / 0.24 / 0.22 | 0.025 / 0.033 / 0.019 | 133 / 108 / 96 mV | 0.172 / 0.159 / 0.157 V/ns |
| ss_hot, extracted | 0.2 / 0.25 / 0.3 | 4.42 / 3.94 / 3.52 | -4.43 / -3.86 / -3.90 | 0.19 / 0.16 / 0.17 | 0.024 / 0.014 / 0.013 | 115 / 97 / 82 mV | 0.133 / 0.139 / 0.154 V/ns |
| ff_cold, extracted | 0.2 / 0.25 / 0.3 | 4.43 / 4.67 / 4.78 | -5.38 / -4.73 / -4.98 | 0.31 / 0.25 / 0.25 | 0.007 / 0.021 / 0.040 | 148 / 130 / 111 mV | 0.170 / 0.217 / 0.196 V/ns |

Trim figures are in degrees. The schematic row is the current schematic, without wire loads (commit
b5c32b4, `--schematic`); the extracted rows are commit 7c09950 (tt) and 521ca3c (ss_hot, ff_cold), whose
layouts are the same. The CI run of 2372c4f (schematic with its 5 fF wire loads) read trim_up 3.72 deg and
a slope of 0.148 V/ns at ss_hot.

## Cause

Magic finds 25 to 29 fF from every polyphase node to vss, against the 5 fF that the schematic carried,
about 22 fF on each output and 2 to 14 fF on the bank's bottom plates (bit 0 to bit 4). Most of the node
load is the full-width m2 tracks, whose fringe to the substrate does not fall with spacing, and the MIM
bottom plates. Magic also counts 84 aF/um² between the m4 top connection and the m3 bottom plate over
every MIM, about 4 % of each capacitor (376 fF in all). With that count taken out of the netlist, a
scratch run at ss_hot read trim_down -4.51, -3.91 and -3.95 deg and trim_up 4.44, 4.03 and 3.56 deg, so it
explains little of the loss. The swing at hp_obuf's inputs falls by 12 to 14 % at tt, which
takes the slope with it. We take the load on the bottom plates, through which an off unit still pulls on
s3, to be why each side's reach shrinks, but no run separated it. The whole extraction is 1105 fF (hp_poly.wiring_fF).

## Status

Not fixed, no design attempt yet. The rows are pending with these figures. Shorter tracks (the
stage capacitors in two rows, so each channel spans half the width) and bank switches right under their
units are the first candidates. A smaller m4 cover over each MIM would drop Magic's overlap count, but
it would leave the top plate's own resistance in series with the capacitor, which a "c" extraction does
not show, so it is not one.
