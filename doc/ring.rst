Ring oscillator and band plan
=============================

hp_ring is a three-stage pseudo-differential ring on vreg. Each side of a stage is an inverter starved
at both ends, by a PMOS tail above and an NMOS tail below, and a weak cross-coupled latch holds the two
sides in antiphase. Every output carries a 3-bit binary bank of MIM units switched to vss by band[2:0],
so band 0 (no units) is the fastest and band 7 the slowest. Starving both edges makes the frequency
follow the tail current, so the control's share of the period does not shrink at the slow corner.

Control stage
-------------

The tail reference is the sum of two currents drawn from node pc:

- MIN with RDEG turns vctrl into about (vctrl - 0.4 V) / 16 kOhm. MIN is wide, so near the bottom of
  the window it is close to weak inversion and RDEG sets the slope from about 0.5 V up.
- MFL with RFL is the same structure with its gate on vreg. It is the floor, about two thirds of the
  reference at vmid by hand from the two resistors, so the ring keeps running with vctrl at vss and
  the watchdog keeps its clock.
  Because both branches are the same device, they move together with the NMOS threshold.

MPC carries the sum, and its gate pg drives the six PMOS tails directly. MPM copies it into the NMOS
master, which drives the six NMOS tails. The follower MSH holds pg about 0.45 V below pc, so pc sits
only 0.15 to 0.25 V below vreg and MIN keeps its drain headroom up to about 1.2 V. A plain diode on
vreg put pc near 0.4 V, which is what flattened release 0.1's curves above 1 V. Both figures are from
DC sweeps of the control stage alone at tt with vreg held at 0.93 to 0.96 V (development deck,
schematic). Above 1.2 V the curves bend, which only touches the range figures at 1.3 V. The reasons for each size are beside the devices in the
schematic.

Band plan
---------

The switched unit is about 16 fF against about 175 fF of fixed load on each output (the ratio of band 0
to band 7 at tt), so adjacent bands are 4 to 11 % apart at vmid. The steps are not quite even (5.1 to
10.3 % at tt), and the widest are where a higher bit turns on. The narrowest tuning is at ss_hot,
where band 0 rises 7.6 % from vmid to 1.1 V and falls 10.2 % from vmid to 0.5 V. With steps of at most
11.3 % there, every lock point stays inside 0.5 to 1.1 V when search picks the band whose frequency at
vmid is nearest. The spread between corners is small (band 0 at vmid moves -2.5 % at ss_hot and +5.3 %
at ff_cold, band 7 -9.0 % and +13.1 %), so most of the range is margin. Every figure below is from the
schematic, ``osc`` bench, at the corner named.

=====================================  ==========  ==========  ==========  ================
figure (``osc`` bench, schematic)      tt          ss_hot      ff_cold     limit
=====================================  ==========  ==========  ==========  ================
vmid read from the run                 0.830 V     0.841 V    0.825 V
lowest frequency, band 7 at 0.4 V      0.154 GHz   0.147 GHz    0.168 GHz    at most 0.2 GHz
highest frequency, band 0 at 1.3 V     0.362 GHz   0.340 GHz    0.396 GHz    at least 0.3 GHz
least overlap of adjacent bands        74.8 %      60.5 %     82.1 %     at least 10 %
lowest lock point                      0.749 V     0.755 V    0.735 V    at least 0.5 V
highest lock point                     0.879 V     0.865 V    0.861 V    at most 1.1 V
ring current from vreg, worst point    0.50 mA     0.51 mA       0.52 mA
=====================================  ==========  ==========  ==========  ================

Gain at the lock points
-----------------------

The loop filter is sized from these. Each lock point is in the band that search picks at that
corner, and the gain is the slope of the band's curve over the 50 mV step that holds the lock point.

=========  ==========  ====  =========  =============  ===============
corner     target      band  vctrl      K_vco          K_vco / N
=========  ==========  ====  =========  =============  ===============
tt         0.20 GHz    6     0.877 V    88.6 MHz/V     22.2 MHz/V
tt         0.25 GHz    3     0.879 V    105.5 MHz/V    21.1 MHz/V
tt         0.30 GHz    0     0.749 V    129.6 MHz/V    21.6 MHz/V
ss_hot     0.20 GHz    4     0.754 V    73.2 MHz/V     18.3 MHz/V
ss_hot     0.25 GHz    2     0.865 V    81.8 MHz/V     16.4 MHz/V
ss_hot     0.30 GHz    0     0.814 V    93.7 MHz/V     15.6 MHz/V
ff_cold    0.20 GHz    7     0.735 V    119.0 MHz/V    29.7 MHz/V
ff_cold    0.25 GHz    4     0.861 V    131.7 MHz/V    26.3 MHz/V
ff_cold    0.30 GHz    1     0.784 V    161.6 MHz/V    26.9 MHz/V
=========  ==========  ====  =========  =============  ===============

K_vco / N stays within 5 % over N at each corner, because each band's gain is nearly a fixed fraction
of its frequency. Between corners it moves by 1.9 times, from 15.6 MHz/V at ss_hot to 29.7 MHz/V at ff_cold. Part of that
is the floor, which follows vreg (1.00 V at ss_hot, 0.94 V at ff_cold), and the larger part is the
ring itself: it follows its tail current less closely at ss_hot, where the switches are weakest. Within a band the gain is flat to within 20 % from 0.6 to 1.1 V and
falls by a fifth to a quarter at 0.5 V, where MIN is still close to weak inversion (band 0: 104 to
129 MHz/V at tt, 70 to 94 at ss_hot, 131 to 171 at ff_cold). The full curves of every band are in ``osc_points.txt`` of each run.

Supply pushing
--------------

The ``supply`` bench runs hp_bias, both hp_reg instances and the ring with hp_ringbuf, hp_poly and the
divider's input as its load. At its corner it first counts every band at vmid, picks the band nearest
each target as the logic does, finds the control voltage for the target from the band's slope, and then
starts the ring from the operating point at 1 % above and 1 % below the corner's supply. Each run
settles 100 ns before 12 cycles are timed, so the regulator has recovered from the ring's start.

==========  ==========  ==========  ==========  ============
corner      0.20 GHz    0.25 GHz    0.30 GHz    limit
==========  ==========  ==========  ==========  ============
tt          0.058 %/%   0.063 %/%   0.062 %/%   at most 0.1
ss_hot      0.109 %/%   0.116 %/%   0.127 %/%   at most 0.1
==========  ==========  ==========  ==========  ============

How the osc bench measures
--------------------------

The bench feeds vctrl through 1 kOhm into hp_lf and ramps the source from 0.34 to 1.45 V in 435 ns,
one transient for each band. Every ring cycle is read as one point, its frequency against the mean
vctrl over that cycle, so the lag of vctrl behind the source does not matter. The points are then
resampled every 50 mV from 0.4 to 1.3 V with a straight line through the cycles within 30 mV. The ramp
moves vctrl by about 15 mV a cycle, and the regulator follows the ring's current within a few
nanoseconds, so the curve reads the same as a slow sweep. Band search in ``post_osc.py`` uses vmid as
hp_bias gives it in the same run.

One ``osc`` run costs 6.1 to 7.1 CPU-minutes, and one ``supply`` run 4.1 to 5.0 CPU-minutes (tt, ss_hot and ff_cold, while
other simulations shared the machine).
