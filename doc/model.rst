Model
=====

The model in ``model/`` is real-number SystemVerilog for Icarus (``iverilog -g2012``), one module for
each analog block, with ``timescale 1ns/1fs``. ``hp_analog_model`` wires the blocks as
``spice/hubphase_analog.spice`` wires their cells, and ``hp_model_top`` closes the real logic
(``rtl/hp_logic.sv``) around it. The model is event driven: the ring toggles once per half period, the
pump changes its current on the PFD's edges, and the filter is solved exactly between them, so a run of
15 us at 0.3 GHz takes a few seconds.

SystemVerilog reserves ``ref``, so the reference pin is ``ref_clk`` in the model and in the logic.

Blocks
------

Every parameter is read at time 0 from the file given by ``+params=FILE`` (one ``name value`` a line,
SI units in the name, ``#`` comments). A missing parameter stops the run.

==================  ==========================================================================================
module              equation
==================  ==========================================================================================
hp_reg_model        vout = vout_nom g(t) + (vdd - vdd_nom) 10^(-rejection/20), with the rejection at 20 MHz
                    and t from power-up; g climbs to reg_ok_fraction at reg_ok_delay_s, where vout_ok
                    rises, then g = 1 - (1 - reg_ok_fraction) exp(-(t - reg_ok_delay_s) / reg_rise_tau_s).
                    Runs that start in lock (hp_loop_tb) set SETTLED, with g = 1 from time 0
hp_ring_model       f = fscale (f_b + k_b u + c_b u^2 / 2) + kvreg (vreg - vreg_nom), with u = v - shift - vmid
                    inside the lock window (straight lines outside), capped by knob_ring_fmax_hz and floored
                    at ring_floor_hz; v follows vctrl with the control stage's time constant. Each half
                    period uses f at its start.
hp_ringbuf_model    ckp follows the ring after ringbuf_delay_s + kvbuf (vbuf - vbuf_nom), the divider tap
                    after ringbuf_div_delay_s
hp_poly_model       I after poly_delay_s + kvbuf (vbuf - vbuf_nom), Q a quarter of the present period later
                    plus the I/Q error, error = poly_iq_error_deg + slope f (trim_q - trim_i)
hp_obuf_model       outp follows the input after obuf_delay_s + kvdd (vdd - vdd_nom), outn is its inverse;
                    outp rises s/2 early and falls s/2 late, with the spacing s = offset + dtrim step
                    (``obuf_i_offset_s`` or ``obuf_q_offset_s``, ``obuf_dtrim_step_s``, dtrim bit 7 for negative)
hp_div_model        divides by 4, 5 or 6 (4 for any other code), fb high for the first N/2 input cycles,
                    div_delay_s after the clock; the first edge comes at once after reset
hp_pfd_model        UP on ref, DN on fb, both cleared pfd_reset_delay_s after both are high; wide is UP
                    sampled pfd_wide_sample_s after it rises (so a wider pulse is flagged), or DN the same after fb, each held to its next
                    sample
hp_cp_model         I = UP (I_up + s_up (vctrl - vmid)) - DN (I_dn + s_dn (vctrl - vmid)) + leak, each source
                    falling to zero over cp_headroom_v before its rail; hold and pd turn it off
hp_lf_model         R1 in series with C1, C2 across. For a constant current I the total charge grows as I t
                    and d = vctrl - vc1 relaxes to I R1 C1 / (C1 + C2) with tau = R1 C1 C2 / (C1 + C2);
                    hold ties vctrl to vmid while C1 relaxes through R1
hp_qdet_model       the average settles to gain ((swap ? -e : e) + offset) with qdet_tau_s; dec = 1 at the
                    strobe when the average is positive, held by the latch to the next strobe. In mode 00 e
                    is the I/Q error and the offset qdet_offset_deg; in mode 01 and 10 e is the I or Q
                    pair's spacing in degrees and the offset qdet_duty_offset_deg
==================  ==========================================================================================

dec = 1 means that Q lags I by more than 90 degrees (with swap = 0), as on hp_qdet. Only the error
flips with swap, so the offset stays and the mean of the two searches cancels it. In a duty mode dec = 1
means that the pair's + output is high longer than its - output, so its - edge comes late. The pair
means do not move with the spacing, so the I/Q error and the I/Q search do not see it, as on the cells.

Knobs
-----

The knobs are parameters like the others, so a bench writes its own copy of the parameter file.

==========================  ===========================================================================
parameter                   effect
==========================  ===========================================================================
poly_iq_error_deg           static I/Q error before trim, positive when Q lags by more than 90 degrees
qdet_offset_deg             detector offset, referred to the input
knob_ring_fmax_hz           caps every band at this frequency (0 for none), so a band stops short
knob_ring_fscale            scales every band's frequency, which moves the target between two bands
knob_vctrl_shift_v          shifts every tuning curve along vctrl, so the lock point lies that far from
                            where it would be (band search may then pick another band)
obuf_i_offset_s, _q_        each pair's spacing at code 0, positive when + is high longer (measured at tt)
qdet_duty_offset_deg        detector offset in the duty modes, referred to the spacing (stated)
knob_qdet_duty_swap_stuck   1 leaves swap out of the duty modes, as an exchange of the XOR inputs alone
                            would (the second half-period search then runs to an end)
==========================  ===========================================================================

Two more are driven at run time. A bench stops the reference by holding ``ref_clk`` on
``hp_model_top``, and ``hp_model_top.cap_ring(hz)`` caps every band while the model runs (0 lifts the
cap), to push a locked loop out of reach.

``hp_model_top`` asserts two things while ``locked`` is high: every reference edge has a feedback edge
within ``assert_lock_window_s``, and the rising edges come as I+, Q+, I-, Q-, each a quarter period after
the one before within ``assert_phase_tolerance_deg``. It also checks once, ``assert_lock_after_reset_s``
(100 us) after ``rst_n`` rises, that ``locked`` has risen and that the logic's fb count is known, which
catches a reset that never reached the fb side. Each miss is reported with ``$error`` and counted
in ``assert_failures``.

``model/params/tt.txt`` holds the parameters that the model bench measured at tt, and the logic bench
runs on it. It is generated by ``make model-params``, which runs the model bench at tt through
``signoff sim`` and copies the bench's ``model_params.txt`` under a header that names the target, the
bench, the corner and the commit, so it is never edited by hand. Run the target again whenever a cell
changes. ``model/params/nominal.txt`` is where the model bench starts: it gives every parameter's name
and the stated values of those the bench does not measure. Its other values are rounded from release
0.1's block benches at tt and are written over by every measurement. Of the half-period parameters,
each pair's spacing at code 0 (``obuf_i_offset_s``, ``obuf_q_offset_s``) and hp_obuf's step a code
(``obuf_dtrim_step_s``) are measured (The model bench, below). The detector's offset in the duty modes
(``qdet_duty_offset_deg``) is stated at 0 and not measured, because it does not fit the bench's time.
A trial on the detector's averages alone (mode 01 at 0.25 GHz, one 200 ns run from a preset, 24
CPU-s, outside the bench) read their difference at 0.008 deg of spacing and still halving every 20 ns,
which extrapolates to about zero, so what offset the nominal detector has lies in its comparator and
strobe, and only a trip search like the qdet bench's finds it, which takes minutes. The qdet bench reads the nominal detector's duty null at -0.017 and
+0.012 deg in its two reads (tt, 0.3 GHz, Quadrature detector modes in ``doc/blocks.rst``). The model's
one offset, which changes sign with swap, would carry that as +0.015 deg, and the mean of the two reads
(-0.003 deg, under 2 % of a dtrim step) is left out. The logic bench still adds any name that
``tt.txt`` lacks from the nominal file.

