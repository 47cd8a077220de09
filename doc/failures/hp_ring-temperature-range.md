# hp_ring: the bands slide off the targets at the ends of the temperature range

## What failed

The `osc` bench holds each sign-off corner at -40 and 105 C too (rows `range_low_temp`,
`range_high_temp`, `band_overlap_temp`, `lock_window_low_temp` and `lock_window_high_temp`). On the ring
as it stands (schematic, `signoff sim` of the osc bench on the cells of commit f04a387):

| corner, temperature | lowest, band 7 at 0.4 V | highest, band 0 at 1.3 V | lock points | target with no band |
|---|---|---|---|---|
| tt, -40 C | 0.096 GHz | 0.286 GHz | 0.77 to 1.50 V | 0.3 GHz |
| tt, 105 C | 0.219 GHz | 0.398 GHz | -0.07 to 0.84 V | 0.2 GHz |
| ss_hot at -40 C (ss, 1.71 V) | 0.063 GHz | 0.217 GHz | 1.06 to 4.48 V | 0.25 and 0.3 GHz |
| ff_cold at 105 C (ff, 1.89 V) | 0.307 GHz | 0.486 GHz | -2.36 to 0.22 V | all three |

The overlap of adjacent bands holds (40 % at worst). Band 3 at 0.85 V runs 1.70 times faster at 105 C
than at -40 C at tt (0.308 against 0.181 GHz, scratch deck below), while the bands leave about 14 %
above 0.3 GHz and 25 % below 0.2 GHz at 27 C.

## Cause

Two mechanisms, one at each end. Both were found with a scratch deck, outside the repository: the `osc`
bench's circuit with vctrl held by a source, 90 ns of transient, the frequency read over the last 50 ns,
and the ring's reference replaced by an ideal current into pc where a run needed it.

*Hot.* The follower MSH holds pg one NMOS Vgs below pc. MPC stays saturated only while that shift is
smaller than the PMOS threshold. The pfet_01v8_lvt threshold falls about 1.6 mV/K (Vsg at 1 uA/um and
L = 0.35 um is 0.52 V at -40 C and 0.29 V at 105 C, tt), and MSH's Vgs falls far less, so at 105 C
MPC sits at 17 mV of Vsd, deep in triode. Its gate then goes far below what a saturated copy needs, and the tails,
which run with 0.1 to 0.4 V across them, carry several times the reference. In a DC check at tt, 105 C,
with 20 uA into pc, a tail at 0.4 V of Vsd carries 190 uA. With 20 uA of ideal reference, band 7 still
runs at 0.264 GHz at ff, 105 C, so no reference current can take it down to 0.2 GHz there.

*Cold.* vreg is about 0.93 V, below the sum of the inverters' thresholds (Vgs plus Vsg at 1 uA/um is
1.10 V at tt and 1.22 V at ss at -40 C). The tails then sit in triode near vreg and the inverters set the
speed. At ss, -40 C band 0 stays under 0.29 GHz with up to 450 uA of ideal reference, and with
attempt 2 below it stops at 0.266 GHz for vctrl anywhere from 1.3 to 1.8 V. More vreg would speed the
inverters, but hp_reg's follower needs its gate 150 mV under vdd, which leaves about 1.0 V at 1.71 V
and -40 C, and vref_reg also sets vbuf and hp_obuf's levels.

The sign-off corners hide both, because the hot corner has slow devices and the cold one fast devices.

## Attempts

Each attempt changed hp_ring alone and was read with the scratch deck at tt, ss and ff, at 1.71 and
1.89 V, at -40 and 105 C, and at the three sign-off corners (schematic). The gain is the slope of band 3
between 0.8 and 0.9 V, against 100, 70 and 130 MHz/V for the ring as it stands at tt, ss_hot and ff_cold.

| attempt | change | targets with no band | gain at tt, ss_hot, ff_cold | kept |
|---|---|---|---|---|
| 1 | MSH replaced by a pfet_01v8_lvt diode from pc to pg in its own well, so the shift tracks the PMOS threshold, and RSH by an NMOS sink on nb of about a quarter of the mirror current | 0.3 GHz at ss, -40 C (band 0 to 0.263 GHz); 0.2 GHz at ff, 105 C (band 7 from 0.247 GHz) | not read | no |
| 2 | 1 with the floor at half (RFL 17.8 um) and RDEG 8 um | 0.3 GHz at ss, -40 C (0.260 and 0.263 GHz at 1.71 and 1.89 V) | 190, 140, 250 MHz/V | no, the loop's bandwidth would roughly double |
| 3 | 2 with the inverters' NMOS at 8/0.15 um | 0.3 GHz at ss, -40 C (0.288 GHz); 0.2 GHz at ff, 105 C (0.218 GHz) | not read | no |
| 4 | 1 with the sink at 8/0.7 um and RDEG 12.6 um, for the present gain | 0.3 GHz at ss, -40 C, at tt, -40 C and at ss_hot itself (band 0 to 0.229, 0.288 and 0.288 GHz) | 120, 90, 150 MHz/V | no, range_high at ss_hot would fail |
| 4b | 4 with RDEG 11.4 um, RFL 7.6 um and the band units 1.5 times larger | the same three (0.231, 0.292 and 0.293 GHz) | 110, 90, 150 MHz/V | no |
| 4c | 4b with RDEG 16 um and RFL 5 um, a larger floor under a smaller gain | the same three (0.231, 0.293 and 0.298 GHz) | 80, 70, 110 MHz/V in band 0 | no |
| 5 | 1 with RDEG 11.4 um, RFL 8.5 um and the band units at 3.6 um (about 28 fF, 1.8 times the former) | 0.3 GHz at ss, -40 C (band 0 to 0.244 GHz) | 100, 70, 130 MHz/V | no, random_jitter 10.30 ps at ss_hot |

