# hp_ring: frequency pushing over the limit at ss_hot

## What failed

The `supply` bench at ss_hot (schematic) gave 0.109, 0.116 and 0.127 %/% at 0.2, 0.25 and 0.3 GHz,
against a limit of 0.1 %/%, on the first sizing of the redesigned ring. The same bench gave 0.063 %/%
at tt and 0.058 %/% at ff_cold. The final sizing (faster PMOS tail follower, see the note on the
reference lag) gives 0.113, 0.118 and 0.125 %/% at ss_hot.

## Cause

Pushing is the ring's sensitivity to vreg times the share of the supply step that reaches vreg. At
ss_hot the regulator passes about 2.2 times more of vdd than at tt (its own rejection row reads 27.2 dB
there and 34.2 dB at tt), which roughly matches the doubling from tt. Two parts of the ring follow
vreg. The floor current is (vreg - Vgs) / RFL, so in relative terms it moves almost twice as much as
vreg. The rest comes from the ring itself, which is not fully limited by its tails and runs faster
when its switches get more drive (attempt 3).

## Attempts

1. The first sizing (floor about two thirds of the reference at vmid): 0.127 %/% at ss_hot, 0.3 GHz.
2. Floor cut to about a quarter (RFL 33 um, RDEG 9 um, so the vctrl branch carries the rest): 0.083,
   0.097 and 0.103 %/% at ss_hot. The floor's share was not the larger part, and the band gain would
   have doubled, so this was not kept.
3. Switches doubled (64/0.35 um PMOS, 32/0.35 um NMOS) so the tails limit more of each edge: 0.094 %/%
   at 0.2 GHz at ss_hot (0.109 before), but the heavier nodes slowed the ring by about a fifth and band
   0 no longer reached 0.3 GHz at ss_hot. Not kept.

Attempts 2 and 3 were made on the first sizing.

## Fix

The regulator's rejection at ss_hot was raised in hp_bias and hp_reg (their failure note on the bias
supply). With that regulator and the final ring, the same bench gives 0.065, 0.069 and 0.074 %/% at
ss_hot. The ring still leans on the regulator here: within the ring, the next steps would be a floor
that does not follow vreg and stages that their tails limit more fully at the same speed.

## Run

`supply` bench at tt, ss_hot and ff_cold, schematic, before and after the regulator's change. The
attempts used the same bench with the changed cell.