The model bench
---------------

``bench/model.py`` is the ``model`` bench. At its corner it measures the blocks on their schematics in
seven short ngspice runs, writes ``model_params.txt`` in the run folder, runs the model in Icarus and
prints the specification's model rows.

============  ==================================================================================================
run           what it gives
============  ==================================================================================================
ring_vmid     hp_bias, both hp_reg, hp_ring and hp_ringbuf loaded by hp_poly, every band at vmid in one
              transient (vctrl held to vmid through 1 kOhm as the hold switch holds it)
ring_lock     the same circuit, 0.06 V either side of a first guess of each lock point in the band that
              band search picks (the logic's rule on the counts at vmid); a parabola through the two points and
              vmid gives the lock point and K_vco there (the chord of the two points where the parabola
              strays from it), and the same three points give the band's shape
pump          hp_cp with its own hp_bias, UP on, DN on and both off, swept over vctrl
control_load  the admittance of vctrl at 1 kHz, 2 MHz and 100 MHz gives C1 + C2, R1 and C2, with hp_lf
              loaded as in the loop by an idle hp_cp and hp_ring's control input (biased at the N = 5 lock
              point in its band)
pfd_div       hp_pfd with ref and fb aligned (UP width is the reset path) loaded by hp_cp, and hp_div at N = 5
              from a 0.25 GHz clock
