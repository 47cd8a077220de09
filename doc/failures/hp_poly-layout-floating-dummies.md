# hp_poly layout: floating bank dummies and the operating point

## What failed

With the bank dummies' plates tied together and left floating, the poly bench at tt, 0.25 GHz read
+0.43 deg at code 0 and a trim margin of 4.12 deg, against -2.40 deg and 2.21 deg with the dummies on
s3 (scratch runs of uncommitted cuts of the layout script). Netlist swaps showed that the parasitic
capacitances did not cause the difference: the same devices with either cut's capacitances gave either
cut's figures.

## Cause

Each floating dummy is a net with no DC path. ngspice then found no operating point (gmin and source
stepping failed) and started from its transient op, which left vbuf at 0.82 V and vmid at 0.80 V instead
of 0.92 V and 0.84 V. Their filters are slow, so the whole run went on at the wrong bias, and the driver's
swing and harmonics changed the crossings. The drift check of each code could not see it.

## Fix

The dummies' plates now go to vss on an m1 ring around each bank, so no net floats and LVS still drops
them. The post script of the poly bench fails a run whose log shows the transient op fallback. With the
ring the same run reads -2.31 deg at code 0 and a margin of 2.33 deg (commit 457ee1d, with the hp_ringbuf
and hp_obuf schematics as driver and load).
