Layout of hp_poly
=================

hp_poly is the one drawn block, because its matching sets the I/Q error before trim. It is drawn by a short
Magic script, ``layout/hp_poly.tcl`` (``make layout`` writes ``build/layout/hp_poly.gds``), from the kit's
own device generators for res_high_po and nfet_01v8_lvt and from MIM capacitors that the script draws
itself, since the kit's generator stops at 2 um and the bank units are 1.25 um. The picture is
``doc/plots/hp_poly_layout.png`` (``make layout-plot``).

.. image:: plots/hp_poly_layout.png
   :width: 60%

Floorplan
---------

The three polyphase stages are rows of four capacitors, one slot a branch, with their resistors in one
array at the left edge and dummies at both ends of each resistor group. Every polyphase node runs on a
full-width m2 track between two vss shields, so all nodes have the same length and the same neighbours
and no node track lies beside another. Every stub that reaches a track runs across its whole channel,
so each node crosses every other track of its channel once on each of its layers, whatever its place in
the order. The four outputs sit in a row of slots in the order ip, qp, qn, in, so the I and Q centroids
coincide, and each slot holds its series capacitor, its R_L, its bank and its switches. The series
capacitor is drawn with its top plate on the output and its bottom plate on s3, and R_L lies under the
output line, because every femtofarad on the R_L node costs about ten times as much trim reach as one
on s3. Each bank is a 10 by 10 array of units whose outer ring is dummies tied to vss, and the bits run
in the same rows in every slot (from the top, bit 5 in four rows, bit 4 in two, bit 3, then bits 2, 1
and 0 and one dummy). Each bit's switch lies in the gap just above its own units, turned so its width
runs along the row, with its drain stacked straight up into the units' plate. A bit node is then its
units, one via stack and one drain, and the bits stay binary. Bit 5 has two switches, each above the
lower of its two rows, and each drain stack also reaches the plate of the row above. The gates drop to
the trim tracks on m2 in the column gaps, bit 5's under the m4 spine, and the sources meet on one m1
line a row, which leaves the bank over the dummy column to the output line. Substrate taps run through
each bank above the bottom dummies and in the gap above bit 4's upper row, so every switch lies within
15 um of one.

