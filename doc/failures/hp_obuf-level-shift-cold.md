# hp_obuf: no output edges at ss, 1.71 V, -40 C

## What failed

At the ss_cold crossing (ss, 1.71 V, -40 C, resistors and capacitors high) all four outputs of the
redesigned buffers sat between 1.70 and 1.73 V. The trim cut of the polyphase bench and the `ripple`
bench both found no output edge, so neither the trim reach nor the chain ripple could be measured there.
Release 0.1's buffers failed the same way in the `ripple` bench but still gave edges in the trim check.

## Cause

Read in a scratch copy of the trim cut at ss_cold, over the last two cycles of code -31:

| node | swing |
|---|---|
| ckp, ckn (hp_ringbuf on vbuf = 0.89 V) | 0.33 to 0.50 V |
| poly_ip, poly_in | 0.78 to 0.82 V |
| a2, b2 | 1.03 to 1.70 V |
| ha, hb | 0.91 to 1.72 V |
| ls (source of the level-shift pair) | 1.63 to 1.70 V |
| la, lb | 0 to 0.47 V |

The gain stages still limit, so a2 and b2 reach their full swing from the small input. The level-shift
pair (MP_LSA, MP_LSB) is where it stops. Its gates sit at 1.03 V at the lowest, and at ss, -40 C a
pfet_01v8_lvt needs nearly all of the remaining 0.68 V as Vsg, so ls rises almost to vdd and MP_TL,
which should give 300 uA, is left with under 80 mV. The tail current collapses to roughly 100 uA or less
(0.47 V across the 4.7 kOhm of R_4A), la and lb peak at 0.47 V, and the NMOS output devices never turn
on, so the PMOS devices hold every output high.

hp_ringbuf adds a second problem of its own. On 0.89 V of vbuf at ss, -40 C its inverters swing ckp and
ckn only 0.17 V at 0.25 GHz, and the polyphase outputs swing 40 mV on each side.

## Fix

The design review (DR27) traced the cause further: every level was an hp_bias current times a
res_high_po load, so at ss, -40 C the reference of 28.9 uA left la short of the output NMOS's threshold,
and at ss_hot the same levels asked more than the 1.71 V supply. The stage currents now come from
vref_reg over a res_high_po resistor. A small amplifier (MN_AP, MN_AN, MP_AL, MP_AM on a 5 uA tail from
ib_buf) holds x, the top of R_REF (95 kohm, 1.41 um wide like the loads), at vref_reg filtered by R_VF and
C_VF, and MP_R's gate pg feeds MP_REF and MP_CAS. Each level is then vref_reg (1.424 to 1.444 V over the
four corners) times a ratio of res_high_po. We also lowered the cascode bias (MN_CAS 0.9 um wide) and
the level-shift tail (MP_TL 62.5 um, 250 uA, la near 1.05 V), so every tail, cascode and MP_TL keeps at
least 35 mV above its vdsat at ss_hot and at ss, 1.71 V, -40 C.

| corner (operating point, both outputs switched) | I(R_REF) | hb below vdd | lb high |
|---|---|---|---|
| tt | 15.0 uA | 1.02 V | 1.04 V |
| ss_hot | 12.8 uA | 1.05 V | 1.10 V |
| ss, 1.71 V, -40 C | 13.9 uA | 1.03 V | 0.99 V |
| ff_cold | 18.0 uA | 1.01 V | 1.01 V |

The obuf bench now switches at ss, 1.71 V, -40 C, with the I/Q duty difference at +0.043, +0.068 and
+0.096 % at 0.2, 0.25 and 0.3 GHz (row obuf_duty_cold, obuf bench, ss_hot at -40 C, schematic, commit
afea530 with the bench of 3050f89).

The crossings run on the new chain (commit 7e7953b, cells of 0c64ed7, schematic) confirms it at ss_cold
itself: the trim cut reaches +4.07 and -4.28 deg, the `ripple` bench gives edges (I+ rises in 413 ps),
and the `obuf` bench holds its rows there (see the crossings page). The chain still fails poly_settle,
poly_input_slope and chain_ripple at ss_cold, each in its own note.

## Runs

Operating points from a scratch deck with hp_bias and both buffers held at +-70 mV of input (schematic
netlist of afea530). Trim cut and `ripple` bench at ss_cold, schematic, crossings run at commit 511b333; the node swings from
a scratch copy of the trim cut's deck at ss_cold with more nodes written.
