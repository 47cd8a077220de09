Design review
=============

The plan was reviewed before any circuit existed, and again by reading the plan and the specification
once the first blocks were under way. DR16 to DR25 come from reading release 0.1 as built, its netlists,
benches and waveforms at every corner. Each finding below was shown with a failing case. The table keeps
the case, how serious it is, the fix that went into the design (or why there is none), and the run that
covers it. A finding whose part is not built yet names the release that builds it and stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - An nfet_01v8_lvt follower with its body at vss needs its gate above vdd at ss (1.71 V, 105 C and
       -40 C), so vreg follows vdd and pushing nears 1 %/%.
     - serious
     - The follower's body is tied to its source (isolated p-well), overdrive at most 0.1 V, and its gate
       reference is a replica of the follower so it stays 150 mV below vdd.
     - ``reg`` bench: ``reg_headroom`` at both ends of the temperature range (met), ``reg_psrr``
       (27.2 dB at ss_hot against 30 at the finding; 32.6, 31.9 and 31.9 dB at tt, ss_hot and ff_cold
       in the CI run of 0983426, schematic, met)
   * - DR2
     - An XOR and an XNOR balance at 90 deg plus their own edge asymmetry (10 to 30 ps), which the
       comparator swap does not remove.
     - serious
     - Two identical XOR gates with the leading phase on the same pin, compared differentially, and the
       gates' inputs exchanged between the two reads.
     - ``qdet`` bench: ``qdet_null`` at 0.2, 0.25 and 0.3 GHz (met at every corner), ``qdet_null_mismatch``
       (six samples, -0.82 deg at worst at the finding; -0.33 deg at tt, 0.25 GHz in the CI run of
       0983426, schematic; judged in the quad bench from DR36 on: -0.297 to +0.310 deg over 54 samples,
       missed only at ss_hot, 0.2 GHz, sample 3, CI run of fbfa99e, pending)
   * - DR3
     - Kit buffers on raw vdd move the edges by 0.3 to 0.4 ps/mV, about 20 ps pp for 10 mV of ripple,
       while a model fed only the ring's pushing sees 6 ps.
     - serious
     - The ring buffer runs from its own regulated rail (vbuf), the output buffers stay current-mode up to
       one CMOS stage on vdd.
     - ``ripple`` bench: ``chain_ripple`` against 2 ps (3.0 ps at tt and 4.8 ps at ss_hot at the
       finding; 1.61, 6.70 and 2.20 ps at tt, ss_hot and ff_cold in the CI run of 0983426, schematic,
       pending, see DR29)
   * - DR4
     - Reset path and UP/DN mismatch put 80 to 150 ps of static offset against a 100 ps hold limit on the
       absolute edge error.
     - serious
     - The hold figure is the deviation from its own mean, the offset is its own stretch row, UP and DN
       match within 4 %, and ref and fb pass identical squaring buffers.
     - ``cp`` bench: ``cp_match``; ``loop`` bench: ``static_offset`` (stretch) at N = 5. The loop at ss_hot
       for N = 4 and 6, run once outside CI (``bench/loop.py --n 4`` and ``--n 6`` through ``signoff
       sim``, schematic): offset 15.7 and 6.6 ps, hold 9.2 and 15.7 ps (``doc/loop.rst``)
   * - DR5
     - The top band ended at 0.300 GHz at ss_hot, so N = 6 could not lock.
     - serious
     - The bands span 0.14 to at least 0.49 GHz at tt (at the fix) and every lock point lies between 0.5
       and 1.1 V. The ring of release 0.2 spans 0.150 to 0.340 GHz at tt.
     - ``osc`` bench: ``range_high``, ``lock_window_low``, ``lock_window_high`` (top band 0.340, 0.321
       and 0.373 GHz at tt, ss_hot and ff_cold, lock points 0.78 to 0.97 V, in the CI run of 0983426,
       schematic, met)
   * - DR6
     - Count-based lock accepts a loop that slips a cycle every microsecond.
     - serious
     - Lock is judged on phase: 64 reference cycles with no wide PFD pulse.
     - ``logic`` bench (model): with the band capped 2 % and 5 % short at N = 4 and 6 ``locked`` never
       rises, and a locked loop pushed 2 % out of reach drops it in 0.18 us
   * - DR7
     - A signed trim code of -32 wraps trim_i to zero, and a clipped search biases the mean silently.
     - serious
     - The code is clamped to -31 to +31 and cal_fail is set when either search ends at an end.
     - ``logic`` bench (model): codes at either end give code 31 and ``cal_fail``, +4.6 deg with 1.2 deg
       of detector offset gives ``cal_fail``, +3.8 deg with that offset leaves -0.14 deg. The ``quad``
       bench in CI runs the product's SAR against the thresholds measured on the transistors for 54
       mismatch samples and prints ``cal_fail`` for each (none set in the CI run of this release)
   * - DR8
     - With the reference lost, DN stops the ring, so the fb-clocked watchdog never counts.
     - serious
     - The ring keeps a floor current and never stops.
     - ``logic`` bench (model): ``locked`` falls 440 ns (near vmid) and 400 ns (far) after the reference
       stops and returns after it comes back. ``refloss`` bench at ff_cold (schematic with the RTL, outside
       CI, Loop, section Reference loss): ``locked`` falls 413 ns after the last reference edge, the
       outputs never run below 181 MHz, and ``locked`` is back 4.54 us after the reference returns with
       the trim unchanged. The same run in trim-frozen mode comes with the modes of release 1.0 (pending)
   * - DR9
     - CI time did not close once the compare bench was counted.
     - minor
     - Six mismatch samples, preset quad runs, compare started in lock.
     - the CPU times in the README
   * - DR10
     - With the plan's fixed 1 ns sampling, a locked UP pulse of clock-to-Q plus reset path (up to 1.3 ns at
       ss_hot in the plan's figures) sets the wide flag in every cycle, so lock is never declared.
     - serious
     - UP and DN are sampled after a replica of clock-to-Q and reset path built from the same kit cells, plus
       1 ns, so the window tracks the corner.
     - ``pfd`` bench at every corner: ``pfd_wide_lock`` (0 flags with ref and fb within 20 ps) and
       ``pfd_wide_error`` (a flag every cycle at 2 ns)
   * - DR11
     - Trim-frozen mode also kept the band, so after a write of N (4 to 6 in frozen mode) or a wake-up at
       another temperature vctrl sits at its limit and lock never returns.
     - serious
     - Only the trim codes are frozen. Band search runs after every write of N, every wake-up and every loss
       of lock, and an acquisition timeout restarts it.
     - ``logic`` bench (model): a write of N while locked restarts band search, and the acquisition timeout
       restarts it. N = 4 to 6 while frozen comes with the modes of release 1.0 (pending)
   * - DR12
     - After a lost reference the sequencer, clocked by the reference, is still in its locked state, so
       ``locked`` returns at once with vctrl at vmid, or never returns when few wide pulses follow.
     - serious
     - A watchdog trip resets the sequencer to band search asynchronously, and the release is synchronised
       to the returning reference.
     - ``logic`` bench (model): reference loss with the lock point near and far from vmid. ``refloss``
       bench at ff_cold (schematic with the RTL): the trip resets the sequencer at once, and it restarts
       five reference cycles after the reference returns and locks with the trim searched again
   * - DR13
     - A 35 % slow shift of a top band ending at 0.46 GHz puts 0.3 GHz at the very end of the control
       window, and no row looks at the control voltage of the lock points.
     - serious
     - The top band reached 0.61 GHz at tt at the fix (0.340 GHz on the ring of release 0.2). The ``osc``
       bench prints the control voltage of the lock points at 0.2, 0.25 and 0.3 GHz in the band that
       search picks, held to 0.5 to 1.1 V.
     - ``osc`` bench: ``lock_window_low``, ``lock_window_high``. At the finding 0.2 GHz fell to 0.36 V at
       ff_cold. In the CI run of 0983426 (schematic) the lock points lie within 0.80 to 0.88 V at tt,
       0.78 to 0.97 V at ss_hot and 0.78 to 0.89 V at ff_cold, so both rows are met.
   * - DR14
     - The quad bench presets the averaging RC and the SAR, so a strobe before the average settles after a
       large trim step is never seen.
     - serious
     - The wait between a trim step and the strobe is set in reference cycles from the detector's settling
       at the slow corner, and each corner runs both searches once without presets.
     - ``qdet`` bench prints ``settle_cycles``; hp_trim_sar waits 12, 10, 8, 6, 5 and 4 cycles and the
       ``logic`` bench checks that no strobe comes early. ``quad_closed`` in CI: the first search from
       reset on the transistors at tt ends within one code of the quad bench's result (met). On the
       earlier quad bench (commit c01a090, build/quad-full) both searches from reset reached the preset
       runs' kept code at every corner; ``make quad`` has not run on the present bench (pending)
   * - DR15
     - The detector never observes Q-, so both searches null Q+ against I+ and I- and the skew of Q- is
       left in the differential Q (8 ps of Q- delay leaves 0.43 deg at 0.3 GHz).
     - serious
     - The second read feeds the gates (Q-, I+) and (I-, Q-), with the decision inverted, so the mean of the
       two searches nulls differential Q against differential I and still cancels gate and comparator
       offset.
     - ``qdet`` bench: ``qdet_null``; the Q- skew case (DR25) on the earlier quad bench: 8.62 ps on Q-
       alone trimmed to 0.070 deg on the pair means (tt, 0.25 GHz, schematic, build/quad-skew12, commit
       086c006), not yet run on the present bench (pending)
   * - DR16
     - The I/Q figure was the zero crossing of I+ minus I-, which lies on a plateau above 50 % duty, so it
       read +2.22 deg at ff_cold, 0.2 GHz, code 0 while the rising edges gave -1.32 deg and the falling
       edges -2.60 deg. With the mean of both edges nulled, one sampling edge still carried up to 3.3 deg.
     - serious
     - Every quadrature figure is taken on the four CMOS outputs at vdd/2, rising and falling edges apart,
       and the worse edge is judged.
     - ``polyphase`` bench on the worse edge at every corner and frequency (Q-side reach 4.60 to
       5.87 deg, I-side -5.13 to -6.05 deg, largest step 0.233 deg, CI run of 0983426, schematic, met);
       known-answer tests of ``measure/iq.py`` with a 60 % duty waveform in both orders
   * - DR17
     - Two truncating searches leave up to one step, and the I/Q budget's split came to 0.95 deg against a
       0.5 deg target.
     - serious
     - The kept code is the rounded mean, (s1 + s2 + 1) >> 1, and the budget is a worst-case sum of 0.97 deg.
     - ``logic`` bench (model): nulls at 0.1, 0.5 and 0.9 of a step, alone and with half a step of detector
       offset, each leave at most one step
   * - DR18
     - Both instances of hp_obuf are one cell, yet their duty cycles differed by 1.1 % of the period at tt,
       because their inputs differ in amplitude and harmonics.
     - serious
     - hp_obuf limits both sides to full swing before its differential-to-single stage, and the I/Q duty
       difference of the whole chain is held to 0.15 % of the period.
     - ``obuf`` bench: the I/Q duty difference moves by at most 0.155 % of the period when the Q input grows
       10 % (0.28 to 3.44 % before); ``polyphase`` bench prints it at code 0. ``quad_duty``, now in CI
       at the kept code with mismatch, reads -0.745 to +0.304 % and misses in 18 of 54 samples, 13 of them
       at ss_hot (schematic, doc/quad.rst, pending)
   * - DR19
     - A clean-clone CI run of release 0.1 took 56 minutes and 394 CPU-minutes, and 54 quad runs with the SAR
       making its decisions could take hours.
     - serious
     - Codes back to back in one transient, short detector runs, waits scaled to each SAR step, quad runs
       with presets and one full search at each corner, loop runs started near lock.
     - the README's table of each bench's time in the CI run. The quad bench now runs in CI at about 3
       CPU-minutes a sample (2.0 to 4.6), and only one search runs closed on the transistors in CI
   * - DR20
     - Trim-frozen mode applied a code found at one N at another, where the trim's reach differs (0.85 deg
       too far at N = 6 for a code found at N = 5).
     - serious
     - Codes are kept for each N, and a write of N with no kept code is refused with bad_write.
     - the modes of release 1.0 (pending); the register map reserves the bits
   * - DR21
     - The loop runs at ss_hot and ff_cold started from the typical corner's preset, so the loop never pulled
       in at ss_hot and started 0.19 ns from lock at ff_cold.
     - serious
     - The loop bench is a script that picks the band at its corner by the logic's rule from counts at vmid
       and places the reference edge so that feedback starts 3 to 5 ns late.
     - ``loop`` bench at tt, ss_hot and ff_cold: each locks from a start error of 2.84 to 2.88 ns, hold
       13.9, 8.0 and 1.2 ps, frequency error at most 56.5 ppm (CI run of 0983426, schematic)
   * - DR22
     - The bands narrowed to about +-9 % at ss_hot (overlap -8 %) and rose 18 % at ff_cold, where 0.2 GHz
       sat at 0.36 V.
     - serious
     - The band bank and control stage are designed against the measured spread.
     - ``osc`` bench: every osc row met at every corner (least overlap 59.1 % at ss_hot, lowest band
       0.160 GHz at ff_cold, lock points 0.78 to 0.97 V); ``supply`` bench: pushing 0.076 %/% at ss_hot
       (CI run of 0983426, schematic)
   * - DR23
     - The detector's exchange was made of minimum-size kit multiplexers, whose data paths differ under
       mismatch by up to 9 ps (null -0.82 deg).
     - serious
     - An exchange of matched, sized devices.
     - ``qdet`` bench: ``qdet_null_mismatch`` -0.82 deg before, -0.331 deg after in the worst of six samples at
       tt, 0.25 GHz (CI run of 0983426, schematic); at the detector's own pins in the quad bench -0.126 to
       +0.159 deg at tt and 0.310 deg at worst (ss_hot, CI run of fbfa99e), pending
   * - DR24
     - The cp and qdet benches took their 10 uA from a resistor, and the osc bench drove vctrl through the
       first cut's filter values and searched at 0.85 V where vmid is 0.83 V.
     - minor
     - The benches take the real hp_bias, filter and vmid.
     - ``osc`` bench through hp_lf with vmid read from the run; ``cp`` and ``qdet`` benches on the real
       hp_bias
   * - DR25
     - No run put a skew on Q- alone, so the second read's change (DR15) was never shown to null it.
     - serious
     - A quad case with 8 ps added on Q-.
     - ``quad_skew`` on the earlier quad bench: 12 fF on Q- adds 8.62 ps, and the trim leaves 0.070 deg
       on the pair means (tt, 0.25 GHz, schematic, build/quad-skew12, commit 086c006). On the
       sampling-instant figure the Q- skew is a pair spacing error, which the half-period trim will take;
       the case has not run on the present bench (pending)

