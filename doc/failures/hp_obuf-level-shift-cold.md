# hp_obuf: no output edges at ss, 1.71 V, -40 C

## What failed

At the ss_cold crossing (ss, 1.71 V, -40 C, resistors and capacitors high) all four outputs of the
redesigned buffers sat between 1.70 and 1.73 V. The trim cut of the polyphase bench and the `ripple`
bench both found no output edge, so neither the trim reach nor the chain ripple could be measured there.
Release 0.1's buffers failed the same way in the `ripple` bench but still gave edges in the trim check.

## Cause

Read in a scratch copy of the trim cut at ss_cold, over the last two cycles of code -31:

| node | swing |
|---|---|
| ckp, ckn (hp_ringbuf on vbuf = 0.89 V) | 0.33 to 0.50 V |
| poly_ip, poly_in | 0.78 to 0.82 V |
| a2, b2 | 1.03 to 1.70 V |
| ha, hb | 0.91 to 1.72 V |
| ls (source of the level-shift pair) | 1.63 to 1.70 V |
| la, lb | 0 to 0.47 V |

The gain stages still limit, so a2 and b2 reach their full swing from the small input. The level-shift
pair (MP_LSA, MP_LSB) is where it stops. Its gates sit at 1.03 V at the lowest, and at ss, -40 C a
pfet_01v8_lvt needs nearly all of the remaining 0.68 V as Vsg, so ls rises almost to vdd and MP_TL,
which should give 300 uA, is left with under 80 mV. The tail current collapses to roughly 100 uA or less
(0.47 V across the 4.7 kOhm of R_4A), la and lb peak at 0.47 V, and the NMOS output devices never turn
on, so the PMOS devices hold every output high.

hp_ringbuf adds a second problem of its own. On 0.89 V of vbuf at ss, -40 C its inverters swing ckp and
ckn only 0.17 V at 0.25 GHz, and the polyphase outputs swing 40 mV on each side.

## Fix

None yet. The level-shift pair needs more headroom under vdd at the cold slow end (a higher low level on
a2 and b2, or a pair that needs less Vsg), and both would move the supply rejection and duty-cycle work
in the buffer's other notes, so the change belongs to the buffer's own design and was not made here.

## Runs

Trim cut and `ripple` bench at ss_cold, schematic, crossings run at commit 511b333; the node swings from
a scratch copy of the trim cut's deck at ss_cold with more nodes written.