Attempt 1 is the cause's own fix at the hot end: at tt band 3 at 0.85 V moves 1.29 times from -40 to
105 C, against 1.70 times before. It takes the gain up with it, because the mirror then copies the
whole reference at every corner, and attempt 2 raises the gain over the frequency by about half at
ff_cold, where the loop's bandwidth is already 2.48 MHz against 2.6. Bringing the gain back with the
resistors alone (attempts 4 to 4c) takes the top of band 0 under 0.3 GHz at ss_hot and at tt, -40 C,
because the top of the window then adds too little to the floor. Attempt 5 keeps the present gain
and takes the range from the bank instead: units 1.8 times larger spread the eight bands over more than
the temperature now moves the ring.

## Attempt 5 on the sign-off benches

Attempt 5 was drawn into the schematic and run on the sign-off benches (`signoff sim`, schematic, hp_poly
extracted where the bench has it). MSX, a pfet_01v8_lvt diode in its own well, set pc one PMOS Vsg above
pg, and MSK sank its current as a quarter of the NMOS master's (about 55 uA at vmid at tt), so the tails
carried about 1.8 times the reference. The osc bench read:

| corner, temperature | lowest, band 7 at 0.4 V | highest, band 0 at 1.3 V | lock points |
|---|---|---|---|
| tt | 0.123 GHz | 0.360 GHz | 0.72 to 0.90 V |
| ss_hot | 0.112 GHz | 0.331 GHz | 0.76 to 0.88 V |
| ff_cold | 0.140 GHz | 0.405 GHz | 0.78 to 0.90 V |
| tt, -40 C | 0.098 GHz | 0.321 GHz | 0.77 to 1.05 V |
| tt, 105 C | 0.147 GHz | 0.387 GHz | 0.75 to 0.99 V |
| ss_hot at -40 C | 0.068 GHz | 0.241 GHz | 0.73 to 2.79 V |
| ff_cold at 105 C | 0.194 GHz | 0.452 GHz | 0.47 to 1.05 V |

Band 3 at 0.85 V moved 1.33 times from -40 to 105 C at tt. Every target had a band inside the window
at every point but ss at -40 C, and at the crossings ff_hot_low read 0.193 to 0.449 GHz (0.2 GHz at
0.48 V) and tt_rc_high locked 0.3 GHz at 1.00 V. Pushing read 0.061, 0.079 and 0.061 %/% at tt, ss_hot
and ff_cold, the loop bench held lock at all three (7.2, 11.4 and 3.5 ps, 26, 46 and 17 ppm, 10.59 mW
at tt), and the model bench gave bandwidths of 1.85 to 2.40 MHz and lock times of 11.2 to 12.3 us.

It was not kept, because the noise budget read 10.30 ps of random jitter at ss_hot, worst N, against
the 10 ps row (8.55 ps at tt and 7.89 ps at ff_cold, against 8.41 ps at ss_hot, 7.11 at tt and 6.58 at
ff_cold on the ring as it stands). The ring's thermal part (up to 7.35 ps) and the bias chain (up to 7.19 ps) set it, the chain
now with the 1.8 times gain from the reference to the tails. Three other rows sat at their edges: the
phase margin at ss_hot, N = 5 (50.06 deg against 50), and the model's agreement at ss_hot and ff_cold
(20.0 % each against 20 %). The model bench also needed a change to find the lock points of the wider
band steps. Its ring_lock bracket fell back to vmid plus and minus 0.06 V where one of its points came
within 30 mV of vmid, which left 0.25 GHz at ss_hot (0.764 V) outside it, and the parabola through
vmid then never reached the target. The runs above used a bracket moved away from vmid instead, which
was not kept with the cell.

## What is left

A repair needs attempt 5's reference and bank with less noise from the chain, for example a mirror
gain nearer 1 with the reference branches carrying the current, and the phase margin at ss_hot kept.
ss at -40 C needs a faster core on 0.93 V of vreg, or more vreg at the cold end.

## Runs

`signoff sim signoff/hubphase.toml osc`, all nine runs, on the cells of commit f04a387, schematic.
Attempt 5 is the hp_ring of commit ef72774: `signoff sim` of the osc, supply, loop, model and compare
benches at tt, ss_hot and ff_cold, and `bench/crossings.sh osc` at commit 3264c0b, schematic. The other
attempts and the DC checks are scratch runs on netlists edited from the cells of f04a387, schematic.