ripple        the ring at the N = 5 lock point through hp_ringbuf, hp_poly and both hp_obuf into 50 fF and
              hp_qdet, 10 mV of 20 MHz on vdd; also each pair's spacing at code 0 and the slope of each
              pair's input at its crossings
half          hp_bias and both hp_obuf (nbf and ncasf joined) on sines at 0.25 GHz about vmid, with the
              crossing slopes of the ripple run, into 52.5 fF; dtrim at 0, +32 and -32 on I and the opposite
              codes on Q, each held 8 periods after 30 periods of settling
============  ==================================================================================================

The ring's control stage takes about 40 ns to settle after a step of vctrl or a start from the operating
point, while a band change settles within a few nanoseconds, so the runs wait 40 ns where vctrl moves.
The divider's clock pin is a 15 fF capacitor in the ring runs, because its TSPC nodes cost more time steps
than the rest of the circuit together. The divider itself is timed in ``pfd_div``.
C2 is read where the pump drives it, because hp_ring's control input (XMIN, 208/1, degenerated) and
the pump's output add 0.42 pF to hp_lf's own 1.10 pF at tt (1.52 pF at 100 MHz, ngspice .ac on the
schematic cells). With hp_lf alone, each pump pulse moved the model's vctrl a third more than the
transistors' (Compare, below). The loaded C2 lowers the phase margin at N = 4, 5 and 6 from 61.2, 62.5
and 62.1 to 57.8, 59.5 and 58.9 degrees and the bandwidth by 2 %, from ``loop_figures`` on the
parameters of the tt compare run below (the model's equations, not a model bench run).

From the ripple run, sines at 20 MHz (with a straight line for what is left of the settling) are fitted
to vdd, vreg and vbuf, to the ring's period and to each stage's delay. Each stage's gain is the ratio of
its delay sine to its own supply's sine, with the sign of the in-phase part, so the phase of each
response is rounded to 0 or 180 degrees. The ring's gain is taken against vreg and the regulators'
rejections against vdd, so the model carries each stage's supply as the circuit does.

The ring buffer and the polyphase are timed along one chain of edges from the ring, on whichever
direction follows soonest. hp_obuf is timed on the rising edges of its four outputs (I+, I-, Q+ and
Q-) alone, because the ADC samples on rising edges and the output stage moves its rising and falling
edges by different amounts (-301 against -190 ps/V at ss_hot, in the runs under Buffer chain on the
sampling edges below). Each rising edge is timed from the input crossing before it, and the largest
gain of the four, with its sign, becomes ``obuf_kvdd_s_per_v`` and its delay ``obuf_delay_s``
(``sampling_gain`` in ``measure/pll.py``).

The rows are printed for every lock point (N = 4, 5 and 6), each under its own name:

``model.bandwidth_mhz`` and ``model.phase_margin_deg``
   Unity-gain crossover and margin of L(s) = Icp Z(s) Kvco / (s N), with Icp the mean of the UP and DN
   currents at the lock point and Z the measured filter. The margin includes the divider and PFD clock
   delays and half a reference period for the pump's sampling, which costs about 7 degrees at 2 MHz.

``model.ripple_jitter_pp_ps``
   Peak-to-peak time interval error of the four outputs in lock (the model started at the lock point
   and settled for 4 us, then 2 us judged) with 10 mV peak of 20 MHz on vdd.

``model.chain_ripple_pp_ps``
   The buffer chain's own share of that error, printed once for the corner: the peak-to-peak edge error
   from hp_ringbuf, hp_poly and hp_obuf for 10 mV peak of 20 MHz on vdd, as the model's equations give
   it, ``2 * 10 mV * abs((k_ringbuf + k_poly) * 10^(-rejection/20) + k_obuf)``, with the two vbuf gains
   scaled by vbuf's rejection. It has no row, and it is read beside the ``ripple`` bench's ``chain_ripple``
   (``ripple.tie_pp_ps``), the same chain on transistors.

``model.lock_time_us``
   A cold start of the real logic on the model at each N, from the last fall of hold (loop closure after
   band search) to ``locked``, which includes all six trim searches: two on each pair's half period and
   two on the I/Q phase. Every band's frequency is scaled so that
   the target lies midway between the band that search picks and its neighbour across the target, the
   largest residual that search can leave.

``model.rj_rms_ps``
   ``model/noise_budget.py`` on each lock point (``lock_point_nN.txt``), the worst printed. It is an
   estimate from ngspice .noise and impulse sensitivities, integrated from 10 kHz to 25 MHz, with the
   reference's noise excluded.

The detector's gain, its offsets in both kinds of mode and its settling, the I/Q trim's slope and the
regulators' start-up are not measured by the bench and keep their stated values, marked ``# stated``
in the written file. The start-up values are the ``startup`` bench's at tt (flags at 12.5 us, vreg
then at 85.2 % of its level, time constant 4.36 us), from its runs on commit c4467f8, schematic, and
the model bench uses them at every corner. The model's vmid does not rise with them, so its ring
starts a little faster than the transistors'. The slope is the weight of one code, the bank's unit cell, and the model
takes ``trim_i`` and ``trim_q`` at six bits each (a signed code of -63 to +63). The sixth bank bit is
32 units of the same cell, so the weight is unchanged from the 5-bit bank.

