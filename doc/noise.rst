Noise budget
============

The random jitter row is an estimate. ngspice has no periodic noise analysis and its devices are silent
in a transient, so ``model/noise_budget.py`` builds the output's phase noise from pieces that ngspice can
give: the ring's impulse sensitivity from small charge kicks in one transient, device noise from
``.noise`` at bias points taken around the cycle, and the loop from the lock point's parameters. The
script integrates the result from 10 kHz to 25 MHz at the output and prints ``rj_rms_ps``. The
reference's own noise is left out, and so are the PFD and the divider, whose jitter reaches the output
the way the reference's does. Every figure on this page is an estimate from the model.

The script runs in a signoff command bench, with the corner's ``$SIGNOFF_HEADER`` and
``$SIGNOFF_NETLIST``, on one lock point file (``n``, ``fref_hz``, ``fvco_hz``, ``band``, ``vctrl_v``,
``kvco_hz_per_v``, ``icp_a``, ``r1_ohm``, ``c1_f``, ``c2_f``, and optionally ``pfd_reset_delay_s``)::

    python3 model/noise_budget.py --point POINT [--plot PNG]

The ``model`` bench calls ``estimate(point, folder)`` once for each N. Each call works in its own
folder (``noise_n5`` and so on) and writes ``phase_noise.csv`` there, the density of every source at
the output in rad^2/Hz, one-sided. It first writes the project's ngspice settings (``.spiceinit``, one
thread and the kit's compatibility mode) into that folder, so a call outside signoff runs the same decks.

Ring
----

The ring runs on its own hp_reg with hp_bias, at the band and vctrl of the lock point, loaded by
hp_ringbuf, which drives hp_poly at trim code 0. vctrl comes from a source through 1 kOhm.

*State.* Each stage side is an inverter between two tails, and the node between the inverter and each
tail (``vp1p`` and ``vn1p`` for o1p, and so on) holds charge from one edge to the next. The ring's state
is therefore the six outputs and these twelve tail nodes, and the method kicks and holds all eighteen.
The regulator output vreg and the bias lines pg and nb are left free: they carry no cycle of their own,
and the held runs find their response at each point.

*Sensitivity.* One transient lets the ring settle for 14 cycles and then kicks the eighteen nodes in
turn, eight kicks each, 2.618 cycles apart (150 steps a cycle). An output takes 4 fC in 20 ps, about
1.5 % of its charge swing, and a tail node, with less capacitance, 2 fC. One node's kicks are 47.1
cycles apart, so they fall 0.124 of a cycle apart around its cycle, and like nodes interleave. The zero
crossings of all three differential outputs, both directions, are fitted at once by least squares to a
common period, a slow drift, one offset per waveform and one step per kick, leaving out the crossings
within a cycle of each kick. The step over the charge is the sensitivity h (rad/C) of the kicked node at
the kick's phase, counted from the last rise of o1p - o1n before the kick's centre.

*Bias points.* Every kick is a bias point, held at the state of all eighteen nodes just before the kick
lands. So h and the state belong to the same instant, with no interpolation and no second cycle. At each
point ``.noise`` reads the current into the kicked node through its holder, generator by generator, and
a one-point ac run from vctrl prints the same current with its sign. The points of one node are uneven,
so each is weighted by its span of the cycle (half the gap to each neighbour), and one node's weights sum
to 1. A sum over all points then adds the eighteen nodes' cycle means, and no node is assumed to act like
another. The devices whose channel or plate reaches an output, through its tail nodes, are that
output's own (the stage's inverter, latch, tails and band switches). With w the span weight:

=====================  ==========================================================
part                   open-loop phase noise S_phi(f), one-sided
=====================  ==========================================================
ring, thermal          sum over own generators of sum(w h^2 S) / (2 pi f)^2, S read at 30 MHz
ring, flicker          sum over own generators of sum(w h sqrt(S(f)))^2 / (2 pi f)^2
ring bias chain        sum over generators of sum(w h sign sqrt(S(f)))^2 / (2 pi f)^2
=====================  ==========================================================

