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
takes the slope with it. We first took the load on the bottom plates, through which an off unit still
pulls on s3, to be why each side's reach shrinks. The netlist swaps of the second attempt below showed
instead that it is the load on the outputs. The whole extraction is 1105 fF (hp_poly.wiring_fF).

## What was tried

One layout attempt (commit 17fb8dc) cut the load on the polyphase nodes and on the bank's bottom plates,
with every device as before and the four branches drawn alike:

- Each stage's capacitors sit at their own pitch (side plus 2.5 um) instead of stage 1's 22.5 um, so the
  stage-2 channel ends about 20 um earlier. Scratch layouts with 1.3 and 2.0 um gaps failed Magic's DRC
  (MIM to unrelated m3, m3 spacing), and the coupling between neighbouring nodes rises as the gap closes.
- The node tracks sit at 2 um pitch, 1.7 um from each shield. Scratch extractions at 1.0, 1.5, 2.0, 3.0 and
  4.0 um gave the least load at 2 um, because beyond that the fringe that the shields take away comes back.
  The block grows from 163 to 206 um in height (33541 um² in all).
- The bank switches hang from a common top just under the substrate tap, with drain and source taken off
  their top ends, so every bit line stops 3 to 6 um higher. The sources rise to an m3 bus above the
  switches, which replaces the m2 bus below them.

A scratch extraction with every stage channel 100 um longer put 11.7 fF more on each node, so a track
costs about 0.12 fF/um at 1 um pitch, nearly all of it fringe to the substrate. A higher metal does not
cut that, because Magic's perimeter capacitance is 35 to 41 aF/um on m2 to m5. The stage capacitors in two
rows were not drawn: with the resistors in a column on the left, the connection from 270 back to 0 gives
one node per stage longer straps than the others, unless the four branches are placed in a 2 by 2 block,
each rotated by 90 degrees.

Magic's capacitance to vss, per net, from `signoff extract` (fF):

| net | before (commit 521ca3c) | attempt (commit 17fb8dc) |
|---|---|---|
| s1, four branches | 26.5 to 27.8 | 23.2 to 24.8 |
| s2 | 24.2 to 24.9 | 18.8 to 20.2 |
| s3 | 29.1 to 30.0 | 24.9 to 26.5 |
| ip, qp, qn, in | 17.7 to 18.3 | 17.4 to 18.0 |
| bank bottom plates, bit 0 to 4 | 1.81, 1.72, 1.97, 2.79, 5.39 | 1.33, 1.32, 1.67, 2.50, 5.20 |
| bank bottom plates to their output | 0.13, 0.19, 0.40, 0.56, 0.92 | 0.32, 0.39, 0.56, 0.73, 0.97 |
| s1 to its neighbour (0-90, 90-180, 180-270, 270-0) | 1.35, 1.33, 1.16, 0.51 | 1.79, 1.78, 1.38, 0.78 |
| s2 to its neighbour | 0.84, 0.82, 0.82, 0.34 | 1.52, 1.51, 1.20, 0.68 |
| whole extraction (hp_poly.wiring_fF) | 1105 | 1034 |

Polyphase bench with hp_poly extracted, figures at 0.2 / 0.25 / 0.3 GHz (trim in degrees, slope in V/ns).
The before rows are commits 7c09950 (tt) and 521ca3c (ss_hot, ff_cold), whose layouts are the same.

| layout | corner | trim up | trim down | step | slope | run |
|---|---|---|---|---|---|---|
| before | tt | 4.68 / 4.69 / 4.56 | -4.74 / -4.83 / -4.18 | 0.24 / 0.24 / 0.22 | 0.172 / 0.159 / 0.157 | 7c09950, polyphase, tt, extracted |
| attempt | tt | 4.64 / 4.64 / 4.56 | -4.71 / -4.76 / -4.21 | 0.22 / 0.21 / 0.21 | 0.176 / 0.161 / 0.160 | 17fb8dc, polyphase, tt, extracted |
| before | ss_hot | 4.42 / 3.94 / 3.52 | -4.43 / -3.86 / -3.90 | 0.19 / 0.16 / 0.17 | 0.133 / 0.139 / 0.154 | 521ca3c, polyphase, ss_hot, extracted |
| attempt | ss_hot | 4.44 / 3.93 / 3.52 | -4.40 / -3.85 / -3.93 | 0.19 / 0.17 / 0.19 | 0.137 / 0.141 / 0.157 | 17fb8dc, polyphase, ss_hot, extracted |
| before | ff_cold | 4.43 / 4.67 / 4.78 | -5.38 / -4.73 / -4.98 | 0.31 / 0.25 / 0.25 | 0.170 / 0.217 / 0.196 | 521ca3c, polyphase, ff_cold, extracted |
| attempt | ff_cold | 4.39 / 4.60 / 4.68 | -5.37 / -4.69 / -4.91 | 0.27 / 0.22 / 0.23 | 0.169 / 0.221 / 0.202 | 17fb8dc, polyphase, ff_cold, extracted |

With 3 to 5 fF less on every node the trim reach moved by 0.1 deg at most, and at ss_hot by 0.03 deg, so
the node load to vss is not what takes the reach. The poly bench agrees: at commit 17fb8dc each side's
span from code 0 is within 0.05 deg of what it was. The largest step fell at every corner and is now met
(0.27 deg at ff_cold, 0.2 GHz). We take the shorter bit lines to be the reason. The fixed load of a bit
line weighs most on the small bits, which made the step at the carry into bit 4 the largest, but no run
separated the three changes. The stronger coupling between neighbouring nodes did not show in the error at
code 0 (poly bench, tt, 0.25 GHz: -2.15 deg against -2.17). The settling row moved both ways: at tt
0.026, 0.032 and 0.026 deg (0.3 GHz was 0.019 before), at ss_hot 0.020 deg at 0.2 GHz (0.024), at
ff_cold 0.045 deg at 0.3 GHz (0.040), and ff_cold at 0.25 GHz is now met.