The half-period trim is measured in two places. In the ripple run each pair's spacing at code 0 is
the - output's rising edge less the + output's, less half the ring's period, averaged over the + edges
of one ripple period, so the ripple cancels. The model's hp_obuf is fed an exact half period, so this
spacing of the whole chain (hp_ringbuf and hp_poly included) is its offset. The same run gives the
slope of each pair's input at its crossings. The ``half`` run then drives both hp_obuf with sines of
that slope at their crossings, so that a code moves the crossing as far as on the chain, and
``obuf_dtrim_step_s`` is the mean over the two instances of the spacing at +32 less that at -32,
over 64. In seconds the step falls as the input's slope rises with frequency (the obuf bench reads
0.213 deg, 1.97 ps, at tt, 0.3 GHz on 137 mV), and the model keeps the one value taken at N = 5 at
every N, so it is about a tenth long at N = 6.

Results
-------

Every figure below is from the ``model`` bench on the schematics (the model run on parameters measured
from the cells), on the redesigned ring with its control chain at 2.6 times the first current, and
hp_lf at 11.8 kOhm, 39.1 pF and 1.12 pF, in the CI run of commit 0983426. The ranges cover N = 4, 5
and 6.

=========================  ==================  ==================  ==================  ============
row                        tt                  ss_hot              ff_cold             limit
=========================  ==================  ==================  ==================  ============
bandwidth_mhz              1.998 to 2.320      1.502 to 1.722      2.270 to 2.546      1.4 to 2.6
phase_margin_deg           61.1 to 62.6        63.3 to 64.3        59.8 to 60.7        50 or more
ripple_jitter_pp_ps        5.04 to 7.38        5.41 to 6.17        5.63 to 8.64        12
lock_time_us               3.86 to 4.76        3.96 to 5.20        4.04 to 4.16        15
rj_rms_ps (estimate)       7.11                none (9.04, N = 4)  7.20                10
=========================  ==================  ==================  ==================  ============

