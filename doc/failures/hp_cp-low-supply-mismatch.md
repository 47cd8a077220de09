# hp_cp: UP above DN at ff, 105 C, 1.71 V

## What failed

At the ff_hot_low crossing (ff, 1.71 V, 105 C, resistors and capacitors low) the `cp` bench gave
mismatch_max_pct = 4.83 against the 4 % limit. UP sat 2.5 to 6 % above DN over the whole control
window (82.0 uA against 79.5 uA at 0.85 V), so most of it was a static error, not the slope of the
output devices. Every other corner and crossing read 1.5 to 2.5 %.

## Cause

RM drops ib_cp times its value between MPM's drain and the NMOS diode, so that MPM sees the same
drain voltage as the MPB diode. The drop it has to match is vdd less the PMOS diode's Vsg less the
NMOS diode's Vgs, which moves with the supply, while ib_cp times RM barely does. At ff_hot_low the
operating point had the MPB diode at 1.174 V, the NMOS diode at 0.729 V and MPM's drain at 1.328 V,
0.15 V above the diode it copies. MPM then gave about 2 % less current into the NMOS reference, and
every DN current with it.

## Fix

RM went from 40 to 30 kOhm (L = 40 to 30 um). The error at the other corners moves the other way by
less than it gains at ff_hot_low, and the worst of the seven corners fell from 4.83 to 2.80 %.

| RM | tt | ss_hot | ff_cold | ss_cold | ff_hot_low | tt_rc_high | tt_rc_low |
|---|---|---|---|---|---|---|---|
| 40 kOhm | 1.63 | 2.47 | 1.51 | 1.67 | 4.83 | 1.48 | 1.87 |
| 34 kOhm | 1.24 | 1.90 | 1.85 | 2.04 | 3.39 | 1.37 | 1.45 |
| 30 kOhm | 1.37 | 1.58 | 2.08 | 2.29 | 2.80 | 1.62 | 1.18 |

The whole loop was run again at the sign-off corners with RM at 30 kOhm (`loop` bench, N = 5,
schematic, commit 829cbdb). Every loop row holds, and the static offset moves by at most 6.5 ps
against the CI run of release 0.2 (RM at 40 kOhm):

| corner | held error | static offset | frequency error | spur |
|---|---|---|---|---|
| tt | 1.1 ps (0.7) | 15.1 ps (14.5) | 7.3 ppm (6.4) | -65.0 dBc (-65.2) |
| ss_hot | 9.4 ps (8.7) | 11.8 ps (5.3) | 45.1 ppm (39.7) | -62.7 dBc (-63.2) |
| ff_cold | 5.8 ps (6.5) | 15.5 ps (14.6) | 11.4 ppm (2.0) | -65.6 dBc (-66.7) |

## Runs

mismatch_max_pct in %, bench `cp`, schematic, one signoff sim over the seven corners for each RM, on
a scratch copy of the crossings snapshot (commit 511b333) with only RM changed. The crossings runs of
the committed cell are in the crossings document.
