Crossings of the ranges
=======================

The three corners of sign-off put every slow thing together (ss_hot) and every fast thing together
(ff_cold). A block can still fail where the ranges cross the other way, so each block's shortest bench
and the whole loop are run once, outside CI, at four crossings:

==========  =======  ======  ======  ==============  ==================================
crossing    process  vdd     temp    res and cap     what it stresses
==========  =======  ======  ======  ==============  ==================================
ss_cold     ss       1.71 V  -40 C   high            slow devices with cold thresholds
ff_hot_low  ff       1.71 V  105 C   low             fast devices at the low supply, hot
tt_rc_high  tt       1.8 V   27 C    high            passives slow against the transistors
tt_rc_low   tt       1.8 V   27 C    low             passives fast against the transistors
==========  =======  ======  ======  ==============  ==================================

Running it
----------

``bench/crossings.sh`` takes a snapshot of the committed tree (``git archive HEAD``) into
``build/crossings/tree``, builds its netlists, and writes the configuration
``signoff/dev-crossings.toml`` there (git-ignored) with the four corners and the rows listed below.
Each bench at each crossing is then one ``signoff sim`` with its own run folder
(``build/crossings/BENCH.CROSSING``), beside its log and its ``/usr/bin/time`` line. For example::

    bench/crossings.sh -j 2 reg cp trim_ends obuf ripple qdet pfd div
    bench/crossings.sh -j 2 --out build/crossings-late loop osc

``-j`` runs that many simulations at once, ``--corners`` picks crossings, and ``--out`` moves the whole
run, so two runs of the script can go at once. A snapshot belongs to one commit, and the script stops
if ``--out`` holds a snapshot of another. It exits non-zero if any run fails, and lists those runs.

The polyphase bench is cut to three codes (``trim_ends``). The script copies ``bench/polyphase.spice``,
drives every I-side trim bit high for the first dwell, none for the second and every Q-side bit for the
third (codes -63, 0 and +63), and ends the transient after three dwells. ``bench/post_trim_ends.py``
reads each dwell as ``bench/post_polyphase.py`` reads a code. The script counts the lines it replaces
before it edits them and stops with the count it found if the deck has changed, so a changed sweep
cannot give figures from the wrong codes. Each code is entered by switching a whole side at once, so
the run also holds ``poly_settle`` (0.02 deg), as the full sweep does. The cut also gives the smallest
amplitude and crossing slope at hp_obuf's inputs over its three codes (``poly_input_slope`` and
``poly_input_amplitude``), which the full sweep reads over all 127. The ``obuf`` bench runs as it is, at
0.2, 0.25 and 0.3 GHz, with its sign-off rows; ``obuf_duty_cold`` is judged at each crossing's own
temperature, where sign-off holds it at ss, 1.71 V, -40 C. The detector runs at 0.25 GHz without
mismatch, its duty mode's null (``qdet_duty_null``) at 0.3 GHz as in sign-off, and the loop is the
``loop`` bench of sign-off at N = 5 with its rows.

Which cells were run
--------------------

