# hp_obuf: edge moves with vdd

## What failed

The first cut (input pair with diode loads, 2x mirrors into xp, one CMOS inverter per output) moved the I+
rising edge by 14.7 ps peak-to-peak for 20 mV peak-to-peak of 20 MHz on vdd, 0.73 ps/mV, on the ripple
bench at tt with an ideal vbuf. The chain from ring to I+ is allowed 0.1 ps/mV at ss_hot.

## Cause

Node xp fell at only 1.5 mV/ps. The inverter's PMOS turns on at a fixed distance below vdd and its NMOS at
a fixed distance above vss, so a slow edge on a single gate node turns every millivolt of vdd into about
0.7 ps. A resistor-loaded preamplifier (gain near 7) did not change this (0.78 ps/mV), because the slope
at the inverter input was still set by the current-mode stage after it.

We also tried, in a scratch deck with sine inputs, resistors from xp and xn to a self-biased replica of
the output inverter. The DC trip point then tracked vdd, but with 58 fF on the output the rising edge is
still decided by the PMOS turning on, well below the trip point, and the edge error stayed near 9 ps.

## Fix

Each output device now gets its own gate signal, referred to its own rail:

| node | drives | referred to | made by |
|---|---|---|---|
| ha, hb | MP_OP, MP_ON | vdd | NMOS pair with res_high_po loads to vdd, 1 V swing |
| la, lb | MN_ON, MN_OP | vss | pfet_01v8_lvt from a2 and b2 into res_high_po to vss |

The PMOS overdrive is then the current through R_3A times its value, and the NMOS overdrive the current
through R_4B times its value, neither of which depends on vdd. Two gain stages ahead of them (a1, a2)
sharpen the edges. The NMOS gate path starts one stage earlier than the PMOS path, so the NMOS is off
before the PMOS turns on and the rising edge is set by ha alone.

Three second-order terms were then larger than the budget, and each has its own fix:

| term | fix |
|---|---|
| tail nodes t2 and t3 follow vdd, so the tail currents moved with it | cascodes MN_T2C and MN_T3C |
| ib_buf from hp_bias and the PMOS reference mirrors move with vdd | nb and ncas reach the tails through a 140 kohm and 1.8 pF filter (0.6 MHz) |
| the drop of a pd switch in the source of MP_REF starved the mirror to 60 % | MP_EN moved into the drain |

ib_buf feeds both buffers, so each MP_BIAS diode sees 5 uA of the 10 uA sink. hp_bias can stay at 10 uA.

## Runs

Ripple bench, schematic, with hp_bias and hp_reg (vbuf) and the six-phase hp_ringbuf, hp_poly at code 0,
hp_qdet and 50 fF on every output:

| corner | tie_pp_ps | ps/mV | power per buffer (mW) | I+ rise / fall 20-80 % (ps) |
|---|---|---|---|---|
| tt | 3.01 | 0.150 | 2.49 | 143 / 134 |
| ss_hot | 4.78 | 0.239 | 2.40 | 145 / 118 |
| ff_cold | 2.12 | 0.106 | 2.50 | 216 / 152 |

The figure is the worst of the four rising edges, and it is 5 times better than the first cut, but the
chain row (2 ps at ss_hot) is not met. In the tt run, 0.7 ps of it is already on ckp and on the polyphase
outputs, and the polyphase outputs now swing only 100 mV peak-to-peak differential, a third of what the
first cut saw. The remaining error is on ha, whose level below vdd still moves by about 10 % of the ripple.

| attempt | result |
|---|---|
| first cut, diode loads and 2x mirrors into xp | 0.73 ps/mV (ideal vbuf, tt) |
| resistor-loaded preamplifier ahead of the pair | 0.78 ps/mV (ideal vbuf, tt) |
| gate drives referred to their own rails, cascoded tails, filtered bias | 0.150 ps/mV at tt, 0.239 at ss_hot |