The third line covers the ring's V-to-I stage and mirrors, hp_reg and hp_bias, which move every stage
at once, so the nodes add in amplitude. A noise density holds no sign, and the ring is starved at both
ends: vctrl adds current into a node in one part of the cycle and takes it in another. Every shared
source is given the sign of the control gain at each point (``cyclo_dc`` with ``sign``), since the chain
feeds both tails from vctrl's node. Where a source reaches the node by paths of its own (hp_reg through
the pull-up's source as well as through the mirror), that sign is an assumption.

A device between two held nodes (an inverter device between its output and its tail node) drives
both, with opposite signs. It is counted at each node alone, and the cross term is left out. While it
conducts, the two nodes' sensitivities have the same sign, so the thermal and flicker lines overstate
its part.

The control gain serves as a check. The signed ac gain (itself checked within 5 % against the noise of
vctrl's 1 kOhm source resistance), summed with the same weights, gives the ring's gain from vctrl, and
the script stops with an error when that differs by more than 20 % from the control step's K_vco. The
step is a separate pair of transients, 20 kicks into o1p and a 10 mV step of vctrl 3 cycles after the
last, and the same run without the step. The frequency difference over the same cycles, 8 cycles after
the step, gives the gain, because the ring's slow settling is common to both runs.

With only the outputs held, the tail nodes were solved at DC at each point, and the sensitivity read
K_vco 13 to 21 % above the step at ss_hot. The tail keeps conducting after its inverter device turns
off, to restore the tail node, and that charge reaches the output at the next edge. The held outputs
missed about 30 % of the tail's charge a cycle, and with it most of the regulator's droop, which takes
15 % off the gain at ss_hot, N = 6. The failure note on the sensitivity's held state has the runs.

Buffers and polyphase
---------------------

A short transient of hp_ringbuf, hp_poly and both hp_obuf (with 50 fF on each output) gives the
crossings of the I+ path: the four CMOS pairs of one lane of hp_ringbuf, the four differential pairs of
hp_obuf and the output I+. For each crossing, both directions, the whole path is held at that instant
and the stage is read two ways:

* its noise current S into the node, integrated for the edge's duration t_e (1.25 times the time from
  10 % of the swing to the middle), over the charging current I: sigma = sqrt(S t_e / 2) / I;
* its output noise with the node free, integrated from 1 MHz to 100 GHz, over the slew.

Both can only overstate the error, so the smaller stands (the first alone overstated the resistor-loaded
stages, see the failure note on the buffer edge window). Each stage's worse edge direction is kept, the
two lanes of hp_ringbuf count a quarter each, and the stages add in power. hp_poly is linear, so its
differential output noise with ckp and ckn held is integrated from 1 kHz to 10 GHz and divided by the
slew of ip - in. An independent error sigma on every edge spreads (2 pi f_vco sigma)^2 flat up to
f_vco / 2. Supply noise on vbuf and vdd through the buffers is not counted. The path's node names
(``s1p_a`` to ``dn_a`` in hp_ringbuf, ``a1`` to ``lb`` in hp_obuf) are listed in the script, which
stops before any run when a cell no longer has them.

Pump, R1 and the loop
---------------------

hp_cp is held at the lock point's vctrl with UP and DN both on, and ``.noise`` reads its output current.
In lock the pump conducts only for the PFD's reset pulse, so its density is scaled by that time over the
reference period. The lock point can give it (``pfd_reset_delay_s``); without it the script takes
1 ns, the reset-path limit, and says so. R1 adds 4kTR1 in series with C1. The loop is the type II,
third-order loop of the lock point, and the transfers to the output phase are

=====================  ==========================================================
source                 to the output phase
=====================  ==========================================================
ring                   1 / (1 + G)
pump current           Z K_v / s / (1 + G)
R1's series noise      Z_C2 / (R1 + Z_C1 + Z_C2) K_v / s / (1 + G)
buffers, polyphase     1
=====================  ==========================================================

with G = (I_cp / 2 pi) Z K_v / (N s) and K_v = 2 pi K_vco.

Results
-------

The lock points are typed in, one file each in ``tests/cases/``, until the ``model`` bench writes its
own. At tt the point comes from the loop notes (N = 5, 0.25 GHz, band 6 at 0.96 V,
K_vco = 112 MHz/V). At ss_hot and ff_cold the band, vctrl and K_vco come from the ``osc`` bench at that
corner (its 0.25 V grid, so K_vco is coarse), and the pump and filter keep their tt values
(I_cp = 51 uA, R1 = 9 kOhm, C1 = 36 pF, C2 = 2.2 pF). Run: ``model/noise_budget.py`` on each point as a
command bench at its corner, schematic netlists of release 0.1. Every figure is an estimate, model, in
ps rms from 10 kHz to 25 MHz.