Release 0.2
-----------

DR26 to DR37 come from reading release 0.2 as landed and running it where a figure was in doubt: a
clean-clone CI run, the obuf, ripple and chain decks with mismatch at tt and ss_hot, the logic in Icarus
and ``make`` from a fresh clone. The failing cases are on the cells of the CI run of commit 7b1c098
(schematic). DR30, DR31 and DR37 were found on the plan as amended after that reading, and DR38 and
DR39 in the quad bench's runs by hand on the new chain (schematic, commits 800ccb3 to 2df7e81). The "covered by"
column gives the runs as they stand once the work under way lands, and a part that is not built yet
names its row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR26
     - Every I/Q figure took a pair's phase as the mean of its + and - edges. An offset in hp_obuf makes
       I+ early and I- late by the same amount, so the mean hides it, and neither the banks nor the XOR
       detector can see or move it. At tt, 0.25 GHz, code 0, six mismatch samples put I- 22 to 244 ps
       and Q- 16 to 353 ps away from half a period after I+ and Q+ (2 to 32 deg), while the pair-mean
       figure read -1.7 to +1.2 deg. hp_obuf's inputs carry 38 mV of differential swing (62 mV/ns at the
       crossing), so each mV of offset moves a sampling instant by 16 ps.
     - serious
     - iq_error is taken on the four sampling instants: the largest deviation from 90 deg of the four
       spacings between consecutive instants, rising and falling edges apart, and the worse direction
       is judged. Each phase's skew is printed with it. A larger signal into hp_obuf and a half-period
       trim on each pair remove the spacing error itself.
     - ``quad`` bench: ``iq_error`` and ``iq_error_untrimmed`` on the sampling-instant figure, in CI at
       every corner and frequency with six mismatch samples, with each phase's skew printed.
       Known-answer tests of that figure in ``tests/test_iq.py``, among them an offset that the pair
       mean reads as zero. The larger signal (``poly_input_slope``, ``poly_input_amplitude``, polyphase
       bench) and the half-period trims (``obuf_dtrim_step``, ``obuf_dtrim_range``, ``qdet_duty_null``,
       ``quad_half_null`` and the quad bench's three searches) are built; the misses stand in pending
   * - DR27
     - Each of hp_obuf's levels is a bias-cell current times a res_high_po load, so it follows the bias
       corner. At ss, 1.71 V, -40 C the reference current is 28.9 uA, la rises to only 0.66 V against
       the output NMOS's 0.78 V threshold, and no output switches. At ss_hot la would need 1.77 V from a
       1.71 V supply, MP_TL has 0.216 V where it needs 0.256 V, and the cascodes MN_T2C and MN_T3C are
       left with 50 to 63 mV.
     - serious
     - The stage currents come from vref_reg over a res_high_po resistor (about 45 uW), so each level is
       set by a ratio of like resistors.
     - ``obuf`` bench: ``obuf_duty_cold`` at ss, 1.71 V, -40 C (the outputs switch, 0.000 %, met, CI run
       of 9f6b2f5, schematic). The crossings page on the new chain (commit 7e7953b): the obuf rows met at
       all four crossings, the slope and bank settling missing at two (pending: ``crossings-chain``)
   * - DR28
     - With the saturation losses of DR27, a 3 % change in MN_REF moves the I/Q duty difference by
       -0.46 % of the period at ss_hot, against -0.085 % with fixed levels (as at tt). That accounts for
       the four ``iq_error`` misses at ss_hot. Part of each miss is a start-up transient, because the
       tail bias filter settles with a 0.95 us time constant: the nominal pair reads -0.25 % in the obuf
       bench's window and -0.02 % at cycle 496.
     - serious
     - Fixed levels (DR27), and benches that start with the filtered bias nodes settled or measure after
       they settle.
     - The obuf bench reads after the bias filters settle, and the ``quad`` bench presets hp_obuf's
       filtered nodes (nbf, ncasf, vf, pg) where the first edges land them; ``quad_duty`` and
       ``iq_error`` at ss_hot
   * - DR29
     - chain_ripple at ss_hot enters through hp_obuf. With hp_ringbuf's vdd pin on a clean supply the
       figure stays at 6.74 ps, and with both hp_obuf vdd pins clean it falls to 0.73 ps. The low level
       of ha follows vdd at 0.69 V/V because the cascodes are out of saturation, and the output stage
       fights its latch.
     - serious
     - Fixed levels first (DR27, which brings it to 4.58 ps when emulated), then the output stage's own
       supply sensitivity.
     - ``ripple`` bench: ``chain_ripple`` at every corner, each edge against the same edge of a
       ripple-free run: 2.13 ps at tt and 4.99 at ss_hot (pending), 1.36 at ff_cold (CI run of 9f6b2f5,
       schematic, the tail bias shared); with a bias each 1.44, 5.45 and 1.49 ps (commits afea530 and
       488e5ba)
   * - DR30
     - A half-period trim of a sign and 5 bits at 0.15 deg reaches +-4.65 deg, while the worst spacing
       measured is 31.8 deg (about 10.6 deg with three times the signal, 14.1 deg with a third to
       spare), and each search carries its own detector offset.
     - serious
     - A sign and up to 7 bits, a step of at most 0.3 deg (a spacing error enters a consecutive spacing
       at half weight), and a range set from the spread measured with the larger signal.
     - ``logic`` bench (model): half_range_i and half_range_q, clamped at -127 and +127 with cal_fail
       (met, commit e29370e); ``obuf`` bench: ``obuf_dtrim_step`` 0.187 to 0.223 deg and
       ``obuf_dtrim_range`` 21.6 to 28.0 deg (met, CI run of 9f6b2f5, schematic); no search clamped in the
       quad bench's 54 samples
   * - DR31
     - As first written, swap exchanged only the XOR inputs, so in duty mode the second search inverted
       a decision that had not changed. A null at code +3.4 then gives search results of +3 and -31, and
       a kept code of -14 with cal_fail.
     - serious
     - In duty mode swap exchanges which filter takes + and which takes -, through mirrored selection
       devices with dummies.
     - ``logic`` bench (model): swap_stuck sets cal_fail (met, commit e29370e); ``qdet`` bench:
       ``qdet_duty_null`` in both swap states; ``quad_closed_half``: the I pair's half-period search
       from reset on the transistors at tt
   * - DR32
     - iq_error was not judged in CI. A closed-loop quad sample took 5 to 60 CPU-minutes (15 CPU-hours
       for 46 samples), so the row was run by hand outside CI.
     - serious
     - The quad bench measures the codes and the detector's thresholds on the transistors and runs the
       RTL searches against those figures. A closed-loop search at tt runs in CI, and the whole closed
       sequence is a make target whose results are recorded.
     - The ``quad`` bench in CI (``signoff/hubphase.toml``, bench ``quad``), and one closed-loop I/Q
       search from reset at tt through d_cosim with the product's SAR, which must reach the bench's code
       within one step (bench ``quad_closed``, row ``quad_closed_code``), and the same for the I pair's
       half-period search (``quad_closed_half``): both without a value in the CI run of 9f6b2f5 (the
       kept code's figures were misread), both met with one code of difference in ``signoff sim`` at
       535dc33. The whole closed sequence at every corner is ``make quad``
   * - DR33
     - The sequencer leaves BAND on one-cycle flags. A write of N in the last count cycle lets the old
       done pass with the new start, so the loop closes with a search still running, the band changes
       during trim, and lock comes 12.2 us after the write. An override cleared while an acquisition
       timeout visits BAND leaves the sequencer in BAND with hold = 1 (from 20.8 us to the end of an
       80 us run). An override set during a search leaves a band counted on the overridden band.
     - serious
     - BAND is left only on the done of the search that it started, a search starts whenever BAND has
       none running and no override, and a rising override stops the search.
     - ``logic`` bench (model): write_n_last, override_timeout and override_search, each failing on the
       sequencer as it was and met on commit e29370e
   * - DR34
     - At ss_hot hp_obuf's supply gain is -190 ps/V on the falling path that the model bench follows and
       -300 ps/V on the rising edges. The model's chain term is then 4.75 ps pp against 6.96 ps on the
       sampling edges, and ripple_jitter reads about 2 ps low.
     - moderate
     - The gain is fitted on the rising (sampling) edges, the worse of I and Q, and the model's chain
       term is set beside chain_ripple at every corner (DR3).
     - ``model`` bench: hp_obuf's supply gain fitted on the rising edges, the worse of I and Q, with the
       model's chain term printed beside ``chain_ripple``; a unit test with unequal rising and falling
       gains
   * - DR35
     - In a top that holds rst_n low from its declaration, the fb-domain flops never see a falling edge
       of it, so the fb count stays unknown and lock never comes. No assertion fires, because they check
       only while locked.
     - moderate
     - The fb-domain reset acts on a level held from time zero, and the model top flags an unknown count
       or no lock 100 us after reset.
     - ``reset`` bench: a copy held in reset from its declaration, with fb still until its divider runs,
       whose fb count was unknown before the change (0 of 52 output bits unknown, commit e29370e);
       ``logic`` bench: reset_zero (met)
   * - DR36
     - The qdet bench's four inv_4 drivers alone give 0.126 deg sigma at the detector's pins, about half
       the variance of the six samples of ``qdet_null_mismatch``.
     - moderate
     - The detector's null is judged against the I/Q error at its own pins.
     - ``quad`` bench: ``quad.detector_null_deg`` against the I/Q error at the detector's pins (row
       ``qdet_null_mismatch``) at every corner and frequency: -0.418 to +0.314 deg, 5 samples of 54 over
       0.3 deg (CI run of 9f6b2f5, pending; -0.297 to +0.310 on the former chain, fbfa99e); the ``qdet``
       bench runs no mismatch samples
   * - DR37
     - Six searches of about 57 reference cycles take 6.8 us, which would take the model's lock time of
       3.9 to 5.2 us to about 8.4 to 9.8 us.
     - moderate
     - A 10 us budget with the trims, with short waits for the small half-period steps.
     - ``lock_time`` (model) with all six searches: 10.62 to 12.02 us over the corners and N (CI run of
       9f6b2f5, model), within 15 us and over the 10 us budget because the half-period waits follow the
       detector's settling (pending: ``lock-time-six-searches``); the relock after a reference loss in
       the logic bench (met)
   * - DR38
     - Each hp_obuf had its own current reference (amplifier, R_REF and the diode MN_REF), so one
       reference's mismatch moved every tail of that buffer, and the two buffers' delays apart. At tt,
       0.25 GHz, mismatch sample 2, the I buffer's tails ran about 3 % low, its outputs came 4 deg late
       on both edges, and the pair means read -11.3 deg at the kept half-period codes, beyond the
       banks' reach; the I/Q searches clamped at +31 in that sample at every corner tried.
     - serious
     - hp_obuf's filtered tail and cascode biases (nbf, ncasf) are ports, joined between the I and Q
       instances, so both buffers' tails mirror the mean of the two references.
     - ``quad`` bench: ``iq_error`` and ``cal_fail`` at every corner and frequency with six mismatch
       samples (CI run of 9f6b2f5: no search clamped, 52 of 54 samples met); the failure note on the I/Q
       skew has the traced run and the samples before and after
   * - DR39
     - The duty mode compares a pair's two duty cycles, and the half-period trim moves the pair's rising
       and falling spacings in opposite directions. A mismatch that delays one output of a pair on both
       edges changes neither duty cycle, so the searches leave it in the rising-edge spacing where the
       ADC samples: 0.79 deg on the Q pair at ss_hot, 0.25 GHz, sample 6, where iq_error read 1.39 deg.
     - serious
     - Open. A duty mode that senses the rising-edge spacing itself (each average taking a latch set by
       one output's rising edge and reset by the other's) would put the rising edges half a period
       apart and leave the delay on the falling edges, which the ADC does not use.
     - ``quad`` bench: ``half_i_skew_deg`` and ``half_q_skew_deg`` printed for every sample, and
       ``iq_error`` (pending); the failure note on the pair's delay skew

Release 0.3
-----------

DR40 and DR41 come from reading the drawn hp_poly at commit 2e46429 against its schematic, net by net in
its capacitance-only extraction, and from two kinds of run on that commit. The first is the ``polyphase``
bench with the extracted block at tt and at ff_cold, 0.2 GHz, and at tt again with ``--schematic``. The
second is a scratch AC deck, not committed, which drives hp_poly alone through 100 ohm a side with 20 fF on
each output and sweeps all 63 codes at 0.2, 0.25 and 0.3 GHz. It was run on the schematic netlist, on the
extracted netlist, and on copies of the extracted netlist with chosen parasitic capacitors removed or made
equal. Neither finding is seen by DRC or LVS.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR40
     - The trim bank's bits are no longer binary. The extraction gives 1.81, 1.73, 1.97, 2.79 and 5.39 fF
       to vss on the nodes of bits 0 to 4, about 0.2 fF a unit plus 1.2 to 1.6 fF that does not scale
       with the bit. We take that fixed part to be mostly the m2 line that runs from the bank down past
       the dummy row, the m1 ring and the tap strip to the switch. The schematic's junctions scale with
       the bit. An off unit loads s3 through its node, so bit 0 weighs one and a half mean steps and the
       carry into bit 4 a third of one. In the ``polyphase`` bench at tt, 0.2 GHz, rising edges, the Q
       side steps 0.214, 0.150, 0.118, 0.092 and 0.048 deg into codes 1, 2, 4, 8 and 16, against 0.171,
       0.178, 0.154, 0.157 and 0.111 deg with ``--schematic``. All steps lie within 0.048 to 0.241 deg
       extracted and 0.111 to 0.193 deg on the schematic, with the same mean of 0.153 deg, and 0.25 and
       0.3 GHz show the same pattern. In the AC sweep (tt, 0.2 GHz) the steps lie within 0.074 to 0.257
       deg extracted and within 0.118 to 0.220 deg once the bit nodes' capacitance to vss is removed.
       Removing the bit nodes' other parasitics instead (the bit-4 and bit-3 lines run under the plates
       of the lower bits, up to 1.05 fF between bit lines, and the m4 straps cross the bottom plates, 5.8
       fF on bit 4) changes single steps by up to 0.035 deg and keeps the pattern. The largest step is
       the bit-0 step on both sides at tt. At ff_cold, 0.2 GHz the bench reads 0.306 deg against the 0.3
       deg of ``trim_step``, and that is the I side's bit-0 step (code -1 to 0, falling edges), while the
       carry into code 16 moves the error by 0.028 deg.
     - serious
     - Each bit's switch sits in the gap directly above its own run of units, with its drain stacked
       straight up into the run's plate, so a bit node is its units, one via stack and the drain, and no
       bit line is left (layout of commit 619aa1d). The unit-cell bank with a bit-0 switch under every
       unit was tried on the schematic first and not drawn: it cut the reach at tt, 0.25 GHz from +4.85
       and -5.15 deg to +4.61 and -4.91 deg (31 small drains carry more junction perimeter) and made the
       polyphase run 28 % longer (failure note on the bank weights). The bit-4 units are 1.2 um like the
       others.
     - ``polyphase`` bench: ``trim_step`` at every corner and the reported ``poly_trim_step_min``. The
       bit nodes now carry 0.42, 0.56, 1.29, 1.50 and 3.57 fF, and the steps lie within 0.064 to 0.245
       deg over the nine points (polyphase bench with the block of commit 619aa1d, extracted), 0.098 to
       0.197 deg at tt, 0.2 GHz. The smallest step is still the carry into code 16, about half a mean
       step.
   * - DR41
     - The four nodes of a stage carry unequal loads. The tracks of a channel are alike, but the stubs
       that reach them are not. Each node's resistor and capacitor stubs cross a different set of tracks
       and shields, on m1, m3 or m4, depending on where its track lies in the channel. The extraction
       gives 26.54 to 27.84 fF to vss on s1, 24.19 to 24.87 fF on s2 and 29.10 to 30.00 fF on s3, with
       the 270 deg node the heaviest in every stage. The in output has 17.73 fF against 18.23 to 18.30 fF
       on the other three. Its slot is the last one, with no neighbour on its right, which we take to be
       the reason. The stubs also couple the tracks that they cross (s1_0 to s1_90 1.35 fF, s1_270 to
       s1_0 0.51 fF), although each track lies between vss shields. In the AC deck at code 0, tt, 0.25
       GHz, the schematic's four outputs are in quadrature within 0.001 deg. The extracted block puts qn
       0.118 deg and in 0.025 deg away from half a period after qp and ip, and the pair means 0.041 deg
       from 90 deg. With every node's load to vss made equal to its stage's mean these become 0.025,
       0.019 and 0.005 deg. Every stage adds a part. In the ``polyphase`` bench at tt, 0.2 GHz, code 0,
       with each output read against its own mean, the Q pair at hp_poly's outputs is 0.116 and 0.100 deg
       off half a period on the rising and falling edges, against 0.004 and 0.002 deg with
       ``--schematic``. At 0.25 and 0.3 GHz that single-ended reading scatters by up to 0.3 deg on the
       schematic too, so it is not quoted there.
     - minor
     - Every resistor and capacitor stub runs across its whole channel, so each node crosses every other
       track of its channel on each of its layers. The output capacitors are turned over, with their
       bottom plates on s3, which took the outputs from 17.4 to 18.0 fF to 9.9 to 10.2 fF. The in output
       now carries 9.86 fF against 10.22 fF, so no dummy edge was added. The rest comes from each stage's
       four capacitors standing in a line, so the ring does not close between 270 and 0 deg. A 2 by 2
       block for each stage would close it and is not drawn.
     - ``poly_ac`` bench of the hp_poly configuration (reported rows ``poly_ac_spacing`` and
       ``poly_ac_pair_q``): the worst output spacing at code 0 is -0.07 to -0.11 deg and the Q pair -0.05
       to -0.09 deg on the layout of commit 619aa1d, against 0.19 to 0.25 and -0.18 to -0.24 deg on that
       of commit 9fc7982 and 0.0005 deg on the schematic (poly_ac at commit b0d6f39, all nine points).
       ``quad`` bench: ``iq_error`` and the half-period skews. The residual stands in
       ``signoff/pending``.