Four choices came from failures of earlier cuts. An output channel shared by all four outputs coupled
12 fF between neighbours and turned Q towards I by about 1 deg (poly bench, tt, 0.25 GHz, extracted, a cut
of the script that was not committed), so each output stays in its own slot (see the failure note on the
output coupling). Floating dummies left ngspice without an operating point, so every dummy is tied to vss
and the poly bench fails a run that falls back to a pseudo-transient one. Bit lines from the bank down to
a row of switches carried 1.2 to 1.6 fF that did not scale with the bit (DR40), so the switches moved
into the bank. A switch above each of bit 5's four rows, with its gate line left of the spine, put
19.2 fF on every output against 10.2 fF with five bits, so bit 5 has two switches nearer the output
line (see the failure note on the sixth bit's output load).

Sign-off
--------

``signoff/hp_poly.toml`` signs the block off as a drawn analog block: DRC in the kit's KLayout deck and
in Magic's full rules, LVS against the xschem netlist, and a capacitance-only extraction, which
``signoff/hubphase.toml`` then puts into every bench that instantiates hp_poly. Its one row,
poly_trim_margin, comes from the poly bench (``bench/poly_alone.spice``), which drives the extracted
block through a stand-in for hp_ringbuf's last stage and loads each output with hp_obuf's first stage.
The stand-in was fitted to hp_ringbuf at tt, 0.25 GHz, where it agrees within 0.15 deg at code 0.

A second bench of that configuration, poly_ac (``bench/poly_ac.spice``), drives the same block from the
driver's network with small-signal sources and reads the four output phases at codes 0 and +-63. Its
rows are reported, not judged: the largest deviation of the four output spacings from 90 deg, the Q
pair's deviation from half a period, and each side's reach at the fundamental.

The block carries the sixth bank bit of DR43. A signoff run of hp_poly at commit 01b6aaa, outside CI,
read SIGNOFF PASS: DRC, LVS and extraction passed, the layout fault was caught, and poly_trim_margin
was met at all nine points. The block is 34,689 um² (hp_poly.area_um2, 31,947 um² with five bits in
the CI run of 3067c8d) and the extraction holds 1,248 fF of wiring capacitance (hp_poly.wiring_fF,
1,078 fF with five bits).

=========  =========  ==========  =========
corner     0.2 GHz    0.25 GHz    0.3 GHz
=========  =========  ==========  =========
tt         5.61 deg   5.80 deg    6.49 deg
ss_hot     6.00 deg   6.63 deg    4.03 deg
ff_cold    6.38 deg   5.00 deg    5.38 deg
=========  =========  ==========  =========

The limit is 4 deg. With five bits the row missed at all nine points, 1.48 to 3.64 deg (CI run of
3067c8d), because the row counts from zero and the block's own error at code 0 at its crossings comes
off one side's span. That error is -2.9 to +1.7 deg with six bits, and each side now spans 5.8 to 9.5
deg. The failure note on the trim margin has the spans point by point.

The sixth bit adds load as well as reach. Capacitance to vss from ``signoff extract``, in fF:

=======================  ==========================  ==========================
net                      five bits, commit 619aa1d   six bits, commit 01b6aaa
=======================  ==========================  ==========================
ip, qp, qn               10.22 to 10.23              14.99 to 15.00
in                       9.86                        14.28
s3, four nodes           33.47 to 33.99              35.39 to 35.90
bit nodes 0 to 4         0.42, 0.56, 1.29, 1.50,     0.43, 0.56, 1.30, 1.50,
                         3.58                        3.20
bit node 5               none                        6.98
=======================  ==========================  ==========================

The outputs carry 4.8 fF more, from bit 5's two source lines and the output line, which now runs past
eight rows of units. Bit 5 carries 0.22 fF a unit and bit 4 0.20 fF, so the bank stays binary.

poly_ac, on the extracted block at the nine points (signoff run of hp_poly at commit 01b6aaa):

=========  ====  ==============  =========  =============  ===============
corner     GHz   worst spacing   Q pair     reach, Q side  reach, I side
=========  ====  ==============  =========  =============  ===============
tt         0.2   -0.112 deg      -0.067     7.97 deg       7.98 deg
tt         0.25  -0.127 deg      -0.085     7.29 deg       7.30 deg
tt         0.3   -0.141 deg      -0.099     6.79 deg       6.80 deg
ss_hot     0.2   -0.118 deg      -0.078     6.80 deg       6.80 deg
ss_hot     0.25  -0.132 deg      -0.092     6.17 deg       6.18 deg
ss_hot     0.3   -0.143 deg      -0.100     5.73 deg       5.74 deg
ff_cold    0.2   -0.107 deg      -0.053     9.11 deg       9.11 deg
ff_cold    0.25  -0.120 deg      -0.071     8.37 deg       8.38 deg
ff_cold    0.3   -0.134 deg      -0.087     7.80 deg       7.81 deg
=========  ====  ==============  =========  =============  ===============

With five bits the worst spacing read -0.074 to -0.112 deg, the Q pair -0.050 to -0.087 deg and the
reach 3.37 to 5.37 deg (poly_ac on the layout of commit 619aa1d), and on the schematic the spacings read at most 0.0005 deg
and the reach was 0.1 to 0.3 deg larger (poly_ac with ``--schematic`` at commit b0d6f39). The
remaining spacing error comes from each stage's four capacitors standing in a line, so the ring of
four does not close between 270 and 0 deg (DR41, the failure note on the stage loads). The sixth bit
made the worst spacing 0.03 deg larger, which we take to be the in output's 0.7 fF less load than the
other three (0.36 fF less with five bits), but no run separated it.

The layout fault (``tests/faults/hp_poly_bit0_run_wide.patch``) types the bit-0 run of the bank table one
column too wide, so its plate runs over the bit-1 units and joins the two bit nodes in every slot.
Magic's DRC passes it and LVS catches it.

Extracted against schematic
---------------------------

The table below sets the polyphase and quad rows of two CI runs side by side: the schematic with its
estimated 5 fF wire loads (sch, the CI run of commit 9f6b2f5) and the extracted block as drawn at commit
619aa1d (ext, the CI run of commit 3067c8d). Trim up is the smaller Q-side reach over the frequencies'
worse edges, trim down the smaller I-side reach, the step the largest, untrimmed the polyphase bench's
I/Q error at code 0 (the largest magnitude), untrimmed samples and iq_error the quad bench's worst over
six mismatch samples, before and after trim, all in degrees. ``python3 bench/extracted_table.py`` writes
it from two runs' ``spec/values.csv``; the sch columns are its output for the run of 9f6b2f5, and the ext
columns were written by the same reductions from the run of 3067c8d, whose ``spec/values.csv`` was read
before that run's build folder was lost (neither file is kept).

=======  ====  ===========  ===========  =============  =============  =============  =============  =============  =============  =====================  =====================  ============  ============
corner   GHz   trim up sch  trim up ext  trim down sch  trim down ext  trim step sch  trim step ext  untrimmed sch  untrimmed ext  untrimmed samples sch  untrimmed samples ext  iq_error sch  iq_error ext
=======  ====  ===========  ===========  =============  =============  =============  =============  =============  =============  =====================  =====================  ============  ============
tt       0.2   +4.53        +4.69        -4.72          -4.76          +0.19          +0.20          -1.58          -1.51          +6.20                  +9.25                  +0.49         +0.51       
tt       0.25  +4.75        +4.71        -4.99          -4.82          +0.21          +0.20          -1.90          -2.04          +8.12                  +11.94                 +0.74         +0.84       
tt       0.3   +4.81        +4.61        -4.53          -4.26          +0.20          +0.19          -1.83          -1.10          +9.70                  +12.42                 +1.04         +0.96       
ss_hot   0.2   +4.49        +4.48        -4.76          -4.45          +0.20          +0.19          -2.33          -2.12          +9.03                  +11.22                 +0.85         +1.10       
ss_hot   0.25  +4.28        +3.98        -4.08          -3.89          +0.17          +0.17          -0.36          +0.27          +8.95                  +10.51                 +1.16         +0.96       
ss_hot   0.3   +3.72        +3.57        -4.11          -3.97          +0.16          +0.19          +0.88          +0.79          +9.67                  +12.69                 +0.94         +1.37       
ff_cold  0.2   +4.31        +4.44        -6.11          -5.44          +0.26          +0.24          +1.55          -0.17          +5.53                  +6.79                  +0.52         +0.45       
ff_cold  0.25  +4.55        +4.65        -4.67          -4.75          +0.19          +0.19          -1.18          -1.14          +5.64                  +8.67                  +0.56         +0.50       
ff_cold  0.3   +4.71        +4.75        -4.93          -4.97          +0.21          +0.21          -1.17          -1.27          +6.74                  +10.61                 +0.76         +0.60       
=======  ====  ===========  ===========  =============  =============  =============  =============  =============  =============  =====================  =====================  ============  ============

In the layout of commit 619aa1d the four outputs carry 9.9 to 10.2 fF to vss where the schematic
estimated 5 fF (``signoff extract``, the failure note on the stage loads). The trim reach at ss_hot is
up to 0.3 deg below the schematic's: trim_up stays below its 4 deg at 0.3 GHz (3.57 deg, 3.72 on the
schematic) and trim_down falls below it at 0.25 and 0.3 GHz (-3.89 and -3.97 deg); tt and ff_cold hold
both. After trim, two of the 54 points miss iq_error's 1.0 deg, both at ss_hot: 1.10 deg at 0.2 GHz and
1.37 deg at 0.3 GHz (sample 4), where the schematic missed at tt, 0.3 GHz and ss_hot, 0.25 GHz. One layout attempt on the load to vss (shorter stage tracks at a 2 um pitch, switches hung
under the tap) cut 3 to 5 fF from every node and moved each reach by at most 0.1 deg, so that load is not
the main cause of the lost reach; the failure note on the extracted polyphase keeps the attempt. Before
trim, the sampling instants of the mismatch samples spread further on the extracted block (up to 12.7 deg
against 9.7), which the half-period and I/Q searches take up except at those two points. The review of the
drawn block found the bank's bits no longer binary (DR40) and the four nodes of a stage unequally loaded
(DR41); both fixes are drawn at commit 619aa1d. DR41's rest (a pair spacing error under 0.1 deg, from
each stage's capacitors standing in a line) stays in ``signoff/pending``.

