Ring oscillator and band plan
=============================

hp_ring is a three-stage pseudo-differential ring on vreg. Each side of a stage is an inverter starved
at both ends, by a PMOS tail above and an NMOS tail below, and a weak cross-coupled latch holds the two
sides in antiphase. Every output carries a 3-bit binary bank of MIM units switched to vss by band[2:0],
so band 0 (no units) is the fastest and band 7 the slowest. Starving both edges puts both halves of the
period under the control, where release 0.1's ring starved only its pull-down.

Control stage
-------------

The tail reference is the sum of two currents drawn from node pc:

- MIN with RDEG turns vctrl into about (vctrl - 0.4 V) / 4.9 kOhm. MIN is wide, so near the bottom of
  the window it is close to weak inversion and RDEG sets the slope from about 0.5 V up.
- MFL with RFL is the same structure with its gate on vreg. It is
  the floor, more than half of the reference at vmid as estimated from the two resistors, so the ring
  keeps running with vctrl at vss and the watchdog keeps its clock: band 7 ran at 0.151 GHz at tt and
  0.148 GHz at ss_hot with vctrl at vss (development deck, the ``supply`` bench's circuit, schematic,
  before the chain's current was raised; band 7 at 0.4 V now reads 0.150 and 0.148 GHz in the ``osc``
  bench). Because both branches are the same device, they move together with the NMOS threshold.

MPC carries the sum, and its gate pg drives the six PMOS tails directly. MPM copies it into the NMOS
master, which drives the six NMOS tails. The follower MSH holds pg about half a volt below pc, so pc
stays close to vreg and MIN keeps its drain headroom up to about 1.2 V. A plain diode on vreg put pc
near 0.4 V at the top of the window (DC sweep of the control stage at tt, development deck,
schematic), which is what flattened release 0.1's curves above 1 V. MSH runs at about 60 uA, because
pg carries the gates of all six PMOS tails and must follow vctrl within a few nanoseconds to keep a
pole away from the loop's crossover (see the failure note on the reference lag). Above 1.2 V the
curves bend, which only touches the range figures at 1.3 V. The reasons for each size are beside the
devices in the schematic.

The chain's own noise moves all six stages at once, so it sets most of the ring's share of the random
jitter. To keep it down, every mirror from the references to the tails is 1:1 (MPC, MPM and MND are
104/0.7 like the tails) and the chain carries 2.6 times the current of its first sizing, with MIN, MFL
and MSH 2.6 times wider and their resistors 2.6 times lower. A diode's noise current then reaches each
tail once instead of 2.6 times, and every device in the chain carries more current for its noise. At
vmid at tt, MIN carries about 60 uA, MFL 80 uA, MPC 145 uA, MPM and MND 200 uA and MSH 55 uA, and the
chain's noise at 3 MHz referred to vctrl is 90 nV/rtHz against 143 nV/rtHz before, with the pull-down
conducting (operating point and .noise with the ring's outputs held, development deck, schematic). The
failure note on the control stage's noise has the attempts and their figures.

The larger chain draws about 0.28 mA more from vreg, which drops vreg by about 15 mV at tt and 20 mV at
ss_hot, and it made the ring about 14 % more sensitive to ripple on vreg at 20 MHz (ss_hot), so
ripple_jitter at ff_cold rose over its 8 ps stretch row. A low-pass on the floor's gate (about 11 kOhm
and 11 pF, a pole near 1.3 MHz) took that back, but the pole sits next to the loop's bandwidth, so the
ring's gain from vctrl at the loop's frequencies was no longer the one the model measures at DC, and
the model's agreement with the transistors fell to 36 % at tt. The floor's gate is therefore on vreg
directly. A pole at 60 kHz was tried before that and dropped, because the floor would still be rising
when band search counts its first band after power-up.

Band plan
---------

