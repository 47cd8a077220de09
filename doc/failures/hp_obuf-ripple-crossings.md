# Chain ripple at the crossings

## What failed

chain_ripple (at most 2 ps for 10 mV of 20 MHz on vdd) missed at the three crossings that gave edges:
2.30 ps at tt_rc_high, 4.68 ps at tt_rc_low and 5.58 ps at ff_hot_low (`ripple` bench, schematic).
It also misses at tt, ss_hot and ff_cold, where it stands on the pending list.

## Cause

A scratch copy of the `ripple` deck at the three crossings wrote the chain's inner nodes, and the same
peak-to-peak edge error was read at each point of the chain (rising edges, two ripple periods):

| crossing | ckp - ckn | poly_ip - poly_in | ha at vdd - 0.5 V, falling | I+ | vbuf ripple |
|---|---|---|---|---|---|
| tt_rc_high | 0.93 ps | 0.94 ps | 3.57 ps | 2.25 ps | 2.3 mV pp |
| tt_rc_low | 0.79 ps | 0.77 ps | 3.78 ps | 4.62 ps | 4.4 mV pp |
| ff_hot_low | 0.43 ps | 0.40 ps | 6.42 ps | 5.58 ps | 5.5 mV pp |

Less than 1 ps reaches the polyphase outputs, and the rest enters in hp_obuf, most of it by the time
ha drives the output PMOS, as the buffer's supply note found at tt. With resistors low the bias current
is higher (13.1 uA at tt_rc_low against 8.7 uA at tt_rc_high), the buffer draws 3.3 mW against 2.3 mW,
and ha swings 1.21 V below vdd against 1.03 V. Why the output edge follows ha more closely with
resistors low than with resistors high was not traced.

## Fix

None here. The buffer's supply rejection is an open item with its own attempts.

## Runs

`ripple` bench at the four crossings, schematic, crossings run at commit 511b333; the split from a
scratch copy of each deck with the inner nodes written and the ripple run alone.