## Status

The layout of commit 17fb8dc was kept until the second attempt below replaced its bank and output row.
The trim reach at ss_hot is short on the second layout too, and the next step is more reach from the
bank itself (DR43).

## Second attempt: the output node

Scratch AC runs of hp_poly alone (tt, 0.25 GHz, ideal drive, 8 fF on each output, codes 0 and +-31) on
the extractions found the cause. The schematic reaches 5.17 deg each way, the layout of commit 9fc7982
4.87 deg, and an intermediate layout (the bank below, with the old output row) 4.79 deg. On that
intermediate extraction, removing the outputs' capacitance to vss (17.5 fF each) brings the reach back to
5.15 deg, removing Magic's count between each output capacitor's plates (20 fF beside the 0.47 pF of
the MIM) adds 0.18 deg, and removing the load of s3 to vss (28 fF) adds 0.07 deg. The earlier transient
run with every MIM's count removed moved the reach at ss_hot by at most 0.06 deg, so this deck, with its
light load and ideal drive, weighs that count more than the chain does. The bit nodes' load
helps, because an on unit hands it to the output. So nearly all of the reach that the drawn block loses
is the load on the R_L node, which weighs about ten times as much per femtofarad as the load on s3. The
bottom plate of each output capacitor (about 5 fF with its fringe) and the 32 um line from R_L across
the slot were the largest parts of it.

The layout of commit 619aa1d (with the bank of the failure note on the bank weights) turns each output
capacitor over, so its bottom plate sits on s3 and its top plate reaches the output line on m4, and it
puts R_L under the output line, whose lower end now rises straight into it. The outputs carry 9.9 to
10.2 fF to vss instead of 17.4 to 18.0 fF, and s3 3.5 to 4 fF more. Polyphase bench with the block of
commit 619aa1d (extracted), at 0.2 / 0.25 / 0.3 GHz:

| corner | trim up | trim down | largest step | smallest step | settle | slope |
|---|---|---|---|---|---|---|
| tt | 4.69 / 4.71 / 4.61 | -4.76 / -4.82 / -4.26 | 0.20 / 0.20 / 0.19 | 0.098 / 0.095 / 0.092 | 0.027 / 0.039 / 0.031 | 0.174 / 0.162 / 0.160 |
| ss_hot | 4.48 / 3.98 / 3.57 | -4.45 / -3.89 / -3.97 | 0.19 / 0.17 / 0.19 | 0.075 / 0.091 / 0.064 | 0.024 / 0.025 / 0.013 | 0.136 / 0.142 / 0.157 |
| ff_cold | 4.44 / 4.65 / 4.75 | -5.44 / -4.75 / -4.97 | 0.24 / 0.19 / 0.21 | 0.095 / 0.101 / 0.100 | 0.005 / 0.020 / 0.046 | 0.169 / 0.221 / 0.202 |

Each side gained 0.04 to 0.07 deg against the layout of commit 17fb8dc, the largest step at ff_cold,
0.2 GHz fell from 0.27 to 0.24 deg, and the slope did not move. trim_down at ss_hot still misses at 0.25
and 0.3 GHz (-3.89 and -3.97 deg) and trim_up at 0.3 GHz (3.57 deg). The settling figure rose at tt,
0.25 GHz from 0.032 to 0.039 deg; we take the smaller output capacitance to let the charge that an off
unit's floating plate brings move the output further, but no run separated it. In the poly_ac bench
(commit b0d6f39) the reach at ss_hot, 0.25 GHz is 3.65 deg on this layout, 3.60 deg on that of commit
9fc7982 and 3.94 deg on the schematic. What remains of the difference is the outputs' 10 fF and
Magic's count between the plates of every MIM.

## Rows of the quad and compare benches

The CI run of commit 54c81f0, the first with the extracted block in every bench and the quad bench's
mend, adds two misses that the schematic met. quad_duty misses in 13 of 54 samples (-0.334 % at worst,
limit 0.15 %; -0.121 to +0.146 % on the schematic in the CI run of 2372c4f), always samples 2 and 4, so
mismatch sets it; we take the smaller swing at hp_obuf's inputs to raise each sample's duty difference,
but no run separated it. model_agreement reads 22.7 % at tt (limit 20 %, 18.2 % on the schematic in the CI
run of 9f6b2f5): the transistors settle in 440 ns as before, and the model's settling moved from 520 to
540 ns, one reference cycle, with the parameters that the compare bench measured on the extracted chain.
Neither has a fix yet; both are pending.

## Third attempt: the sixth bank bit

DR43's sixth bit gives each bank 63 units of 1.25 um (layout of commit 01b6aaa). The polyphase bench
at ss_hot reads trim_up 6.61 and 6.16 deg and trim_down -6.74 and -6.98 deg at 0.25 and 0.3 GHz
(polyphase bench at commit 01b6aaa, extracted), so both rows are met there with more than 2 deg to
spare. The same runs miss trim_step at ss_hot, 0.3 GHz through the first code's settling (failure note
on the sixth bit's settling), and the smallest input slope falls to 0.137 and 0.142 V/ns, at the full
codes that five bits did not have.
