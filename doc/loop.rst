Loop
====

The loop is an integer-N charge-pump PLL of type II and third order. At N = 5 and 0.25 GHz the pump
gives about 51 uA into hp_lf (R1 = 9 kOhm in series with C1 = 36 pF, and C2 = 2.2 pF across), and the
ring's gain at the lock point is 90 to 140 MHz/V, depending on the band. The filter was sized from that
measured gain for a crossover near 2 MHz with the zero at a quarter of it and the C2 pole at four times
it. The first cut of 15 kOhm, 20 pF and 1.4 pF assumed the plan's 80 MHz/V and would have put the
crossover near 3.4 MHz.

Bring-up
--------

The loop was first closed on behavioural blocks, and the blocks were then swapped for their transistors
in two steps. Each run starts with the feedback edge about 3 ns behind the reference and runs a fixed
number of reference cycles.

========================================  ==========================================================  =============================
run (tt, schematic where it has cells)    blocks on transistors                                        result
========================================  ==========================================================  =============================
``loop_behavioural`` bench                 hp_lf                                                        locks, hold 0.5 ps
swap 1 (development deck)                  hp_pfd, hp_cp, hp_lf; behavioural oscillator and divider    locks, hold 0.3 ps, offset 44 ps, spur -85 dBc
swap 2 (development deck)                  all but hp_bias and hp_reg, which were stand-ins             locks slowly, 120 ppm after 2.2 us
``loop`` bench, first run                  every block                                                  no lock: preset band 18 % fast
``loop`` bench                             every block                                                  locks, see the README's results
========================================  ==========================================================  =============================

The development decks are not kept, because the ``loop`` and ``loop_behavioural`` benches cover both ends.
The failed first run of the ``loop`` bench is described in the failure note on the loop's preset band.

Preset and start
----------------

The ``loop`` bench starts from an operating point with vctrl preset and the ring's first stage forced
apart, so the ring starts at once. Band 6 and vctrl = 0.96 V are what band search picks for 0.25 GHz
on the ``osc`` bench at tt (the band whose frequency at vmid is nearest the target). The divider leaves
reset at 30 ns and gives its first edge at once, so the PFD is enabled only at 40 ns, after that edge.
The reference's first edge then arrives about 3.3 ns ahead of the next feedback edge.

The other corners run the same preset. At ss_hot and ff_cold the ring's frequency at that preset is
off by more than the loop can pull in the run, which is why their loop rows stand in the pending list
until release 0.2 gives every corner its own band from the search.
