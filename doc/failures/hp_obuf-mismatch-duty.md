# hp_obuf: I/Q duty difference under mismatch

## What failed

The quad sweep at tt, 0.2 GHz with six mismatch samples (schematic) gave 1.93, 0.14, 1.00, 1.07, 0.22
and 0.81 deg after trim, and I/Q duty differences at the kept code of -0.92, +0.05, -0.41, +0.51, +0.10
and +0.41 % of the period. The budget allows 0.15 %. Nearly all of the error after trim was the duty
difference, half of it on each edge.

## Cause

The input offset is not the cause. With no mismatch and a DC offset in series with the I+ input (a
scratch copy of the obuf deck at tt, 0.2 GHz), the I+ and I- duty cycles move by +-3.4 % of the period
for 5 mV, as a differential offset should, but their mean moves very little:

| offset at I+ | 0 | +-5 mV | +-15 mV |
|---|---|---|---|
| mean of the I+ and I- duty cycles | 53.26 % | 53.28 % | 53.37 % |

The change is even in the offset, and sample 1's first-stage offset is near 3.6 mV at the input.

The buffer alone shows the failure. The obuf bench with six mismatch samples at tt, 0.2 GHz reads
duty_equal_pct = +0.25, -0.20, +0.35, -0.61, +0.31 and -0.95 with equal inputs.

Each output rises when its PMOS gate (ha or hb) falls and falls when its NMOS gate (lb or la) rises. Both
gate nodes are RC edges on res_high_po loads, and each output device turns on at a fixed voltage, so the
delay of each path depends on its swing, which is a tail current times a resistor. The buffer's mean duty
cycle is the NMOS path's delay less the PMOS path's delay. At tt the NMOS path takes about 450 ps from a2
to the output and the PMOS path 240 ps, so a few percent on either swing moves the duty cycle by a few
picoseconds. We changed one instance at a time by 3 % in the scratch deck (no mismatch):

| change in the I buffer | I/Q duty difference moves by |
|---|---|
| MP_TL 3 % wider (la and lb swing) | -0.21 % |
| R_4A and R_4B 3 % longer | -0.16 % |
| MN_T3 3 % wider (ha and hb swing) | +0.14 % |
| R_3A and R_3B 3 % longer | +0.10 % |
| MN_REF 3 % narrower (every tail) | -0.42 % |
| MN_OP and MN_ON 3 % wider | -0.05 % |
| MP_OP and MP_ON 3 % wider | +0.03 % |

The tail currents carry the mismatch. The kit's threshold mismatch coefficient is 10.9 mV um for
pfet_01v8_lvt, 5.9 mV um for pfet_01v8 and 3.4 mV um for nfet_01v8, so MP_DL (one lvt device of
10/0.5) has about 4.9 mV, near 5 % of the level-shift tail, and MN_REF (one 8/0.5 device) moves every
tail of its buffer. In sample 6 of the bench the Q buffer's ha and hb swing was 1.05 V against 1.10 V
without mismatch, and la and lb reached 1.25 V against 1.31 V.

## Fix

| change | why |
|---|---|
| MP_CCP, MN_CCP, MP_CCN and MN_CCN, a cross-coupled inverter pair across outp and outn (5/0.15 and 2.5/0.15) | outp and outn cross together. At each transition one output moves on its PMOS path and the other on its NMOS path, so the pair's mean duty cycle no longer follows either delay alone |
| MP_CCEN (20/0.15) in the latch's PMOS sources, off in power-down | MN_PDP and MN_PDN still park both outputs low |
| MN_REF, MN_T1, MN_T1B, MN_T2, MN_T3 and MN_TL at 16/1 instead of 8/0.5 | four times the area, so half the tail mismatch, with the same W/L |
| MP_DL and MP_TL regular Vt (pfet_01v8) at the same size | about half the threshold mismatch of lvt |

A weaker latch leaves more of the error at ss_hot, and a stronger one passes the power row (latch 6/3:
2.98 mW, 8/4: 3.09 mW in the ripple deck at tt).

## Attempts

All attempts were scratch copies of the obuf bench (and of the ripple bench at tt) with the hp_obuf
netlist edited, schematic, except the six-sample and ripple figures of the kept row, which are from the
benches themselves. Mismatch figures are the spread of duty_equal_pct over the samples at 0.2 GHz
(population standard deviation, and the worst sample). Devices added to the cell change the draws of
the Q instance, so only the spreads compare across rows.

| attempt | tt, 6 samples | ff_cold, 6 samples | ss_hot | chain_ripple, obuf_power at tt |
|---|---|---|---|---|
| before | 0.49, -0.95 % | 0.86, -1.47 % | 0.55, -1.09 % (6 samples) | 4.16 ps, 2.69 mW |
| 1: latch alone, 2/1 | 0.10, +0.14 % | not run | not run | 0.93 ps, 2.76 mW |
| 1: latch alone, 4/2 | 0.16, +0.40 % | not run | not run | not run |
| 2: every tail unit and the level-shift mirror at 4 times the area, no latch | 0.19, -0.35 % | not run | not run | 5.42 ps, 2.80 mW |
| 2: the same with latch 3/1.5 | 0.050, -0.082 % | 0.12, +0.31 % | 0.14, -0.41 % (6 samples) | 2.05 ps, 2.89 mW |
| 2: NMOS tails only at 16/1, latch 3/1.5 | 0.079, +0.13 % | 0.16, +0.38 % | 0.27, -1.02 % (12 samples) | 1.50 ps, 2.87 mW |
| 3: regular-Vt level-shift mirror, NMOS tails 16/1, latch 3/1.5 | 0.067, -0.11 % | 0.075, +0.12 % | 0.27, -0.62 % (12 samples) | 1.69 ps, 2.87 mW |
| 3: the same with latch 5/2.5 | 0.025, +0.046 % | 0.072, +0.11 % | 0.21, -0.64 % (24 samples) | 1.75 ps, 2.94 mW |
| 3: latch 5/2.5 with MP_CCEN 20/0.15, kept | 0.046, -0.073 % | 0.11, +0.17 % | 0.28, -0.77 % (6 samples), 0.30, -1.02 % (24 samples) | 1.61 ps, 2.94 mW |