The lock times above include only the two I/Q searches (on the new buffer chain the bench's own row
includes all six, below). With the four half-period searches the same
procedure (``lock_time`` of ``bench/model.py``, worst residual at each N) gives 10.66, 10.66 and 11.56 us
at N = 4, 5 and 6, with no assertion failure. That figure is the model in Icarus on ``tt.txt`` of commit
c07ecc4 and the stated half-period parameters, run outside the bench on the RTL and model of
commit 83e029a, not a CI run. The half-period searches add 6.7 us, against 2.5 us planned, because their waits follow the
detector's settling (see the logic page).

Random jitter is the worst N. At ss_hot, N = 6, the noise budget's own check of K_vco fails (20.6 %
against 20 %), so the bench prints no figure at that corner (Noise budget, Results). The ripple
jitter's stretch row (8 ps) is missed at ff_cold, N = 4. The ripple run now waits 100 ns for vreg to
settle (the failure note on the ripple window), and the larger control chain makes the ring about 14 %
more sensitive to ripple on vreg. Before the chain's change, with the 40 ns wait, the table read 1.824
to 2.072, 1.473 to 1.720 and 2.208 to 2.424 MHz of bandwidth, 3.61 to 4.70, 6.64 to 6.84 and 5.37 to
7.09 ps of ripple jitter, and 8.64 ps, 10.14 ps with none at N = 6, and 8.61 ps of random jitter at
tt, ss_hot and ff_cold. On the filter before (11 kOhm, 41.8 pF, 1.2 pF) the CI run of release 0.2 gave
1.385 MHz at ss_hot, N = 6, under the row's 1.4; the failure note on hp_lf's margin has the change. A
run took 4.9 to 7.3 CPU-minutes in the CI run (``cpu_minutes``, three corners at once with other
runs), about half of it in the noise budget.

Buffer chain on the sampling edges
----------------------------------

The table above predates the fit on rising edges. The model bench was run once at each corner on
commit c07ecc4, which fits hp_obuf on the rising edges of all four outputs (``signoff sim
signoff/hubphase.toml model --corner X``, model on parameters measured from the schematic cells). The
tt run is the one ``make model-params`` made, in build/signoff/hubphase.sim.model/spec/model/tt, and the
others are in build/model-ss_hot/spec/model/ss_hot and build/model-ff_cold/spec/model/ff_cold. The
gains on the falling path were read from the same runs' ``ripple.txt`` by the former rule, which
followed the chain's edges. The schematic row is ``chain_ripple`` of the ``ripple`` bench in the CI run
of commit 0983426.

=============================================  =================  =================  =================
figure                                         tt                 ss_hot             ff_cold
=============================================  =================  =================  =================
obuf gain on rising edges, I+ / I- (ps/V)      +91.9 / +92.7      -300.5 / -301.4    -84.2 / -83.6
obuf gain on rising edges, Q+ / Q- (ps/V)      +103.2 / +103.3    -297.3 / -297.1    -77.7 / -77.4
obuf gain taken (ps/V)                         +103.3 (Q-)        -301.4 (I-)        -84.2 (I+)
obuf gain on the falling path before (ps/V)    +93.1              -189.9             +31.0
chain term, model (ps pp)                      1.13               6.98               2.42
chain term on the falling path before (ps pp)  0.93               4.75               0.12
chain_ripple, schematic (ps pp)                1.61               6.70               2.20
ripple_jitter_pp_ps at N = 4, 5, 6             7.47, 6.01, 5.15   7.42, 7.23, 7.11   8.23, 6.73, 5.60
ripple_jitter_pp_ps before (CI run, 0983426)   5.04 to 7.38       5.41 to 6.17       5.63 to 8.64
=============================================  =================  =================  =================

