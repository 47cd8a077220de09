# noise budget: the sensitivity's held state left out the tail nodes

## What failed

The `model` bench printed no random jitter at ss_hot. At N = 6 (band 0, the fastest point of the slow
corner) the noise budget's check read K_vco 87.9 MHz/V from the charge-kick sensitivity against
73.0 MHz/V from the control step, over its 20 %. The step agrees with the lock point's slope from the
band measurement (76.4 MHz/V), and the sensitivity read 13 to 21 % high at ss_hot however many kicks or
bias points were used (the failure note on the step drift).

## Cause

The bias points held the six ring outputs and let every other node settle at DC. Each stage side's tail
nodes (`vp1p` between the pull-up tail and its inverter device, `vn1p` below, and so on) hold charge from
one edge to the next. The tail keeps conducting after its inverter device turns off, to restore that
node, and the charge reaches the output only at the next edge. A held point sees none of that current,
so it misplaces the tail's charge in the cycle and loses part of it. The same loss shrinks the change of
the ring's supply current, and with it the droop of vreg that a control step brings.

Diagnostic decks, run alone on the bench's ss_hot lock point for N = 6 (schematic netlists, model), show
each piece:

| reading | from the step (transient) | from the held points |
|---|---|---|
| extra current of a 2 % wider tail, pull-up side of o1p, cycle mean | 1.12 uA | 0.79 uA into o1p |
| extra current of a 2 % wider tail, pull-down side of o1p, cycle mean | 0.97 uA | 0.65 uA into o1p |
| K_vco, vreg free | 72.8 MHz/V | 81.6 to 90.7 with the outputs held, 60.4 to 61.2 with every state node held |
| K_vco, vreg held by a source | 85.2 MHz/V | 92.6 with the outputs held, 74.4 with every state node held |
| part of K_vco lost to vreg's droop | 12.4 MHz/V (vreg falls 0.225 mV for the 10 mV step) | 13.2 MHz/V with every state node held |

With the outputs alone held, about 30 % of the tail's charge goes missing and most of the droop with it,
and the reading comes out high. The six outputs are not the cause. Kicked 20 times each in one run, and
aligned on their own edges, their sensitivities agree within the scatter of the kicks, and their terms
of the control gain sum to 85.7 MHz/V against 89.4 for o1p taken six times.

## Fix

The ring's state is now the six outputs and the twelve tail nodes. All eighteen are kicked in turn,
eight times each, the outputs with 4 fC and the tail nodes with 2 fC. Every kick is a bias point, held
at the state of all eighteen nodes just before it lands and read into the kicked node's holder. Each
point is weighted by its span of the cycle among its node's points, and the nodes' parts add, so none is
assumed to act like another. The control step and the 20 % check are unchanged.

At ss_hot, N = 6, the check now reads 60.4 against 73.0 MHz/V (17 % low) and the estimate is 8.2 ps.

## What remains

The method with every state node held reads K_vco 13 to 17 % below the step at this point, with vreg
free or held by a source, so a smaller error of its own remains and is not found. The tail nodes'
sensitivities from 2 fC kicks and the single-node probe are the open candidates. An inverter device
between a tail node and its output is counted at each node alone, without the cross term, which
overstates the ring's thermal and flicker parts. The new method costs about 290 s of CPU a lock point
against about 120 s before, most of it in the 144 held points.

## Run

`model/noise_budget.py` at ss_hot on the lock point for N = 6 of a `model` bench run of commit 202db29,
with that run's header and netlist: before in the bench run itself (copied to build/dr42/model-ss0),
with an uncommitted step of the script that kicked and held the outputs alone (16 kicks each) in
build/dr42/outputs-held-ss_hot (90.7 MHz/V), and after (commit e4eabdb) in build/dr42/noise-ss_hot. The
other corners' runs after the fix are in the noise budget's document. The diagnostics are decks built
from the script's circuit: transients with extra tail devices, with a source on vreg, and with a control
step; kicks into o1p, vp1p and vn1p (24 each) or into all six outputs (20 each); and held-state ac runs
with the outputs alone or every state node held.