======================  =======  =======  =======  =======  =======  =======
source                  tt       ss_hot   ss_hot   ss_hot   ff_cold  ff_cold
                        N=5      N=4      N=5      N=6      N=5      N=6
======================  =======  =======  =======  =======  =======  =======
ring, thermal           1.93     2.92     2.94     3.11     1.93     1.88
ring, flicker           0.55     0.63     0.67     0.87     0.32     0.52
ring bias chain         6.44     11.64    10.88    9.61     10.59    8.27
pump (1 ns on-time)     2.43     2.40     2.36     2.14     3.00     2.42
R1                      0.85     0.88     0.86     0.74     1.05     0.77
ring buffer             0.07     0.10     0.08     0.07     0.07     0.05
polyphase               0.67     0.99     0.75     0.60     0.77     0.48
output buffer           1.53     2.34     1.74     1.38     1.64     1.07
**total**               7.41     12.55    11.72    10.49    11.38    8.94
K_vco, point / step     112/93   77/75    91/85    80/88    220/235  142/181
K_vco, sensitivity      95       83       96       90       254      200
loop crossover, MHz     1.59     1.38     1.32     1.01     2.91     1.67
======================  =======  =======  =======  =======  =======  =======

The crossover figures use the tt filter at every point, so several fall outside the 1.4 to 2.6 MHz
window, and the ``model`` bench sizes the loop at its own points. The plan's budget is 4 ps for the
ring, 3 ps for the pump and R1 and 2 ps for the buffers and polyphase (5 ps in all). Against it, the pump and
R1 (2.6 ps at tt) and the buffers and polyphase (1.7 ps) fit, and the ring does not. The timing error
per edge at tt is 0.15 ps for hp_ringbuf, 1.51 ps for hp_poly and 3.43 ps for hp_obuf, and the ring's
open-loop phase noise is -103 dBc/Hz at 1 MHz (-99.6 dBc/Hz at ss_hot). One call takes 108 s of CPU at
ss_hot and 81 s at tt (N = 5, ``/usr/bin/time`` around ``signoff sim``).

These figures are from release 0.1's ring. On the redesigned ring of release 0.2 the check first
failed at every point (5.9 against 83.4 MHz/V at tt, N = 4), because the gain was read unsigned and the
halves of the cycle cancelled; the failure note on the noise budget and the new ring has the cause and
the mend. With the signed gain, and hp_lf at R1 11.8 kOhm, C1 39.1 pF and C2 1.12 pF, the ``model``
bench (``signoff sim signoff/hubphase.toml model``, schematic netlists, estimate, model) gives:

=======  ==========  ==========  ==========  =======================================
corner   N = 4       N = 5       N = 6       K_vco check (sensitivity, step), MHz/V
=======  ==========  ==========  ==========  =======================================
tt       8.64 ps     8.61 ps     8.37 ps     91.0, 83.4 at N = 4 to 136.3, 121.0
ss_hot   10.14 ps    9.59 ps     --          67.9, 59.7 at N = 4; 106.9, 80.9 at N = 6
ff_cold  8.61 ps     7.44 ps     7.14 ps     124.7, 117.6 at N = 4 to 175.4, 157.5
=======  ==========  ==========  ==========  =======================================

The row's limit is 10 ps: it is missed at ss_hot, N = 4, and at ss_hot, N = 6, the check fails (32 %
against the 20 % allowed), so that point has no estimate. The sensitivity reads the gain 6 to 32 % high
everywhere, most where the ring runs fastest for its corner; the bias points take the transfer as
quasi-static, and since the shared sources reach the node through the same path, their part likely
reads high by about as much, so these figures are on the high side. At ss_hot, N = 4, the ring's bias
chain gives 7.1 ps of the 10.1, the output buffer 5.3, the ring's own thermal noise 3.8, the polyphase
2.4 and the pump 1.7. The largest shared sources alone are the nb mirror's diode xring.xmnd (3.6 ps),
the pc load xring.xmpc (3.3), xbias.xmn1 (2.4), the follower xring.xmsh (2.2) and the mirror
xring.xmpm (2.0): the nb mirror's noise reaches the six NMOS tails 15.6 times over.

