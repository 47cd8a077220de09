Layout of hp_poly
=================

hp_poly is the one drawn block, because its matching sets the I/Q error before trim. It is drawn by a short
Magic script, ``layout/hp_poly.tcl`` (``make layout`` writes ``build/layout/hp_poly.gds``), from the kit's
own device generators for res_high_po and nfet_01v8_lvt and from MIM capacitors that the script draws
itself, since the kit's generator stops at 2 um and the bank units are 1.2 um. The picture is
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
on s3. Each bank is a 10 by 6 array of units whose outer ring is dummies tied to vss, and the bits run
in the same rows in every slot (bit 4 in two rows, bit 3, then bits 2, 1 and 0 and one dummy). Each bit's
switch lies in the gap just above its own units, turned so its width runs along the row, with its drain
stacked straight up into the units' plate. A bit node is then its units, one via stack and one drain,
and the bits stay binary. The gates drop to the trim tracks on m2 in the column gaps, and the sources
meet on one m1 line a row, which leaves the bank over the dummy column to the output line. A substrate
tap runs through each bank above the bottom dummies, within 15 um of every switch.

Three choices came from failures of earlier cuts. An output channel shared by all four outputs coupled
12 fF between neighbours and turned Q towards I by about 1 deg (poly bench, tt, 0.25 GHz, extracted, a cut
of the script that was not committed), so each output stays in its own slot (see the failure note on the
output coupling). Floating dummies left ngspice without an operating point, so every dummy is tied to vss
and the poly bench fails a run that falls back to a pseudo-transient one. Bit lines from the bank down to
a row of switches carried 1.2 to 1.6 fF that did not scale with the bit (DR40), so the switches moved
into the bank.

Sign-off
--------

``signoff/hp_poly.toml`` signs the block off as a drawn analog block: DRC in the kit's KLayout deck and
in Magic's full rules, LVS against the xschem netlist, and a capacitance-only extraction, which
``signoff/hubphase.toml`` then puts into every bench that instantiates hp_poly. Its one row,
poly_trim_margin, comes from the poly bench (``bench/poly_alone.spice``), which drives the extracted
block through a stand-in for hp_ringbuf's last stage and loads each output with hp_obuf's first stage.
The stand-in was fitted to hp_ringbuf at tt, 0.25 GHz, where it agrees within 0.15 deg at code 0.

A second bench of that configuration, poly_ac (``bench/poly_ac.spice``), drives the same block from the
driver's network with small-signal sources and reads the four output phases at codes 0 and +-31. Its
rows are reported, not judged: the largest deviation of the four output spacings from 90 deg, the Q
pair's deviation from half a period, and each side's reach at the fundamental.

In the CI run of commit 3067c8d the block passed DRC, LVS and extraction, and the layout fault was caught.
The block is 31,947 um² (hp_poly.area_um2) and the extraction holds 1,078 fF of wiring capacitance
(hp_poly.wiring_fF). poly_trim_margin misses at all nine points and stands in ``signoff/pending``:

=========  =========  ==========  =========
corner     0.2 GHz    0.25 GHz    0.3 GHz
=========  =========  ==========  =========
tt         2.12 deg   2.44 deg    3.11 deg
ss_hot     2.77 deg   3.52 deg    2.00 deg
ff_cold    3.64 deg   1.48 deg    1.90 deg
=========  =========  ==========  =========

The limit is 4 deg, and the schematic misses too (1.28 to 4.73 deg in the same bench at commit 7c09950).
Each side's bank moves the error by 3.4 to 6.1 deg from code 0, but the row counts from zero error, and
the block's own error at code 0 at its crossings (-3.1 to +1.3 deg) comes off one side. The failure note
on the trim margin has the spans point by point.

poly_ac, on the extracted block at the nine points:

=========  ====  ==============  =========  =============  ===============
corner     GHz   worst spacing   Q pair     reach, Q side  reach, I side
=========  ====  ==============  =========  =============  ===============
tt         0.2   -0.080 deg      -0.061     4.74 deg       4.75 deg
tt         0.25  -0.094 deg      -0.075     4.35 deg       4.36 deg
tt         0.3   -0.107 deg      -0.087     4.06 deg       4.06 deg
ss_hot     0.2   -0.087 deg      -0.069     4.04 deg       4.04 deg
ss_hot     0.25  -0.101 deg      -0.080     3.65 deg       3.65 deg
ss_hot     0.3   -0.112 deg      -0.085     3.37 deg       3.37 deg
ff_cold    0.2   -0.074 deg      -0.050     5.37 deg       5.37 deg
ff_cold    0.25  -0.086 deg      -0.064     4.98 deg       4.98 deg
ff_cold    0.3   -0.098 deg      -0.077     4.68 deg       4.68 deg
=========  ====  ==============  =========  =============  ===============

On the schematic the spacings read at most 0.0005 deg and the reach is 0.1 to 0.3 deg larger (poly_ac with
``--schematic`` at commit b0d6f39). The remaining spacing error comes from each stage's four capacitors
standing in a line, so the ring of four does not close between 270 and 0 deg (DR41, the failure note on
the stage loads).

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
