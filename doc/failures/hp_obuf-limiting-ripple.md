# hp_obuf: the limiting buffer moves more with vdd

## What failed

With the second input stage and the level-shift pair (see the note on the buffer's duty cycle), the
ripple bench at tt gave tie_pp_ps = 4.55 ps for 10 mV peak of 20 MHz on vdd, 0.227 ps/mV, against
3.0 ps (0.150 ps/mV) for the buffer before it. The row allows 2 ps, and release 0.1 already missed it.

## Cause

Not found yet. The second low-pass in hp_ringbuf is not the cause: the same run with release 0.1's
hp_ringbuf and the new hp_obuf gave 4.73 ps. The ripple-free run reads 0.26 ps with the new ring buffer
and 0.04 ps with the old one, so the extra error comes with the ripple and sits in the buffer. With the
level-shift pair put back to release 0.1's two common-source devices (20 um, 3.5 kohm) and the second
input stage kept, the run gave 3.53 ps, so about 1 ps comes with the pair on its tail and about 0.5 ps
with the second input stage. Why the pair moves with vdd has not been found: its tail mirror is
referred to vdd and its gates and source follow vdd together, so the first thing to check is the
charge on la and lb through the wide pair's drain junctions to the well.

## Fix

None yet. The change is kept because it takes the duty cycle's dependence on the input amplitude down
12 to 48 times at tt and ff_cold and 2 times at ss_hot, and brings the untrimmed error and the trim
range inside their rows. The next step is the pair with its well on ls, or a narrower pair on a lower
tail current with more gain ahead of it, because the common-source version moved 1 ps less but did not
switch at the crossing.

The output latch added later for the duty difference under mismatch (its own failure note) moved the
figure again: chain_ripple is 1.61 ps at tt, 2.20 ps at ff_cold and 6.70 ps at ss_hot, against 4.16,
2.71 and 5.27 ps before (ripple bench, schematic, run folder build/ripple-obuf). The row still misses at
ss_hot and ff_cold.

## Runs

| hp_ringbuf, hp_obuf (ripple bench, tt, schematic) | tie_pp_ps | tie_pp_noripple_ps | obuf_power_mw |
|---|---|---|---|
| release 0.1, release 0.1 (the buffer's supply note) | 3.01 | not recorded | 2.49 |
| release 0.1, limiting | 4.73 | 0.04 | 2.66 |
| with the second low-pass, second input stage only (common-source level shift, netlist edited for the run) | 3.53 | 0.24 | 2.86 |
| with the second low-pass, limiting | 4.55 | 0.26 | 2.64 |

The ripple bench was not run at ss_hot or ff_cold with the new buffer.

## With fixed levels

With the stage currents from vref_reg (afea530) the cascodes stay in saturation at ss_hot, and the
ripple bench now compares each rising edge with the same edge of its ripple-free run, so the bias
filters' start-up drift no longer counts (488e5ba):

| cell (ripple bench, schematic) | tt | ss_hot | ff_cold | obuf_power at tt |
|---|---|---|---|---|
| output latch, before (ideal clock) | 1.61 ps | 6.70 ps | 2.20 ps | 2.94 mW |
| fixed levels, afea530 | 1.44 ps (1.84 against an ideal clock) | 5.45 ps (5.93) | 1.49 ps (1.51) | 2.82 mW |
| fixed levels, stage 2 and 3 cascodes at 16/1 instead of 8/0.5 (39ade31) | 3.32 ps (3.65) | 3.41 ps (4.01) | 1.13 ps (1.17) | 2.80 mW |

A scratch deck with both buffers alone at ss_hot (38 mV of input, 0.25 GHz) split the error along the
chain: the a2-b2 and ha-hb crossings move 0.7 ps, but ha's low level moves 6.2 mV peak-to-peak against vdd
for 20 mV of ripple (1.1 mV without ripple), and the output edge moves 4.6 ps. The stage 3 tail current
moved 0.18 % with L = 0.5 um cascodes, which gives about a third of ha's movement. The longer cascodes
took ss_hot down but tt up, so the cell keeps the 8/0.5 cascodes and the row misses at ss_hot. The rest
of ha's movement has not been traced yet.