On the rising edges the model's chain term lies within 0.3 ps of the transistors at ss_hot and ff_cold,
where the falling path had it 2 ps low at ss_hot and almost nothing at ff_cold. At tt it stays 0.5 ps
under the ripple bench. There hp_obuf's rising edges slow as vdd rises and cancel most of the vbuf
stages' share (+103 against -47 ps/V referred to vdd). In the model bench's own ripple run those
responses lie within 20 degrees of 0 and 180, so the rounding of their phases does not explain the
difference, and the ripple bench drives the chain from ideal ring phases in a run of its own. The cause
was not traced further. ripple_jitter meets its 12 ps at every corner. Its worst N rose by 1.3 ps at
ss_hot, to 7.42 ps, and at ff_cold, N = 4 it still misses the 8 ps stretch row (8.23 ps). The other rows of these
runs read as in the table above. The runs took 3.9, 4.4 and 6.1 CPU-minutes at tt, ss_hot and ff_cold
(``cpu_minutes``, three at once), within the bench's 15 minutes.

On the new buffer chain
-----------------------

The new hp_obuf (fixed levels, dtrim, the output latch, nbf and ncasf joined), hp_ringbuf and hp_poly
(three times the signal) and hp_qdet (the duty mode) were measured by the model bench at tt. Each
column is ``signoff sim signoff/hubphase.toml model --corner tt`` (model on parameters measured from
the schematic cells). 0c64ed7 is ``make model-params`` before the bench measured the half-period trim,
efbdc52 is ``make model-params`` after (it wrote the ``tt.txt`` committed then; the present one is from c4467f8), and 2ca72b3 is the model
bench again on the same cells with the lock run's searches reported, run folder
build/signoff/hubphase.sim.model/spec/model/tt. The CI run of 0983426 is the former cells, as in the
Results table, where the lock time has the two I/Q searches alone.

=======================================  ===================  ===================  ===================  =================
figure, tt                               0c64ed7              efbdc52              2ca72b3              CI run of 0983426
=======================================  ===================  ===================  ===================  =================
bandwidth_mhz at N = 4, 5, 6             2.342, 2.015, 2.067  the same             the same             1.998 to 2.320
phase_margin_deg at N = 4, 5, 6          61.0, 62.5, 62.3     the same             the same             61.1 to 62.6
ripple_jitter_pp_ps at N = 4, 5, 6       7.99, 6.70, 5.76     7.99, 6.69, 5.76     7.99, 6.69, 5.76     5.04 to 7.38
lock_time_us at N = 4, 5, 6              10.66, 10.66, 11.48  10.66, 10.66, 11.48  10.66, 10.66, 11.48  3.86 to 4.76
trim searches in each lock run           not reported         not reported         6 (16, 16, 12)       two
rj_rms_ps (estimate, worst N)            6.14                 6.14                 6.14                 7.11
chain_ripple_pp_ps (model's chain term)  2.14                 2.14                 2.14
poly_iq_error_deg                        -2.74                -2.74                -2.74                -0.85 (c07ecc4)
obuf_kvdd_s_per_v (ps/V, I+ taken)       +163.2               +163.2               +163.2               +103.3 (c07ecc4)
obuf_dtrim_step_s (ps a code)            1.85 (stated)        2.215                2.215
obuf_i_offset_s, obuf_q_offset_s (ps)    0, 0 (stated)        -0.418, -0.473       -0.418, -0.473
qdet_duty_offset_deg                     0 (stated)           0 (stated)           0 (stated)
CPU-minutes (``cpu_minutes``)            6.50                 6.01                 6.76                 4.9 to 7.3
=======================================  ===================  ===================  ===================  =================

The strobes are those of the I pair, the Q pair and the I/Q searches, two searches each, after the
last loop closure, and each lock run kept dtrim 0 on both pairs (the offsets are a fifth of a code).
The lock time is set by the searches' fixed waits, so the measured step and offsets leave it where the
stated ones had it. It is 0.08 us under the 11.56 us at N = 6 on the former cells' ``tt.txt``
(Results), and meets its 15 us at every N. The half run reads a step of 2.274 ps on I and 2.156 ps on
Q (0.205 and 0.194 deg at 0.25 GHz), on sines of 122.4 and 129.9 mV that match the chain's crossing
slopes. The spacing reads -72.57, 0.01 and 73.00 ps at codes -32, 0 and +32 on I (-68.89, 0.01 and
69.10 ps on Q), so hp_obuf itself adds almost no offset, and the chain's -0.42 and -0.47 ps (-0.038
and -0.043 deg) come from hp_ringbuf and hp_poly. The half run took 11.6 and 14.8 CPU-s in the runs of efbdc52 and 2ca72b3.

