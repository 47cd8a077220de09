# hp_qdet: pass-gate exchange loaded Q+ and Q- in turn

## What failed

The input exchange was rebuilt from pass gates to remove the kit multiplexers' path mismatch. With
that exchange alone, the `qdet` bench (release 0.1's deck, tt, 0.25 GHz, no mismatch, schematic) gave
null_deg = -1.253, with read 0 at -1.254 and read 1 at -1.252. The exchange cancels anything that
changes sign between the reads, so a null that both reads share points at the phases themselves.

## Cause

A multiplexer cell presents the same gate load on its data inputs whatever its select. A pass gate
connects its input to the XOR pin only while it is on. In read 0, Q+ drives two XOR pins (gate A's
lagging pin and gate B's leading pin) and Q- none; in read 1 it is the other way round, while I+ and I-
drive one pin in both reads. The extra load delays Q+ in read 0 and Q- in read 1, so Q looks late in
both reads, and the exchange cannot remove it.

## Fix

A second exchange with dummy XORs runs in the opposite swap state, so each phase drives exactly two
pass gates that are on, in both reads, and the same number of junctions. The same bench with the
shortened deck then gave null_deg = -0.004 (reads -0.019 and +0.011) at tt, 0.25 GHz.
