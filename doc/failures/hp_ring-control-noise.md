# hp_ring: the control stage's noise takes most of the jitter budget

## What failed

The noise budget puts 6.4 ps rms (10 kHz to 25 MHz) on the ring's bias chain alone at tt, against
4 ps for the whole ring in the plan's budget, and 7.4 ps in all (N = 5, tt, schematic netlists, lock
point typed in from the loop notes, estimate from the model). At ss_hot the bias chain gives 9.6 to
11.6 ps and the total 10.5 to 12.6 ps over N = 4 to 6, and at ff_cold 11.4 ps at N = 5, against the
10 ps limit (lock points from the `osc` bench at those corners).

## Cause

The V-to-I stage (MIN with RDEG), the pc diode and mirror (MPC, MPM), the floor mirror and the nb diode
(MND) drive all six tails together, so their noise moves the frequency as a noise on vctrl would. A
.noise run with the ring's outputs held reads 95 nV/rtHz at 1 MHz referred to vctrl (mostly thermal
noise of MPC, MND and MIN), and the charge-kick sensitivity turns the same chain into 104 nV/rtHz. At
K_vco near 100 MHz/V that is -103 dBc/Hz at 1 MHz, ahead of the ring stages' own thermal noise
(-117 dBc/Hz).

## Fix

None in the budget script. The stage needs a larger gm for its noise (more current in MIN and the pc
branch, or less degeneration with a longer MIN), or a smaller mirror gain from pc to the tails so that
MND and MPM carry more current. Either changes K_vco and the band plan, so it belongs with the ring.

## Design attempts

Each attempt changed hp_ring alone. The random jitter figures are the `model` bench's estimate at
ss_hot (model, on schematic netlists), and the ring's rows come from the `osc` bench at tt, ss_hot and
ff_cold (schematic). Before the first attempt the same bench gave 10.14 ps at N = 4 and 9.59 ps at
N = 5 at ss_hot, with no estimate at N = 6 (run build/jit-a0-model-ss).

| attempt | change | ss_hot, N = 4, 5, 6 | K_vco check, worst | other rows | kept |
|---|---|---|---|---|---|
| 1 | chain at 2.6 times the current, every mirror into the tails 1:1 | 9.02, 8.24, 8.04 ps | 87.9 against 74.2 MHz/V, N = 6 | osc rows met at all three corners; ripple_jitter 8.44 ps at ff_cold against the stretch row's 8 ps | yes, after 3 failed the model's agreement |
| 2 | 1, with the floor's gate on vreg through 0.68 MOhm and 4 pF | 8.89, 8.09, 8.02 ps | 89.6 against 75.9 MHz/V, N = 6 | osc rows met at all three corners | no |
| 3 | 1, with the floor's low-pass at 11 kOhm and 11 pF | 9.08 ps, none, not run | 76.7 against 63.6 MHz/V, N = 5 (fails) | compare bench 36.4 % at tt and 31.3 % at ss_hot, limit 20 % | no |

Runs: build/jit-aN-model-ss and build/jit-aN-osc-tt, -ss and -ff for attempt N.

*Attempt 1.* MIN, MFL and MSH are 2.6 times wider with RDEG, RFL and RSH 2.6 times lower, and MPC,
MPM and MND are 104/0.7 like the tails, so the operating voltages stay where they were and each
device carries 2.6 times the current. The shared sources alone at ss_hot, N = 4, went from 3.64 to
2.05 ps (xring.xmnd), 3.33 to 2.14 (xring.xmpc), 2.22 to 1.52 (xring.xmsh) and 2.00 to 1.22
(xring.xmpm), and the bias chain from 7.09 to 5.37 ps. tt gave 7.17 ps and ff_cold 7.25 ps at
worst. The check passed at every point, but by 18.5 % at ss_hot, N = 6. The ring draws about
0.28 mA more from vreg, which drops vreg by about 20 mV, and ripple_jitter rose to 8.44 ps at
ff_cold, N = 4 (7.09 ps before), over the stretch row. Part of that rise is the bench's window (the
failure note on the ripple window), but settled runs still show the ring 14 % more sensitive to
ripple on vreg at 20 MHz, so the attempt was not kept as it stood. The loop bench at tt gave
9.78 mW and met every lock row, and the supply bench gave 0.055 and 0.052 %/% at tt and ff_cold.
At ss_hot the supply bench could not count band 7 (the failure note on its band search window).

