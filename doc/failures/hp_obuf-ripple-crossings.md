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

## On the new buffer chain

The crossings were run again on hp_obuf with fixed levels, the half-period trim, the output latch and
nbf and ncasf joined, and on hp_ringbuf and hp_poly for three times the signal (`ripple` bench,
schematic, crossings run at commit 7e7953b, cells of 0c64ed7, run folder build/crossings-chain):

| crossing | chain_ripple | against an ideal clock | without ripple | I+ rise, fall (20 to 80 %) | obuf power |
|---|---|---|---|---|---|
| ss_cold | 7.15 ps (miss) | 10.73 ps | 4.97 ps | 413, 318 ps | 2.55 mW |
| ff_hot_low | 1.31 ps | 1.32 ps | 0.04 ps | 218, 166 ps | 3.08 mW |
| tt_rc_high | 2.28 ps (miss) | 2.85 ps | 1.14 ps | 339, 255 ps | 2.54 mW |
| tt_rc_low | 4.07 ps (miss) | 4.12 ps | 0.32 ps | 296, 193 ps | 3.35 mW |

ss_cold now gives edges and fails by the most. ff_hot_low, which failed by the most on the former
chain, now meets the row. At ss_cold the run without ripple still moves 4.97 ps over the two ripple
periods after 100 ns, so the chain has not settled there; chain_ripple pairs each edge with its edge
without ripple, so the drift drops out of it to first order. The cause is taken to be that of the
pending chain_ripple row (the ripple enters through hp_obuf's vdd pins, DR29); the split by node was not
run again on the new chain, and why ff_hot_low now meets the row while tt_rc_low does not was not
traced.