Before release 1.0
------------------

DR42 to DR47 come from reading release 0.3 at commit 9fc7982 and its clean-clone CI run (74 minutes,
471 CPU-minutes on 8 cores, 52 of 54 quad samples met). Each was repaired on the schematic and the
drawn block, and each fix is judged in the CI run of the commit that closes them (``README.md``).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR42
     - The model bench at ss_hot printed no random jitter. At N = 6 the noise budget's own check read
       K_vco 87.9 MHz/V from the charge-kick sensitivity against 73.0 from the control step, past its
       20 %, while the step agreed with the band's slope. The held bias points held only the six
       outputs, so the twelve tail nodes of the ring's stages settled at DC and lost about 30 % of the
       charge that they carry from one edge to the next.
     - serious
     - Every one of the 18 ring state nodes is kicked in turn, each bias point is held at the state of
       all 18 nodes just before its kick, and each point is weighted by its span of the cycle among its
       node's points (``measure/noise.py``). The check stays at 20 %. It now reads 9 to 17 % low at
       every point, with the cause not found, and that stands in ``signoff/pending``
       (``noise-sensitivity-bias``).
     - ``model`` bench: ``random_jitter`` at every corner (7.11, 8.41 and 6.58 ps at tt, ss_hot and
       ff_cold, worst N, CI run of 3802e36, estimate, model). Unit tests of the
       weights with three outputs that differ (``tests/test_noise.py``). The failure note on the held
       state.
   * - DR43
     - The trim's reach at ss_hot on the drawn block: trim_up 3.57 deg at 0.3 GHz and trim_down -3.89
       deg at 0.25 GHz (CI run of 202db29), and I/Q searches clamped at code +-31. More span on five
       bits would take the ff_cold step past 0.3 deg.
     - serious
     - A sixth bit on the unit-cell bank, 32 more units a side of the same cell (1.25 um), drawn with
       two switches above its rows. The I/Q code is signed 7 bits through the SAR, the registers, the
       analog top, the model and the quad bench. The polyphase deck holds code -63 from time 0 so that
       the sweep's first code has settled.
     - ``hp_poly`` configuration: DRC, LVS, pex and ``poly_trim_margin`` (4.03 to 6.63 deg, signoff
       run of hp_poly at commit 01b6aaa). ``polyphase`` bench: ``trim_up``, ``trim_down``,
       ``trim_step`` at every corner, met (CI run of 3802e36, extracted). ``quad`` bench: no I/Q
       search clamps, but ``iq_error`` misses in 10 of 54 samples (1.70 deg at worst), which we take to
       be the off units' floating plates (failure note on the quad's code history). That and the sixth
       bit's load and settling (``poly_settle``, ``poly_input_slope``) stand in ``signoff/pending``.
   * - DR44
     - What remains after trim is the detector's null. Sample 4 is the worst at every corner, its
       detector null with mismatch -0.42 deg at tt, 0.25 GHz at the finding and +0.52 deg at ss_hot,
       0.3 GHz in the CI run of 202db29, where it sets that sample's 1.37 deg.
     - moderate
     - Open, for the work after the release: trace the null of that sample to its devices (the XOR
       gates, the averaging RC, the exchange) and size them for matching.
     - ``quad`` bench: ``qdet_null_mismatch`` and ``iq_error_stretch``; the row
       ``qdet-null-sample4`` in ``signoff/pending``
   * - DR45
     - At tt the model settled in 540 ns and the transistors in 440 ns on the 1 ns phase step (22.7 %).
       With each response less a run without the step, read cycle by cycle, the model corrected up to
       51 ps more than the transistors in the first cycles. It took C2 from hp_lf alone (1.094 pF),
       while vctrl also carries hp_ring's control input and the pump's output (1.52 pF).
     - moderate
     - The model and compare benches measure R1, C1 and C2 at vctrl loaded as in the loop (the
       ``control_load`` deck). The figure stays the stepped runs' as the row defines it, and the runs
       without the step come with ``--drift``, outside CI. The transistor deck's 40 ps time step still
       sets its settling time at tt (500 ns at 20 ps), which stands in ``signoff/pending``
       (``compare-time-step``).
     - ``compare`` bench: ``model_agreement`` at every corner (13.0, 11.1 and 10.0 % at tt, ss_hot and
       ff_cold, CI run of 3802e36, met). Unit tests of ``step_less_drift``
       (``tests/test_step.py``). The failure notes on the compare step's start and response.
   * - DR46
     - The clean-clone run took 74 minutes and 471 CPU-minutes on 8 cores before the flow's benches
       and the modes' rows were added.
     - moderate
     - The compare bench leaves out the half-period trim run, whose step the step runs never use, and
       keeps its runs without the step out of CI. Its ring, pump, divider and ripple runs feed the
       model that it compares, so they stay. The sixth bit doubles the polyphase sweep and the noise
       budget's held tail nodes double its runs, so the whole run grows. The README's time table says
       by how much and why.
     - The README's time table, from the clean-clone CI run of 3802e36: 91 minutes and 613
       CPU-minutes, which stands in ``signoff/pending`` (``ci-time``)
   * - DR47
     - hp_trim_sar had a wait table for 8 bits and one for every other width, so at 7 bits the first
       trial was strobed with no wait, 20 ns after a code jump, when the detector's two 16 ns RC
       sections are about a third settled.
     - serious
     - A wait table for each width used (7 and 8), any other width an elaboration error in Icarus and
       in yosys, and the closed runs' cycle budget computed from the tables (180 and 200 cycles).
     - ``logic`` bench: the slow-detector case at 7 bits and its planted fault (the first 7-bit wait at
       0, caught by ``logic_failures``); ``tests/test_trim_waits.py``; ``lock_time`` with the longer
       searches; ``quad_closed_code``.
   * - DR48
     - At tt, 105 C no band reaches 0.2 GHz, at tt, -40 C none reaches 0.3 GHz, and at ff, 105 C none
       reaches any target, which the sign-off corners never run.
     - serious
     - None kept yet: seven attempts on hp_ring (failure note on the temperature range).
     - ``osc`` bench: ``range_low_temp``, ``range_high_temp``, ``lock_window_low_temp`` and
       ``lock_window_high_temp``, in ``signoff/pending``
   * - DR49
     - Band search counted a ring 10 to 28 % slow, 1.36 us after the ok flags, while vreg still rose.
     - serious
     - ``hp_logic`` waits 1500 reference cycles first.
     - ``startup`` bench; the logic bench's cold starts and their planted patch.