*Attempt 2.* The floor only needs vreg's DC, so its gate was taken through a low-pass. The ring's gain
from vreg at 20 MHz fell from 430 to 362 MHz/V at ss_hot and xbias.xmn1, whose noise reaches the ring
on vreg, from 2.56 to 2.35 ps. With MFL's gate the pole's time constant is about 3 us at ss_hot,
while band search counts its first band 64 reference cycles (1.3 us) after vreg_ok. The floor would
still be rising during the search after power-up, so the ring would run slow and search would pick
too fast a band. No bench shows this, because every run starts from its operating point. The attempt
was not kept, and its runs at tt and ff_cold were stopped.

*Attempt 3.* The pole moves to about 1.3 MHz (0.10 to 0.16 us over the corners), with RFG kept small
because its noise reaches the floor's gate below the pole. The floor is settled within about 1 us of
vreg, and the low-pass still removes the floor's path at 20 MHz: the ring's gain from vreg is 345,
315 and 289 MHz/V at ss_hot, tt and ff_cold, against 430, 457 and 488 MHz/V in attempt 1. At ss_hot,
N = 5, the noise budget stopped at its check, 76.7 MHz/V from the sensitivity against 63.6 MHz/V from
the control step, 20.6 % apart, so the row has no figure at ss_hot. The step reading is the weak
part. The script takes the frequency before the step from the one cycle that follows the last kick,
14 cycles plus the kicks after the operating point. In this run the ring was still drifting there:
250.41 MHz over the cycles before the first kick and 250.17 MHz in the cycle before the step, because
the new low-pass settles for longer than that. Against the quiet cycles the same step reads 39 MHz/V,
and the `osc` bench's slope at the lock point is 67.7 MHz/V. In attempt 1 the two readings are 75.3
and 65.2 MHz/V against a slope of 67.0 MHz/V. The step therefore moves by several percent with the
ring's slow settling, which is about the room that the sensitivity's usual 13 to 18 % excess leaves
under the check's 20 %. The check and its tolerance were left as they are.

Two runs of the script by hand on the same netlists (ss_hot, schematic, estimate, model) show how
narrow it is. At N = 6, which the bench did not reach, the check fails too, 90.4 against 72.5 MHz/V.
With a copy of the script that lets the ring settle for 60 cycles instead of 14 before the kicks, used
only as a diagnostic, N = 5 passes (75.9 against 65.0 MHz/V, 8.24 ps) while N = 6 still fails by
0.1 % (88.4 against 73.6 MHz/V). At band 0, the fastest point of the slow corner, the sensitivity
reads the gain 16 % above the `osc` bench's slope, so any design at that point sits at the check's
edge.

## Kept design

Attempt 3 was kept first, and the CI run that followed (clean clone of commit 25c0f06) failed on the
model's agreement: the compare bench read 36.4 % at tt and 31.3 % at ss_hot, where release 0.2 had read
12.5 and 11.1 %. The transistor loop reached its peak 220 ns after the step against the model's 300 ns
at tt (320 against 420 ns at ss_hot). The floor's pole at 1.3 MHz sits next to the loop's bandwidth, so
the ring's gain from vctrl is not the same at the loop's frequencies as at DC, where the model bench
measures it: vctrl moves the ring's current, which moves vreg, and the floor follows vreg only below
the pole. The same compare bench on attempt 1 read 13.0 % at tt and 14.8 % at ss_hot (run
build/cmp-a1), so attempt 1 is kept and the floor's gate is on vreg directly again.

On attempt 1, with the noise budget's control step read against a run without the step (the failure
note on the control step), the model bench at ss_hot gives 9.04 ps at N = 4 and 8.18 ps at N = 5, and
stops at N = 6 on its check (87.9 against 72.9 MHz/V, 20.6 %), so the row still has no figure at
ss_hot. ff_cold gives 7.20 ps at worst, and ripple_jitter 8.64 ps at ff_cold, N = 4, over the 8 ps
stretch row and under the 12 ps row (run build/model-a1, estimate, model). The CI run's figures at
every corner are in the README.

## Run

`model/noise_budget.py` on `tests/cases/lock_point_tt_n5.txt` at tt, as a command bench; the 95 nV/rtHz
figure from a .noise of v(xring.nb) referred to the vctrl source in the same held state. The attempts:
`signoff sim signoff/hubphase.toml model --corner ss_hot` and `osc` at tt, ss_hot and ff_cold for
each, and for attempts 1 and 3 also `model` at tt and ff_cold, `supply` at all three corners and
`loop` at tt (run folders build/jit-aN-*).