The sixth bit in the chain
--------------------------

The polyphase bench sweeps all 127 codes of the six-bit banks, with hp_poly extracted as drawn at commit
01b6aaa. Each point below is one ``signoff sim`` of ``signoff/hubphase.toml`` at one corner and
frequency, outside CI, in degrees except the slope at hp_obuf's inputs (V/ns):

=======  ====  ========  =========  =======  ========  ========  ========
corner   GHz   trim up   trim down  step     code 0    settle    slope
=======  ====  ========  =========  =======  ========  ========  ========
tt       0.2   +8.06     -8.26      0.200    -1.38      0.054     0.153
tt       0.25  +8.02     -8.09      0.200    -1.87      0.056     0.151
tt       0.3   +7.60     -7.13      0.177    -0.71      0.051     0.149
ss_hot   0.2   +7.60     -7.49      0.184    -1.74      0.039     0.124
ss_hot   0.25  +6.61     -6.74      0.168    +0.65      0.029     0.137
ss_hot   0.3   +6.16     -6.98      0.327    +0.96      0.084     0.142
ff_cold  0.2   +7.79     -8.80      0.226    -0.41      0.026     0.176
ff_cold  0.25  +8.04     -8.22      0.194    -0.99      0.050     0.195
ff_cold  0.3   +8.10     -8.49      0.193    -1.18      0.077     0.180
=======  ====  ========  =========  =======  ========  ========  ========

trim_up and trim_down now hold at every point, with at least 2.1 deg to spare, against 3.57 and -3.89 deg
at ss_hot with five bits. The untrimmed error stays within -1.9 to +1.0 deg. In this sweep the largest
step at ss_hot, 0.3 GHz read 0.327 deg against trim_step's 0.3 deg. It was the step out of code -63, the
sweep's first code, which the deck entered from code 0 by switching all 63 I-side units at once and read
before it had settled (failure note on the sixth bit's settling). The deck now holds every I bit high
from time 0 (commit d843cb3), so code -63 settles with the chain, and the same point reads a largest
step of 0.158 deg and trim down of -6.74 deg (``signoff sim`` of the polyphase bench at ss_hot, 0.3 GHz,
extracted). Two rows got worse. poly_settle is over at all nine points, on code 32, where 32 Q-side
units switch on as 31 switch off (0.084 deg at ss_hot, 0.3 GHz after the change). The smallest input
slope misses at ss_hot and now at tt, 0.3 GHz as well. It is smallest at the full codes, and within
codes +-31 it is 3 to 6 % lower than with five bits, from the load that the sixth bit adds to s3 and to
the outputs. Both rows stand in ``signoff/pending``.
