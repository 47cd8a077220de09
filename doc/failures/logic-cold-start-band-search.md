# Cold start: band search counted the ring while the regulators were still rising

## What failed

hp_reg's `vout_ok` compares vout with a fixed threshold near 0.74 V at tt, which vreg passes at about
80 % of its level, and the sequencer left WAIT_SUPPLY two flops after both flags. Band search counted
its first band 68 reference cycles (1.36 us) after the flags, while vreg, vbuf and vmid were still
rising, so every count read slow and the search kept a band too fast for the target.

The `startup` deck (bench/startup.spice: hp_bias, both hp_reg, hp_cp and hp_lf holding vctrl at vmid,
hp_ring at band 4 loaded by copies of hp_ringbuf's input inverters, vbuf loaded by the reg bench's
stand-in, vdd ramped from 0 in 10 ns with no initial condition), run to 70 us on the working tree before
the wait was added (scratch runs outside CI, schematic), read the ring in that first count against the
same run's last 1.28 us:

| | tt | ss_hot | ff_cold |
|---|---|---|---|
| both flags up | 12.52 us | 13.24 us | 11.41 us |
| vreg at the flags, of its level | 85.2 % | 78.8 % | 90.6 % |
| vreg's time constant after the flags | 4.36 us | 5.70 us | 3.26 us |
| ring in the first count, of its settled speed | 81.4 % | 71.7 % | 89.3 % |

Adjacent bands are 5 to 10 % apart, so the first search misses by one or two bands. The logic bench on
the model with the regulators' rise (below) and no wait keeps band 3 instead of 5 at N = 4 and band 1
instead of 2 at N = 5.

No bench could see it: every loop, osc, supply and model run started from the operating point, and
hp_reg_model raised `vout_ok` after a fixed 0.5 us with vout already at its level.

With all of hp_ringbuf, hp_poly and hp_div as loads, a 12 us run at tt put vbuf's flag at 11.19 us
against 12.52 us with the stand-in, so the stand-in counts later, on a faster ring, and reads the
fault smaller than it is. Those loads take about six times the CPU (72 s against 11 s for 1 us at
ss_hot), and a 60 us run at tt with them did not finish in signoff's 60 minutes.

## Fix

`hp_logic` counts 1500 reference cycles (30 us, `SUPPLY_SETTLE_CYCLES`) with both flags up, on the
reference side's reset, and the sequencer leaves WAIT_SUPPLY only after that count, or at the flags
when the band override is set. The first version counted inside the sequencer, whose reset is the
watchdog's, so a reference loss waited 30 us again and the logic bench's near-loss case did not relock
within 20 us; the count moved to `hp_logic`. In the runs above the first count after 1500 cycles reads
100.0 % at tt, 99.9 % at ss_hot and 100.0 % at ff_cold of each run's end; 1000 cycles would leave
0.7 % at ss_hot.

hp_reg_model follows the rise: vout climbs to `reg_ok_fraction` at `reg_ok_delay_s`, where `vout_ok`
rises, and then nears its level with `reg_rise_tau_s`, the tt figures above. The logic bench's cold
starts check that the first search keeps the band nearest the target, and a planted patch with no wait
(tests/faults/logic_no_supply_wait.patch) fails them. The `startup` bench in CI reads the first count
against a settled run at each corner (`startup_first_count`, at most 1 %).