The control chain now runs at 2.6 times that current with 1:1 mirrors into the tails (Ring oscillator
and band plan, Control stage), and the budget reads the control step against the same run without it
(the failure note on the control step). The CI run of commit 0983426 then gives the figures below
(``model`` bench, schematic netlists, estimate, model):

=======  ==========  ==========  ==========  =======================================
corner   N = 4       N = 5       N = 6       K_vco check (sensitivity, step), MHz/V
=======  ==========  ==========  ==========  =======================================
tt       7.11 ps     7.10 ps     6.53 ps     94.9, 85.8 at N = 4 to 124.7, 111.2
ss_hot   9.04 ps     8.18 ps     --          68.3, 59.9 at N = 4; 87.9, 72.9 at N = 6
ff_cold  7.20 ps     5.88 ps     5.93 ps     121.0, 112.8 at N = 4 to 178.1, 162.5
=======  ==========  ==========  ==========  =======================================

At ss_hot, N = 6, the check fails (20.6 % against 20 %), so the row has no figure at that corner. The
step now agrees with the lock point's slope from the band measurement within 5 % at every point, and
the sensitivity reads 8 to 21 % above it. Doubling the kicks or the bias points does not move it (the
failure note on the control step), so the excess is in the method, and the estimates are likely high
by about as much. At ss_hot, N = 4, the bias chain gives 5.4 ps of the 9.0, the output buffer 5.3 and
the ring's own thermal noise 3.9, and the largest shared sources alone are xbias.xmn1 (2.6 ps),
xring.xmpc (2.1), xring.xmnd (2.1), xbias.xmp2 (1.6) and xring.xmsh (1.5). The bias cell's part
reaches the ring on vreg, so lowering it further belongs to hp_bias and hp_reg rather than to the ring.

With the tail nodes held and kicked (the failure note on the sensitivity's held state), the script
was run alone on the lock points of a ``model`` bench run of commit 202db29 at each corner, with that
run's header and schematic netlists. The script was that of commit e4eabdb, run outside CI in the
folders ``build/dr42/noise-tt``, ``noise-ss_hot`` and ``noise-ff_cold`` (estimate, model):

=======  ==========  ==========  ==========  =======================================
corner   N = 4       N = 5       N = 6       K_vco check (sensitivity, step), MHz/V
=======  ==========  ==========  ==========  =======================================
tt       6.63 ps     6.87 ps     6.63 ps     77.7, 85.8 at N = 4 to 95.5, 111.3
ss_hot   8.11 ps     7.87 ps     8.20 ps     52.1, 59.9 at N = 4 to 60.4, 73.0
ff_cold  5.73 ps     6.03 ps     6.37 ps     99.9, 112.9 at N = 4 to 142.5, 162.6
=======  ==========  ==========  ==========  =======================================

The row is met at every corner, 8.20 ps at worst (ss_hot, N = 6). The check now reads 9 to 17 % below
the step at every point where it read above it before, so the shared sources' part is likely low by up
to that much in amplitude. At the same time the thermal and flicker lines overstate the inverter
devices, which are counted at both of their held nodes. At ss_hot, N = 6, the ring's own thermal noise
gives 6.8 ps, the bias chain 3.4, its flicker noise 2.3, the pump 1.6 and the output buffer 1.1. The
largest shared sources alone at ss_hot, N = 4, are xbias.xmn1 (2.4 ps), xring.xmpc (1.7), xbias.xmp2
(1.4), xbias.xmn2 (1.4) and xring.xmsh (1.2). One call takes 265 to 385 s of CPU (``noise_cpu_s``),
against about 120 s before. The whole ``model`` bench at ss_hot (``signoff sim``, commit b4f239a, run
folder copied to ``build/dr42/model-ss1``) printed the same three estimates and ``rj_rms_ps = 8.2`` in
17.5 CPU-minutes, against 7.7 with the outputs alone held, so its time-out is now 30 minutes.

.. image:: plots/phase_noise_tt.png

The plot is made by ``doc/plots/phase_noise.py`` from the ``phase_noise.csv`` of the tt run at N = 4 on
the present chain, with the sensitivity of the outputs alone (the CI run of commit 0983426, estimate,
model).
