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

- MIN with RDEG turns vctrl into about (vctrl - 0.4 V) / 12 kOhm. MIN is wide, so near the bottom of
  the window it is close to weak inversion and RDEG sets the slope from about 0.5 V up.
- MFL with RFL is the same structure with its gate on vreg. It is the floor, more than half of the
  reference at vmid as estimated from the two resistors, so the ring keeps running with vctrl at vss and
  the watchdog keeps its clock: band 7 ran at 0.151 GHz at tt and 0.148 GHz at ss_hot with vctrl at
  vss (development deck, the ``supply`` bench's circuit, schematic). Because both branches are the
  same device, they move together with the NMOS threshold.

MPC carries the sum, and its gate pg drives the six PMOS tails directly. MPM copies it into the NMOS
master, which drives the six NMOS tails. The follower MSH holds pg about half a volt below pc, so pc
stays close to vreg and MIN keeps its drain headroom up to about 1.2 V. A plain diode on vreg put pc
near 0.4 V at the top of the window (DC sweep of the control stage at tt, development deck,
schematic), which is what flattened release 0.1's curves above 1 V. MSH runs at about 25 uA, because
pg carries the gates of all six PMOS tails and must follow vctrl within a few nanoseconds to keep a
pole away from the loop's crossover (see the failure note on the reference lag). Above 1.2 V the
curves bend, which only touches the range figures at 1.3 V. The reasons for each size are beside the
devices in the schematic.

Band plan
---------

The switched unit is about 16 fF against about 175 fF of fixed load on each output (the ratio of band 0
to band 7 at tt), so adjacent bands are 4 to 11 % apart at vmid over the three corners. The steps are
not quite even (4.9 to 10.0 % at tt), and the widest are where a higher bit turns on. The narrowest
tuning is at ss_hot, where band 0 rises 6.7 % from vmid to 1.1 V and falls 9.3 % from vmid to 0.5 V.
With steps of at most 10.8 % there, every lock point stays inside 0.5 to 1.1 V when search picks the
band whose frequency at vmid is nearest. The spread between corners is small (band 0 at vmid moves
-0.5 % at ss_hot and +4.1 % at ff_cold, band 7 -6.3 % and +11.2 %), so most of the range is margin.
Every figure below is from the schematic, ``osc`` bench, at the corner named, with release 0.1's
hp_bias and hp_reg. With their raised supply rejection (merged afterwards) the same bench moved vmid by 6,
9 and 4 mV at tt, ss_hot and ff_cold, and all five rows stayed met at all three. At ss_hot and ff_cold
every lock point moved by at most 16 mV and every gain by at most 1 %. At tt band search now picks
band 2 for 0.25 GHz, which locks at 0.761 V with 106.7 MHz/V (21.3 MHz/V over N).

=====================================  ==========  ==========  ==========  ================
figure (``osc`` bench, schematic)      tt          ss_hot      ff_cold     limit
=====================================  ==========  ==========  ==========  ================
vmid read from the run                 0.830 V     0.841 V     0.825 V
lowest frequency, band 7 at 0.4 V      0.153 GHz   0.151 GHz   0.163 GHz   at most 0.2 GHz
highest frequency, band 0 at 1.3 V     0.354 GHz   0.336 GHz   0.386 GHz   at least 0.3 GHz
least overlap of adjacent bands        75.5 %      59.5 %      83.4 %      at least 10 %
lowest lock point                      0.794 V     0.808 V     0.768 V     at least 0.5 V
highest lock point                     0.909 V     0.880 V     0.904 V     at most 1.1 V
ring current from vreg, worst point    0.55 mA     0.56 mA     0.56 mA
=====================================  ==========  ==========  ==========  ================

Gain at the lock points
-----------------------

The loop filter is sized from these. Each lock point is in the band that search picks at that
corner, and the gain is the slope of the band's curve over the 50 mV step that holds the lock point.

=========  ==========  ====  =========  =============  ===============
corner     target      band  vctrl      K_vco          K_vco / N
=========  ==========  ====  =========  =============  ===============
tt         0.20 GHz    6     0.888 V    83.4 MHz/V     20.9 MHz/V
tt         0.25 GHz    3     0.909 V    97.6 MHz/V     19.5 MHz/V
tt         0.30 GHz    0     0.794 V    121.8 MHz/V    20.3 MHz/V
ss_hot     0.20 GHz    5     0.880 V    59.6 MHz/V     14.9 MHz/V
ss_hot     0.25 GHz    2     0.833 V    72.4 MHz/V     14.5 MHz/V
ss_hot     0.30 GHz    0     0.808 V    82.3 MHz/V     13.7 MHz/V
ff_cold    0.20 GHz    7     0.768 V    116.8 MHz/V    29.2 MHz/V
ff_cold    0.25 GHz    4     0.904 V    127.0 MHz/V    25.4 MHz/V
ff_cold    0.30 GHz    1     0.840 V    157.4 MHz/V    26.2 MHz/V
=========  ==========  ====  =========  =============  ===============

K_vco / N stays within 15 % over N at each corner, because each band's gain is nearly a fixed
fraction of its frequency. Between corners it moves by 2.1 times, from 13.7 MHz/V at ss_hot to
29.2 MHz/V at ff_cold, more than the bandwidth window's span of 1.86 unless the pump and filter
move the other way.
Most likely part of that is the floor, which follows vreg (about 1.00 V at ss_hot and 0.94 V at
ff_cold), and part is the ring itself, which follows its tail current less closely at ss_hot, where
the switches are weakest. Within a band the gain is flat to within 15 % from 0.6 to 1.1 V and falls by a tenth to a
fifth at 0.5 V, where MIN is still close to weak inversion (band 0: 105 to 123 MHz/V at tt, 73 to
84 at ss_hot, 138 to 169 at ff_cold). The full curves of every band are in ``osc_points.txt`` of each
run.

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
with the raised rejection at every corner; with release 0.1's regulator tt gave 0.059 to 0.066 %/%
and ff_cold 0.055 to 0.057 %/%.

==========  ==========  ==========  ==========  ============
corner      0.20 GHz    0.25 GHz    0.30 GHz    limit
==========  ==========  ==========  ==========  ============
tt          0.048 %/%   0.050 %/%   0.054 %/%   at most 0.1
ss_hot      0.065 %/%   0.069 %/%   0.074 %/%   at most 0.1
ff_cold     0.050 %/%   0.049 %/%   0.051 %/%   at most 0.1
==========  ==========  ==========  ==========  ============

How the osc bench measures
--------------------------

The bench feeds vctrl through 1 kOhm into hp_lf and ramps the source from 0.34 to 1.45 V in 435 ns,
one transient for each band. Every ring cycle is read as one point, its frequency against the mean
vctrl over that cycle, so the lag of vctrl behind the source does not matter. The points are then
resampled every 50 mV from 0.4 to 1.3 V with a straight line through the cycles within 30 mV. The ramp
moves vctrl by about 15 mV a cycle. Run downwards instead (bands 0 and 7, tt, development deck,
schematic), the same ramp reads 0.7 to 0.8 % higher on average, so the rising ramp reads about 0.4 %
below a static sweep. Band search in ``post_osc.py`` uses vmid as hp_bias gives it in the same run.

One ``osc`` run costs 4.4 to 6.2 CPU-minutes, and one ``supply`` run 3.3 to 3.9 CPU-minutes (tt,
ss_hot and ff_cold, while other simulations shared the machine).