Every bench was run at commit 511b333, whose cells are those of commit 0ccf5f4 (release 0.2, with the
redesigned ring, ring buffer, output buffers, detector, pump bias and loop filter). ``osc`` and the
loop ran last. hp_cp was then changed at commit 829cbdb (RM from 40 to 30 kOhm, see the failure note
on the pump's mismatch at low supply), and ``cp``, ``pfd`` and ``loop`` were run again there at all
four crossings. The table gives the 829cbdb figures for those three benches and the 511b333 figures
for the rest. Release 0.1 figures from the earlier crossings run are kept where they show what
changed.

The buffer chain then changed (hp_obuf with fixed levels from vref_reg, the half-period trim, the output
latch, and nbf and ncasf joined between the I and Q buffers; hp_ringbuf and hp_poly for three times the
signal; hp_qdet's duty mode), so ``trim_ends``, ``ripple`` and ``qdet`` were run again at all four
crossings at commit 7e7953b, whose cells are those of commit 0c64ed7, with the ``obuf`` bench added
(run folder ``build/crossings-chain``). The table gives those figures for these benches, and keeps the
511b333 figures of ``trim_ends`` and ``ripple`` as the former chain's.

Results
-------

Every figure is from the schematic (xschem netlists with junction areas and estimated wire loads),
configuration ``dev-crossings``, bench as named. A figure outside its limit is marked with an asterisk.

.. list-table::
   :header-rows: 1
   :widths: 10 14 24 10 11 11 11 11

   * - block
     - bench, commit
     - row (figure)
     - limit
     - ss_cold
     - ff_hot_low
     - tt_rc_high
     - tt_rc_low
   * - hp_bias, hp_reg
     - ``reg``, 511b333
     - reg_psrr (psrr_worst_db)
     - >= 30 dB
     - 32.5
     - 30.2
     - 33.2
     - 31.7
   * -
     - ``reg``, 511b333
     - reg_psrr_20mhz (psrr_20mhz_db)
     - >= 30 dB
     - 34.2
     - 33.0
     - 34.7
     - 33.1
   * -
     - ``reg``, 511b333
     - reg_headroom (headroom_mv)
     - >= 150 mV
     - 266
     - 266
     - 408
     - 331
   * -
     - ``reg``, 511b333
     - reg_startup (startup_us, within 40 us)
     - settles
     - 31.8
     - 15.9
     - 27.9
     - 17.2
   * - hp_cp
     - ``cp``, 829cbdb
     - cp_match (mismatch_max_pct)
     - <= 4 %
     - 2.29
     - 2.80
     - 1.62
     - 1.18
   * -
     - ``cp``, 829cbdb
     - cp_match_window (mismatch_window_pct)
     - reported
     - 3.72
     - 4.71
     - 2.95
     - 2.49
   * -
     - ``cp``, 511b333 (RM 40 kOhm)
     - cp_match (mismatch_max_pct)
     - <= 4 %
     - 1.67
     - 4.83 *
     - 1.48
     - 1.87
   * - hp_ring
     - ``osc``, 511b333
     - range_low (fmin_ghz)
     - <= 0.2 GHz
     - 0.067
     - 0.310 *
     - 0.125
     - 0.192
   * -
     - ``osc``, 511b333
     - range_high (fmax_ghz)
     - >= 0.3 GHz
     - 0.230 *
     - 0.497
     - 0.317
     - 0.402
   * -
     - ``osc``, 511b333
     - band_overlap (overlap_min_pct)
     - >= 10 %
     - 83.7
     - 43.4
     - 72.2
     - 77.1
   * -
     - ``osc``, 511b333
     - lock_window_low, _high (vctrl_lock_min_v, _max_v)
     - 0.5 to 1.1 V
     - 0.98 at 0.2 GHz, none at 0.25 and 0.3 GHz *
     - none in the window, -2.3 to 0.16 *
     - 0.754, 1.095
     - 0.512, 0.937
   * - hp_poly, hp_obuf
     - ``trim_ends``, 0.25 GHz, 7e7953b
     - trim_up (trim_up_deg)
     - >= 4 deg
     - 4.07
     - 4.54
     - 4.71
     - 4.54
   * -
     - ``trim_ends``, 0.25 GHz, 7e7953b
     - trim_down (trim_down_deg)
     - <= -4 deg
     - -4.28
     - -4.60
     - -4.39
     - -4.84
   * -
     - ``trim_ends``, 0.25 GHz, 7e7953b
     - poly_error_untrimmed (iq_error_code0_deg)
     - -3 to 3 deg
     - -0.37
     - -1.57
     - -1.37
     - -1.69
   * -
     - ``trim_ends``, 0.25 GHz, 7e7953b
     - poly_settle (settle_drift_max_deg)
     - <= 0.02 deg
     - 0.056 (code 0) *
     - 0.018
     - 0.015
     - 0.016
   * -
     - ``trim_ends``, 0.25 GHz, 7e7953b
     - poly_duty_code0 (duty_difference_code0_pct)
     - reported
     - 0.024
     - 0.010
     - 0.020
     - -0.009
   * -
     - ``trim_ends``, 0.25 GHz, 7e7953b
     - poly_input_slope (input_slope_min_v_per_ns)
     - >= 0.15 V/ns
     - 0.141 *
     - 0.272
     - 0.141 *
     - 0.250
   * -
     - ``trim_ends``, 0.25 GHz, 7e7953b
     - poly_input_amplitude (input_amplitude_min_mv)
     - reported
     - 89.0
     - 158.8
     - 104.5
     - 152.2
   * -
     - ``trim_ends``, 0.25 GHz, 511b333 (former chain)
     - trim_up (trim_up_deg)
     - >= 4 deg
     - no output edges *
     - 5.15
     - 5.80
     - 5.05
   * -
     - ``trim_ends``, 0.25 GHz, 511b333 (former chain)
     - trim_down (trim_down_deg)
     - <= -4 deg
     - no output edges *
     - -5.29
     - -5.80
     - -5.19
   * -
     - ``trim_ends``, 0.25 GHz, 511b333 (former chain)
     - poly_error_untrimmed (iq_error_code0_deg)
     - -3 to 3 deg
     - no output edges *
     - -0.50
     - 0.26
     - -1.09
   * -
     - ``trim_ends``, 0.25 GHz, 511b333 (former chain)
     - poly_settle (settle_drift_max_deg)
     - <= 0.02 deg
     - no output edges *
     - 0.007
     - 0.011
     - 0.004
   * - hp_obuf
     - ``obuf``, 7e7953b
     - obuf_duty_cold (duty_equal_pct), 0.2 to 0.3 GHz, at the crossing's temperature
     - -0.15 to 0.15 %
     - 0.0000 at each
     - 0.0000 at each
     - 0.0000 at each
     - 0.0000 at each
   * -
     - ``obuf``, 7e7953b
     - obuf_duty_step (duty_step_pct), 0.2 to 0.3 GHz
     - reported
     - +0.0007 to +0.0056
     - -0.0017 to -0.0073
     - -0.0052 to -0.0117
     - -0.0148 to -0.0168
   * -
     - ``obuf``, 7e7953b
     - obuf_edge_step (edge_step_deg), 0.2 to 0.3 GHz
     - reported
     - +0.065 to +0.216
     - -0.287 to -0.302
     - -0.047 to -0.062
     - -0.116 to -0.167
   * -
     - ``obuf``, 7e7953b, 0.3 GHz
     - obuf_dtrim_step (dtrim_step_deg)
     - <= 0.3 deg
     - 0.162
     - 0.276
     - 0.220
     - 0.211
   * -
     - ``obuf``, 7e7953b, 0.3 GHz
     - obuf_dtrim_range (dtrim_range_deg)
     - >= 14 deg
     - 18.4
     - 34.2
     - 25.2
     - 23.6
   * - hp_ringbuf, hp_poly, hp_obuf
     - ``ripple``, 7e7953b
     - chain_ripple (tie_pp_ps)
     - <= 2 ps
     - 7.15 *
     - 1.31
     - 2.28 *
     - 4.07 *
   * -
     - ``ripple``, 7e7953b
     - against an ideal clock (tie_ideal_pp_ps)
     - reported
     - 10.73
     - 1.32
     - 2.85
     - 4.12
   * -
     - ``ripple``, 7e7953b
     - without ripple (tie_pp_noripple_ps)
     - reported
     - 4.97
     - 0.04
     - 1.14
     - 0.32
   * -
     - ``ripple``, 7e7953b
     - obuf_power (obuf_power_mw), one instance
     - reported
     - 2.55
     - 3.08
     - 2.54
     - 3.35
   * -
     - ``ripple``, 511b333 (former chain)
     - chain_ripple (tie_pp_ps)
     - <= 2 ps
     - no output edges *
     - 5.58 *
     - 2.30 *
     - 4.68 *
   * - hp_qdet
     - ``qdet``, 0.25 GHz, 7e7953b
     - qdet_null (null_deg)
     - -0.3 to 0.3 deg
     - -0.014
     - -0.002
     - -0.002
     - -0.014
   * -
     - ``qdet``, 0.25 GHz, 7e7953b
     - qdet_settle (settle_cycles)
     - <= 10
     - 8.98
     - 5.38
     - 7.98
     - 5.18
   * -
     - ``qdet``, 0.25 GHz, 7e7953b
     - qdet_ripple (ripple_deg), stretch
     - <= 0.1 deg
     - 0.029
     - 0.062
     - 0.027
     - 0.068
   * -
     - ``qdet``, 0.3 GHz, 7e7953b
     - qdet_duty_null (duty_null_deg)
     - -0.1 to 0.1 deg
     - -0.0074
     - -0.0007
     - -0.0077
     - -0.0001
   * - hp_pfd
     - ``pfd``, 829cbdb
     - pfd_reset (reset_path_ns)
     - <= 1 ns
     - 0.549
     - 0.368
     - 0.402
     - 0.402
   * -
     - ``pfd``, 829cbdb
     - pfd_wide_lock, pfd_wide_error (flags)
     - 0 in lock, >= 1 at 2 ns
     - 0, 5
     - 0, 5
     - 0, 5
     - 0, 5
   * - hp_div
     - ``div``, 511b333
     - div_n4, div_n5, div_n6 (ratio)
     - 4, 5, 6
     - 4, 5, 6
     - 4, 5, 6
     - 4, 5, 6
     - 4, 5, 6
   * -
     - ``div``, 511b333
     - div_spread (ratio_spread)
     - <= 0.05
     - 0.00096
     - 0.00004
     - 0.00012
     - 0.00003
   * - every block
     - ``loop``, N = 5, 829cbdb
     - lock_start (start_error_ns)
     - >= 2.5 ns
     - stopped in band search *
     - no lock point *
     - 2.87
     - 2.86
   * -
     - ``loop``, N = 5, 829cbdb
     - lock_corners (hold_error_ps)
     - <= 50 ps
     - none
     - none
     - 1.70
     - 4.48
   * -
     - ``loop``, N = 5, 829cbdb
     - lock_freq (freq_error_ppm)
     - <= 100 ppm
     - none
     - none
     - 15.3
     - 19.9
   * -
     - ``loop``, N = 5, 829cbdb
     - static_offset (static_offset_ps), stretch
     - <= 30 ps
     - none
     - none
     - 11.9
     - 33.3 *
   * -
     - ``loop``, N = 5, 829cbdb
     - ref_spur (spur_dbc)
     - <= -33 dBc
     - none
     - none
     - -63.6
     - -66.0
   * -
     - ``loop``, N = 5, 829cbdb
     - power (power_mw)
     - reported
     - none
     - none
     - 8.16 mW
     - 11.3 mW
   * -
     - ``loop``, N = 5, 511b333 (RM 40 kOhm)
     - static_offset (static_offset_ps), stretch
     - <= 30 ps
     - stopped in band search *
     - no lock point *
     - 10.3
     - 30.4 *

At ss_cold post_osc stopped without figures, because the slowest bands give only one cycle within its
30 mV window near 0.5 V. The ss_cold figures of ``osc`` above are read from that run's band files with
the bench's own routines and a 60 mV window. The loop gives no figure at ss_cold and ff_hot_low, for
the reasons below. The divider at 0.65 GHz, the detector with mismatch, the whole ``polyphase`` sweep
with its step figure, the ``quad`` bench with its half-period and I/Q searches and the loop at N = 4
and 6 were not run at the crossings.

What fails and why
------------------

hp_bias, hp_reg, hp_div, hp_pfd and hp_qdet hold every row at all four crossings, hp_qdet's duty mode
and its ripple included, and hp_obuf alone (the ``obuf`` bench) holds every row too. On the new chain
hp_qdet reads within 0.001 deg and 0.2 cycles of its 511b333 figures (null -0.015, -0.003, -0.003 and
-0.014 deg, settling 9.18, 5.38, 7.98 and 5.18 cycles). The rest is below, and each has its failure note.

**No band reaches the targets at ss_cold and ff_hot_low.** The ring's range is 0.067 to 0.230 GHz at
ss_cold and 0.310 to 0.497 GHz at ff_hot_low, against 0.151 to 0.384 GHz over tt, ss_hot and ff_cold
in the CI run. The tail reference is a voltage above a threshold over a res_high_po, the load is MIM
capacitance, and vreg, which supplies the ring and sets the reference's floor, is 0.85 V at ss_cold
and 0.95 V at ff_hot_low. At the sign-off corners the temperature moves the threshold against the
process. At ss_cold every term is slow and at ff_hot_low every term is fast. Only 0.2 GHz can then
lock at ss_cold (band 0 at 0.98 V), and nothing can lock at ff_hot_low. Release 0.1's ring had the
same problem at ff_hot_low (lowest band from 0.320 GHz), but its wider span still reached 0.429 GHz
at ss_cold.

The loop shows both ends. At ff_hot_low band search ends on band 7, which runs at 0.334 GHz at vmid,
and the preset puts its lock point at -0.80 V. At ss_cold band 4 runs at 0.118 GHz, which gives four
ring edges in the loop bench's 40 ns count window where five are needed, so the search stops on its
first count. hp_ring was not changed here.

**Output edges at ss_cold (mended).** On the former chain (511b333) the trim cut and the ``ripple`` bench
found every output of hp_obuf stuck between 1.70 and 1.73 V at ss_cold: the level-shift pair needed
nearly all that was left under vdd at ss, -40 C, so la and lb never exceeded 0.47 V and the output NMOS
devices never turned on, and hp_ringbuf swung ckp and ckn only 0.17 V on 0.89 V of vbuf. Release 0.1's
buffers gave no edges in the ``ripple`` bench at ss_cold either. With its levels fixed from vref_reg,
hp_obuf now switches at ss_cold in every bench: the trim cut reaches +4.07 and -4.28 deg with -0.37 deg
at code 0, the ``obuf`` bench reads a half-period reach of 18.4 deg, and the ``ripple`` bench gives edges
(I+ rises in 413 ps and falls in 318 ps, 20 to 80 %, against 296 and 193 ps at tt_rc_low). hp_ringbuf's
ckp now swings 0.26 to 0.58 V there, against 0.33 to 0.50 V. ss_cold keeps the least margin on the reach
(4.07 deg against 4), and it fails three rows of the chain, below.

**hp_obuf's input slope at ss_cold and tt_rc_high.** poly_input_slope reads 0.141 V/ns at both, against
0.15 V/ns, with 89 and 105 mV of amplitude, while the two crossings with the passives low read 0.250 and
0.272 V/ns with 152 and 159 mV. A scratch copy of the cut with ckp, ckn and vbuf written puts the loss
ahead of hp_poly: hp_ringbuf's ckp - ckn amplitude is 297 mV at ss_cold and 352 mV at tt_rc_high, against
539 mV at tt_rc_low and 568 mV at ff_hot_low, on vbuf of 0.888, 0.889, 0.956 and 0.981 V, while hp_poly
passes 0.28 to 0.30 of it to hp_obuf's inputs at every crossing. tt_rc_high and tt_rc_low share their
transistors, so at tt the passives alone take a third of the swing, through hp_ringbuf's res_high_po and
MIM filters and through vbuf, which is 67 mV lower with the resistors high. The same copies with vbuf
forced split the two: at the same vbuf the passives' corner moves the slope by 0.072 to 0.089 V/ns and
vbuf's 67 mV by 0.020 to 0.037 V/ns, so about three quarters of the loss is in hp_ringbuf's filters. With
vbuf forced to 0.956 V, ss_cold and tt_rc_high read 0.166 and 0.161 V/ns. The same row is open at ss_hot
in sign-off (0.148 V/ns at 0.25 GHz).

**Bank settling at ss_cold.** poly_settle reads 0.056 deg at code 0 and 0.044 deg at code -31, against
0.02 deg; the other crossings read at most 0.018 deg. The cut enters code 0 by switching all five I-side
units off at once, which the full sweep never does (there code 0 follows code -1), and code -31 is the
first code, entered while the chain's own start still settles. The I pair's common mode, averaged over
each period of the cut's record, drops by 8 mV in the period that holds the switch to code 0 and comes
back through R_L; at ss_cold it still moves 1.7 mV in the last period of code 0, against 0.7 mV at
tt_rc_low, and 8.7 mV in the last period of code -31. That is the mechanism of the open poly_settle row
at the sign-off corners (0.0498 deg at ss_hot, 0.2 GHz, code -31, see the failure note on the bank
settling), and with the resistors high and cold it is slowest. How much of each code's drift the common
mode gives was not split.

**Chain ripple.** chain_ripple misses at ss_cold (7.15 ps), tt_rc_low (4.07 ps) and tt_rc_high (2.28 ps),
and is met at ff_hot_low (1.31 ps), which read 5.58 ps on the former chain (tt_rc_low 4.68 and tt_rc_high
2.30 ps, ss_cold no edges). In sign-off hp_obuf with fixed levels read 5.45 ps at ss_hot and 1.44 and
1.49 ps at tt and ff_cold (the pending chain_ripple row, commit afea530, before the output latch and the
joined bias), so the slow corners fail most, as before: at ss_cold the edges are slowest and the input
slope is smallest. The figure pairs each edge with ripple with the same edge without, so the chain's own
drift drops out; at ss_cold the run without ripple still moves 4.97 ps over the two ripple periods after
100 ns (1.14 ps at tt_rc_high, 0.32 ps at tt_rc_low), so the chain has not settled there. The ripple
enters through hp_obuf's vdd pins, as the pending row traces at ss_hot (DR29); the split by node was not
run again on the new chain, and why ff_hot_low now meets the row while tt_rc_low does not was not traced.

**Pump mismatch at ff_hot_low (mended).** With RM at 40 kOhm, UP ran 2.5 to 6 % above DN over the
window and cp_match read 4.83 %. RM sets MPM's drain to the level of the MPB diode, but the level it has
to match moves with vdd and ib_cp times RM does not, so at 1.71 V MPM's drain sat 0.15 V above the
diode. At 30 kOhm the worst over the crossings and the sign-off corners is 2.80 %.

**Static phase offset at tt_rc_low (stretch).** The loop locks at tt_rc_high and tt_rc_low with every
spec row met, but its static offset at tt_rc_low is 33.3 ps against the 30 ps stretch goal (30.4 ps
with RM at 40 kOhm). In lock the UP pulse is about 20 ps longer than the DN pulse, while the pump's
static currents match within 0.5 % at the lock point, so most of it is not the pump's static
mismatch. The cause was not found. The failure note has what was seen.

**Untrimmed I/Q error at ff_hot_low.** Release 0.1's buffers gave 3.11 deg at code 0 there and the former
chain -0.50 deg. The new chain gives -1.57 deg, within the 3 deg limit (-1.37 and -1.69 deg at tt_rc_high
and tt_rc_low, -0.37 deg at ss_cold), so the error has moved 0.6 to 1.6 deg negative at the three
crossings that read on both chains. hp_ringbuf's lighter filters let more of the 5th and 7th harmonics
through to hp_obuf (the failure note on the lighter filters); that they set this shift at the crossings
was not traced. The trim ends fell from 5.05 to 5.80 deg on the former chain to 4.07 to 4.84 deg, since 5
kohm R_L cuts each unit's reach (the open trim_up row at ss_hot, 3.97 deg), and every crossing still
reaches 4 deg.

**hp_obuf alone.** The ``obuf`` bench holds every row at every crossing. Its half-period trim's largest
step reads 0.162 deg at ss_cold to 0.276 deg at ff_hot_low (limit 0.3), and its reach 18.4 to 34.2 deg at
the same two (limit 14). The I/Q duty difference with equal inputs reads 0.0000 % (under 0.00005 %) at
every crossing and frequency, where the bench on the cell of commit afea530, before the output latch and
with a reference in each instance, read +0.043 to +0.096 % at ss, 1.71 V, -40 C. With nbf and ncasf
joined, the two instances without mismatch run on one set of bias nodes; that this removed the difference
was not traced. The row now shows that the outputs switch at each crossing, and the duty difference under
mismatch is the ``quad`` bench's quad_duty, which was not run here.

**The ring after its control chain changed.** The ring's control chain was changed after this run
for the random jitter (the failure note on the control stage's noise), so ``osc`` was run again at
the four crossings on the kept chain, at commit 0983426 (schematic, one run each, 125 to 158 s of
CPU). A figure outside its limit is marked with an asterisk.

==================================  ===============  ============  ============  ============
row (figure)                        ss_cold          ff_hot_low    tt_rc_high    tt_rc_low
==================================  ===============  ============  ============  ============
range_low (fmin_ghz)                no figure *      0.306 *       0.123         0.188
range_high (fmax_ghz)               no figure *      0.483         0.306         0.388
band_overlap (overlap_min_pct)      no figure *      40.2          72.3          77.1
lock_window_low (vctrl, V)          no figure *      -2.34 *       0.813         0.564
lock_window_high (vctrl, V)         no figure *      0.257         1.212 *       0.868
==================================  ===============  ============  ============  ============

ss_cold gives no figure for the same reason as before (one cycle within post_osc's window), and
ff_hot_low still has no band down to 0.2 GHz. New is tt_rc_high, where 0.3 GHz locks only at 1.21 V,
above the 1.1 V window (1.095 V on the ring before the change). The lock points moved up at ss_hot
too, where the ring page puts it on vreg falling under the chain's larger current; at tt_rc_high the
cause was not traced. The chain with the floor's low-pass, tried in between and not kept (commit 82edb46),
read within 10 mV of these lock points, 1 MHz of these range ends and 0.6 % of these overlaps, apart
from the extrapolated -2.44 V at ff_hot_low. The loop was not run again at the crossings on this
ring.

ss_cold now gives figures too, because post_osc widens its window to 60 or 120 mV where a slow band
gives fewer than two cycles in 30 mV. The sign-off configuration runs each corner at the other end of
the temperature range (ss_hot at -40 C and ff_cold at 105 C, both at their own supply), where the
ring misses in the same way (the ring page, Temperature, and the failure note on the temperature
range). ss_cold and ff_hot_low above were not run again.

CPU time
--------

One run of each bench at one crossing, user and system time from ``/usr/bin/time`` around
``signoff sim``, in seconds. Other simulations shared the machine.

===========  ========  =========  ============  ============  ===========
bench        commit    ss_cold    ff_hot_low    tt_rc_high    tt_rc_low
===========  ========  =========  ============  ============  ===========
reg          511b333   3.7        4.0           3.6           3.5
cp           511b333   7.4        17.7          9.4           8.6
cp           829cbdb   7.1        23.2          7.9           8.3
trim_ends    511b333   13.5       14.6          13.7          16.4
ripple       511b333   66.2       68.9          69.1          68.8
qdet         511b333   108        104           116           104
pfd          511b333   83.7       78.2          81.9          74.2
pfd          829cbdb   82.1       82.4          83.6          75.0
div          511b333   91.8       77.7          83.4          81.5
osc          511b333   98.6       124           113           118
loop         511b333   13.5       62.2          488           455
loop         829cbdb   12.8       58.4          562           550
trim_ends    7e7953b   22.3       21.7          21.4          21.6
obuf         7e7953b   94.6       99.2          85.0          85.9
ripple       7e7953b   119        122           127           120
qdet         7e7953b   459        419           454           459
===========  ========  =========  ============  ============  ===========

The loop runs at ss_cold and ff_hot_low stop in band search, so they cost little. The ``obuf`` runs
hold three frequencies each, and the 7e7953b ``qdet`` runs two (0.25 GHz, and 0.3 GHz for the duty
null). The 511b333 and 829cbdb runs add up to about 77 CPU-minutes and the scratch runs behind their
failure notes to about 30 more; the chain's runs at 7e7953b add up to about 46 CPU-minutes, 30 of them
the detector's, and their scratch runs to about 4 more.