ripple_jitter at N = 4 rose to 7.99 ps, 0.01 ps under the 8 ps stretch row (7.47 ps on the former
cells at c07ecc4, Buffer chain on the sampling edges), as hp_obuf's rising edges move 163 ps/V with
vdd where they moved 103 ps/V (the model's chain term is 2.14 ps against 1.13 ps). The ripple bench
was not run here, so its chain term on the transistors is not compared. The untrimmed I/Q error of
the chain at code 0 reads -2.74 deg, within the banks' reach. Random jitter (estimate) reads 6.14 ps
against 7.11 ps; its shares by source were not compared. The other corners have not been run on the
new cells.

With the 7-bit I/Q code the lock runs make 14 I/Q strobes in place of 12, and ``lock_time_us`` reads
11.26, 11.26 and 12.08 us at N = 4, 5 and 6 (``signoff sim signoff/hubphase.toml model --corner tt
--schematic`` at commit 9e82068, hp_poly's schematic in place of its extraction, 9.06 CPU-minutes),
0.60 us more at every N, which is the searches' 30 more cycles.

Compare
-------

``python3 bench/model.py compare`` is the ``compare`` bench. It measures the blocks as the model bench
does, except the ``half`` run, because the step runs hold dtrim at 0 and hp_obuf's step a code never
reaches the feedback. The loop bench then brings the corner's whole transistor deck up at N = 5 and
runs it for 64 reference cycles from a preset, with the reference delayed by 1 ns after 20 cycles. The
model does the same after 4 us of settling, in the band and from the control voltage that the
transistor run brought up. Where that band is not one of those the model bench measured near its lock
point, its slope is scaled from the nearest measured band. ``step_figures`` turns each run's edge
errors into the time to peak, the peak and the time to settle within 5 %, and
``compare.step_error_pct`` is the largest relative difference of the three.

To trace a difference, ``python3 bench/model.py compare --drift`` also runs both sides a second time
from the same preset and start without the step, and writes both runs of each pair and the responses
less that drift to ``compare_cycles.txt``, cycle by cycle (``step_less_drift`` in
``measure/step.py``). Whatever the transistor loop still drifts from its start then cancels. The
function refuses a pair whose references differ by anything but the step, whose errors differ before
it, or whose stepped edge did not move by the step. The second transistor run doubles the bench's
CPU, so CI runs the bench without it, and the figure stays the stepped runs' as the row defines it.

=============================  ==================  ==================  ==================
figure (model, transistors)    tt                  ss_hot              ff_cold
=============================  ==================  ==================  ==================
peak (ns)                      1.134, 1.098        1.119, 1.088        1.136, 1.135
time to peak (ns)              280, 280            320, 360            220, 240
settling time (ns)             520, 440            480, 520            460, 420
step_error_pct                 18.2 %              11.1 %              9.5 %
less drift (not the figure)    18.2 %              15.8 %              9.5 %
=============================  ==================  ==================  ==================

Each column is ``signoff sim signoff/hubphase.toml compare --corner X`` at commit cd33713 with the
drift runs (the model on parameters measured from the cells, against the whole deck with hp_poly
extracted and the other cells on their schematics), with the loaded node still in the pump deck; the
later ``control_load`` deck gives the same R1, C1 and C2. The figures are read from the stepped runs
in each run's ``compare_cycles.txt``. At ss_hot the model corrects faster than the transistors in the
first cycles (86 ps ahead 100 ns after the step), which was not traced.
Before C2 was measured at the loaded node the same runs read 1.126 ns, 300 ns and 540 ns for the
model, 22.7 % (commit 4bdada7). The transistors' settling time is set by the deck's 40 ps time step.
The same two decks at 20 ps settle in 500 ns with a peak of 1.126 ns after 280 ns, within 10.7 ps of
the model at every edge (the failure note on the compare bench's step response).

Time to peak and to settle are read on reference edges, 20 ns apart, so one edge of difference is 4
to 7 % of them, and the figures move in such steps.
