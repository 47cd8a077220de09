# hp_reg: vbuf passes 20 MHz ripple into the buffer chain

## What failed

The `ripple` bench (10 mV peak of 20 MHz on vdd, ring buffer to outputs) misses chain_ripple (2 ps) at
every corner. We split the figure by moving one supply pin at a time to the quiet side of the ripple
source in scratch copies of the bench (schematic, hubphase configuration cells):

| run | tt | ss_hot |
|---|---|---|
| as built | 3.11 ps | 4.99 ps |
| hp_reg of vbuf on quiet vdd | 2.32 ps | 4.26 ps |
| hp_bias on quiet vdd | 3.29 ps (3.30 as built in that run) | not run |
| both on quiet vdd | 2.31 ps | not run |

So vbuf carries about 1 ps of the figure at tt and 0.7 ps at ss_hot, and the bias lines nothing that
the bench can see. None of these splits moved the vdd pins of hp_ringbuf or hp_obuf. The design review
(Review of release 0.2, DR29) did, at ss_hot on the cells of the CI run of commit 7b1c098 (schematic):
with hp_ringbuf's vdd pin on a clean supply the figure stays at 6.74 ps, and with both hp_obuf vdd pins
clean it falls to 0.73 ps. The rest therefore enters through hp_obuf, not hp_ringbuf. The tt splits were
run on the regulator with its follower at L = 0.5 um, a step before the final cell, where the as-built
figure was 3.30 ps. The as-built figures on the final cells are 3.11 ps at tt, 4.99 ps at ss_hot and
2.33 ps at ff_cold (ripple bench, hubphase configuration), against 3.01, 4.79 and 2.12 ps on the
release 0.1 regulator, whose rejection at 20 MHz was about 1 dB better.

## Cause

At 20 MHz the gate filter does not help the follower any more than a capacitive divider does. vbuf
follows vdd along two paths of about the same size: the follower's gate-drain capacitance into CF
(about -39 dB), and its drain conductance against its transconductance (-39 dB with the gate held
still in a scratch deck, tt). Together they give 33 to 35 dB of rejection, or about 0.2 mV on vbuf for
10 mV on vdd. The output capacitor does little, because the follower's transconductance (about 60 mS)
is five times the admittance of CO at 20 MHz.

## What was tried

| attempt | 20 MHz rejection (reg bench, ss_hot) | result |
|---|---|---|
| follower at L = 1 um instead of 0.5 um | 35.0 dB against 33.7 dB | kept |
| CF from 33 to 55 MIM units | 36.1 dB at tt | vbuf misses the 40 us start-up window at ss_hot, not kept |
| CF of 66 units with a shorter RF | 36.0 dB at ff, 105 C | start-up fails at tt too, not kept |

A CF large enough to take the gate path out (several hundred pF) does not fit the start-up window with
the 20 uA that charges it. The drain path needs a cascode on the follower's drain, which has no gate
voltage to run from below vdd. Neither was built. The vbuf share is reported in the pending list with the
chain figure.
