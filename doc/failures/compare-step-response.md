# compare: the model's step response against the transistors', cycle by cycle

## What failed

With each step response taken less the same run without the step, the `compare` bench at tt still
read step_error_pct 22.7 % against the row's 20 %. The model settled in 540 ns and the transistors
in 440 ns, while the peaks (1.126 and 1.112 ns) and the times to peak (300 and 280 ns) were close.

## Cause

Two things, read from `compare_cycles.txt` of that run.

In the first five cycles after the step the model corrected up to 51 ps more than the transistors
(143 ps in the first cycle against 186 ps). Each pump pulse moved the transistors' vctrl by about
three quarters of what the model's C2 gives. The model took C2 from hp_lf alone (1.094 pF), while in
the loop vctrl also carries hp_ring's control input (XMIN, 208/1, degenerated) and the pump's
output. An ngspice .ac of that node at the N = 5 lock point reads 1.52 pF from 30 MHz to 1 GHz.
Scaling the pump current, K_vco, R1 or C1 by 20 % in the model instead left the first cycles apart
or moved the whole response, and raised the rms difference over the 44 cycles from 15.3 ps to 17 to
44 ps. C2 at 1.52 pF brought it to 10.2 ps.

The settling time itself was set by the transistor run's time step. Its tail came down in steps,
16.5 ps in the one cycle at 440 ns and 11.5 ps at 620 ns, with 1 to 2 ps in the cycles between,
while the model's came down 4 to 5 ps every cycle. The same two decks with a 20 ps maximum step
instead of 40 ps have no such steps, and their response differs from the 40 ps one by up to 12 ps at
one edge. With 20 ps the transistors settle in 500 ns (peak 1.126 ns after 280 ns).

## Fix

The model and compare benches now measure R1, C1 and C2 at vctrl loaded as in the loop (hp_ring's
control input at the N = 5 lock point in its band and an idle hp_cp on hp_lf), C2 at 100 MHz, in a
deck of their own (`control_load`). At tt C2 reads 1.514 pF, at ss_hot 1.621 pF. The first cut put
the loaded node into the pump deck, whose dc sweep then took 34 s at ss_hot against 13 s apart. The model's response then lies within 10.7 ps of the transistors' at every
edge after the step (20 ps decks, where it was 46.5 ps before), and its figures are 1.134 ns,
280 ns and 520 ns. On the stepped runs, as the row defines the figure, the bench then reads
step_error_pct 18.2 % at tt, 11.1 % at ss_hot and 9.5 % at ff_cold (15.8 % at ss_hot on the
responses less drift). The runs without the step double the transistor run, so the bench takes them
only with `--drift`, outside CI.

## Still open

The compare bench still runs the whole deck with the loop bench's 40 ps maximum step, so its
settling time carries the time step's error of about 10 ps, which is 2 to 3 reference cycles on a
tail that falls 4 ps a cycle. The 20 ps step costs about 1.7 times the CPU of the two step runs.
Whether the compare bench takes it, against the CI time budget, is not decided here.

## Runs

`signoff sim signoff/hubphase.toml compare --corner tt` (hp_poly extracted, the other cells
schematic) at commit 4bdada7 for the 22.7 %. The 20 ps decks are copies of that run's two step decks
with `.tran 2e-11`, run outside the bench. The model's figures with the loaded C2 are the model
in Icarus on that run's parameter file with the pump deck's R1, C1 and C2 of commit cd33713. The
three corners' figures are the same command at cd33713, one corner each.