The larger pfet_01v8_lvt mirror of attempt 2 made the level-shift tail follow vdd ripple more (its gate
node carries four times the capacitance), so attempt 3 changed the device type instead. Attempt 3 was
also tried with cross-coupled NMOS devices on la and lb, a wider level-shift mirror (MP_TL 110 um), a
14 % larger a2 swing and an NMOS-only latch on the outputs. None of these narrowed the ss_hot spread,
and the NMOS-only latch widened it (0.43 to 0.49 over 24 samples).

## Runs of the kept cell

Obuf bench, six mismatch samples at 0.2 GHz, duty_equal_pct (schematic):

| corner | before | kept |
|---|---|---|
| tt | +0.249, -0.200, +0.353, -0.605, +0.312, -0.945 | +0.007, +0.061, +0.011, -0.025, -0.061, -0.073 |
| ss_hot | +0.058, -0.430, +0.412, -0.808, +0.204, -1.091 | -0.769, -0.246, -0.394, +0.182, -0.257, -0.262 |
| ff_cold | +0.410, -0.306, +0.425, -1.386, +0.654, -1.466 | +0.070, +0.172, +0.096, -0.107, -0.122, -0.060 |

Without mismatch the same bench reads -0.25 % at ss_hot (before -0.19 %), because the tail bias filters
are still settling in the cycles that the bench keeps. In a scratch copy with the kept cycles moved later
the figure fell to -0.20 % at cycle 100 and -0.07 % at cycle 300 (before -0.09 % and -0.01 %), so the
latched buffer follows its bias state more at ss_hot.

Rows of the kept cell (schematic):

| bench, corner | figures |
|---|---|
| obuf, tt, 0.2 / 0.25 / 0.3 GHz | duty_step 0.033 / 0.031 / 0.025 %, edge_step -0.66 / -0.67 / -0.68 deg (before 0.078 / 0.078 / 0.081 %, -0.72 / -0.75 / -0.78 deg) |
| obuf, ss_hot | duty_step 0.057 / 0.060 / 0.062 %, edge_step -0.69 / -0.76 / -0.82 deg |
| obuf, ff_cold | duty_step 0.014 / 0.003 / 0.003 %, edge_step -0.60 / -0.53 / -0.53 deg |
| ripple, tt | chain_ripple 1.61 ps (before 4.16), obuf_power 2.94 mW (before 2.69), tie_pp_noripple 0.76 ps (before 0.10), I+ rise / fall 201 / 139 ps (before 170 / 171) |
| polyphase, tt, 0.2 / 0.25 / 0.3 GHz | trim_up 5.16 / 5.66 / 5.87 deg, trim_down -5.32 / -5.71 / -5.83 deg, trim_step 0.211 / 0.225 / 0.232 deg, error at code 0 -0.90 / -0.69 / +0.06 deg, duty difference at code 0 -0.000 / -0.031 / +0.006 % |

Quad sweep at tt, 0.2 GHz, six mismatch samples (schematic). The added devices change the draws of the
Q buffer and of every cell after it, so the samples are not the same draws as in the failed run.

| sample | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|
| iq_error_deg, before | 1.93 | 0.14 | 1.00 | 1.07 | 0.22 | 0.81 |
| duty_difference_pct, before | -0.92 | +0.05 | -0.41 | +0.51 | +0.10 | +0.41 |
| iq_error_deg, kept | 0.145 | 0.556 | 0.124 | 0.118 | 0.252 | 0.388 |
| duty_difference_pct, kept | -0.042 | -0.137 | -0.020 | -0.021 | +0.100 | -0.016 |
| kept_code | 0 | -6 | -4 | 16 | 0 | 11 |

The iq_error and quad_duty rows are met at tt, 0.2 GHz. Sample 2 is above the 0.5 deg target. The other
corners and frequencies of the sweep were not run.

## Open at ss_hot

At ss_hot the discharge of la and lb through R_4A and R_4B is the slowest edge in the buffer (lb falls
about 5 % of the period after ha at 0.2 GHz), so each output's NMOS is still on when its PMOS turns on.
The latch then covers less of the spread, and the six-sample spread on the obuf bench is still 0.28 %
(worst -0.77 %). The same 3 % steps as above, taken on attempt 3 with latch 3/1.5 at ss_hot, move the
duty difference by -0.27 % (MP_TL), -0.26 % (R_4A and R_4B), -0.42 % (MN_T2, the a2 swing) and -0.53 %
(MN_REF), against -0.10, -0.08, -0.06 and -0.09 % at tt. The quad sweep at ss_hot will likely miss
quad_duty. The next step is a faster level shift (less drain capacitance on la and lb, or a lower la
swing at the slow corner), judged on 24 samples at ss_hot.