The switched unit is about 16 fF against about 175 fF of fixed load on each output (the ratio of band 0
to band 7 at tt), so adjacent bands are 4 to 11 % apart at vmid over the three corners. The steps are
not quite even (4.9 to 10.0 % at tt), and the widest are where a higher bit turns on. The narrowest
tuning is at ss_hot, where band 0 rises 6.7 % from vmid to 1.1 V and falls 9.3 % from vmid to 0.5 V.
With steps of at most 10.8 % there, every lock point stays inside 0.5 to 1.1 V when search picks the
band whose frequency at vmid is nearest. Between the three corners band 0 at vmid moves only -0.5 % at
ss_hot and +4.1 % at ff_cold (band 7 -6.3 % and +11.2 %), because each corner pairs its process with
the temperature that cancels it. Over temperature alone the ring moves much more, and the range does
not hold at the other ends (see Temperature below). Every figure below is from the schematic, ``osc``
bench, at the corner named, with the control chain at its present current (runs build/jit-a1-osc-tt, -ss and -ff, on the same cell as the CI run). The
lower vreg of the larger chain slows the ring by a few percent, so at ss_hot the lock points moved up
by about 0.1 V and band 0 at 1.3 V fell from 0.336 to 0.321 GHz, against the earlier figures of this
page (release 0.1's hp_bias and hp_reg).

=====================================  ==========  ==========  ==========  ================
figure (``osc`` bench, schematic)      tt          ss_hot      ff_cold     limit
=====================================  ==========  ==========  ==========  ================
vmid read from the run                 0.836 V     0.849 V     0.829 V
lowest frequency, band 7 at 0.4 V      0.150 GHz   0.147 GHz   0.160 GHz   at most 0.2 GHz
highest frequency, band 0 at 1.3 V     0.340 GHz   0.321 GHz   0.373 GHz   at least 0.3 GHz
least overlap of adjacent bands        75.2 %      59.1 %      83.3 %      at least 10 %
lowest lock point                      0.796 V     0.784 V     0.785 V     at least 0.5 V
highest lock point                     0.884 V     0.967 V     0.888 V     at most 1.1 V
ring current from vreg, worst point    0.83 mA     0.83 mA     0.87 mA
=====================================  ==========  ==========  ==========  ================

Temperature
-----------

The ``osc`` bench also runs each corner at -40 and 105 C. At tt, band 3 at 0.85 V runs 1.70 times
faster at 105 C than at -40 C, against the 14 % above 0.3 GHz and 25 % below 0.2 GHz that the bands
leave at 27 C. Two things set this. At the hot end the follower MSH shifts pg by more than the PMOS
threshold, which falls with temperature, so MPC leaves saturation and the tails carry several times
the reference. At the cold end vreg is below the sum of the inverters' thresholds, so the inverters
rather than the tails set the speed. A shift by a PMOS diode, which follows MPC's threshold, with band
units 1.8 times larger covered every point but ss at -40 C, but took the random jitter at ss_hot to
10.3 ps, so it was not kept. The failure note on the temperature range has the runs and the
attempts. The table is the schematic, ``signoff sim`` of the ``osc`` bench on the cells of commit
f04a387, and a figure outside its limit is marked with an asterisk.

=======================================  ===========  ===========  ===============  ================
figure (``osc`` bench, schematic)        tt, -40 C    tt, 105 C    ss_hot at -40 C  ff_cold at 105 C
=======================================  ===========  ===========  ===============  ================
lowest frequency, band 7 at 0.4 V        0.096 GHz    0.219 GHz *  0.063 GHz        0.307 GHz *
highest frequency, band 0 at 1.3 V       0.286 GHz *  0.398 GHz    0.217 GHz *      0.486 GHz
least overlap of adjacent bands          85.7 %       49.7 %       84.3 %           40.3 %
lowest lock point                        0.766 V      -0.073 V *   1.062 V          -2.363 V *
highest lock point                       1.500 V *    0.835 V      4.483 V *        0.217 V
=======================================  ===========  ===========  ===============  ================

A lock point beyond the ends of its band is extrapolated from the band's last segment, so the figures
far outside the window mean that no band reaches that target. Band search keeps its band until lock
is lost. A change of temperature after lock can take the target out of that band's reach, and the
logic then searches again.

Gain at the lock points
-----------------------

The loop filter is sized from these. Each lock point is in the band that search picks at that
corner, and the gain is the slope of the band's curve over the 50 mV step that holds the lock point.

=========  ==========  ====  =========  =============  ===============
corner     target      band  vctrl      K_vco          K_vco / N
=========  ==========  ====  =========  =============  ===============
tt         0.20 GHz    5     0.796 V    86.2 MHz/V     21.6 MHz/V
tt         0.25 GHz    2     0.828 V    100.9 MHz/V    20.2 MHz/V
tt         0.30 GHz    0     0.884 V    111.8 MHz/V    18.6 MHz/V
ss_hot     0.20 GHz    4     0.784 V    60.1 MHz/V     15.0 MHz/V
ss_hot     0.25 GHz    2     0.967 V    63.5 MHz/V     12.7 MHz/V
ss_hot     0.30 GHz    0     0.963 V    72.3 MHz/V     12.0 MHz/V
ff_cold    0.20 GHz    7     0.799 V    113.5 MHz/V    28.4 MHz/V
ff_cold    0.25 GHz    3     0.785 V    138.8 MHz/V    27.8 MHz/V
ff_cold    0.30 GHz    1     0.888 V    148.8 MHz/V    24.8 MHz/V
=========  ==========  ====  =========  =============  ===============

K_vco / N stays within 16 % over N at tt and ff_cold and within 25 % at ss_hot, because each band's
gain is nearly a fixed fraction of its frequency. Between corners it moves by 2.4 times, from
12.0 MHz/V at ss_hot to 28.4 MHz/V at ff_cold, more than the bandwidth window's span of 1.86 unless
the pump and filter move the other way.
Most likely part of that is the floor, which follows vreg (about 1.00 V at ss_hot and 0.94 V at
ff_cold), and part is the ring itself, which follows its tail current less closely at ss_hot, where
the switches are weakest. The ``model`` bench still puts the bandwidth inside the window at every
corner (see Model, Results). Within band 0 the gain is 99 to 118 MHz/V from 0.6 to
1.1 V at tt, 68 to 80 at ss_hot and 138 to 166 at ff_cold, and about the same at 0.5 V. The full
curves of every band are in ``osc_points.txt`` of each run.

Supply pushing
--------------

The ``supply`` bench runs hp_bias, both hp_reg instances and the ring with hp_ringbuf, hp_poly and the
divider's input as its load. At its corner it first counts every band at vmid, picks the band nearest
each target as the logic does, finds the control voltage for the target from the band's slope, and then
starts the ring from the operating point at 1 % above and 1 % below the corner's supply. Each run
settles 100 ns before 12 cycles are timed, so the regulator has recovered from the ring's start.
With release 0.1's regulator the row was not met at ss_hot (0.113 to 0.125 %/%), where that regulator
passed about twice as much of vdd to vreg as at tt. With the regulator's rejection raised at ss_hot it
is met there. The failure note on pushing at ss_hot has the cause and the attempts. The table is
with the raised rejection at every corner and the present control chain (the CI run of commit
0983426). With the chain before its current was raised the same bench gave 0.048 to
0.054 %/% at tt, 0.065 to 0.074 %/% at ss_hot and 0.049 to 0.051 %/% at ff_cold, and with release
0.1's regulator tt gave 0.059 to 0.066 %/% and ff_cold 0.055 to 0.057 %/%.

==========  ==========  ==========  ==========  ============
corner      0.20 GHz    0.25 GHz    0.30 GHz    limit
==========  ==========  ==========  ==========  ============
tt          0.051 %/%   0.053 %/%   0.055 %/%   at most 0.1
ss_hot      0.069 %/%   0.071 %/%   0.076 %/%   at most 0.1
ff_cold     0.052 %/%   0.052 %/%   0.052 %/%   at most 0.1
==========  ==========  ==========  ==========  ============

How the osc bench measures
--------------------------

The bench feeds vctrl through 1 kOhm into hp_lf and ramps the source from 0.34 to 1.45 V in 435 ns,
one transient for each band. Every ring cycle is read as one point, its frequency against the mean
vctrl over that cycle, so the lag of vctrl behind the source does not matter. The points are then
resampled every 50 mV from 0.4 to 1.3 V with a straight line through the cycles within 30 mV, or within
60 or 120 mV for the slowest bands at -40 C, which give one cycle in 60 mV of the ramp. The ramp
moves vctrl by about 15 mV a cycle. Run downwards instead (bands 0 and 7, tt, development deck,
schematic), the same ramp reads 0.7 to 0.8 % higher on average, so the rising ramp reads about 0.4 %
below a static sweep. Band search in ``post_osc.py`` uses vmid as hp_bias gives it in the same run.

One ``osc`` run costs 4.4 to 6.2 CPU-minutes, and one ``supply`` run 3.3 to 3.9 CPU-minutes (tt,
ss_hot and ff_cold, while other simulations shared the machine).
