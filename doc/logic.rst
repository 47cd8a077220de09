Logic
=====

The logic brings the PLL up, finds its band, closes the loop, trims each pair's half period and then
the quadrature, and tells the ADC when the clocks are good. It is synthesisable SystemVerilog in ``rtl/``, one module a file, and every
flop but the fb counter and the watchdog runs on the 50 MHz reference. SystemVerilog reserves ``ref``,
so the reference pin of ``hp_logic`` is ``ref_clk``. All other pins carry the names of the analog top.

==================  ============================================================================
module              what it does
==================  ============================================================================
``hp_logic``        the top: wiring, the divider reset and the override multiplexers
``hp_sequencer``    start-up and lock sequence
``hp_band_search``  binary band search on the fb count
``hp_fb_count``     fb counter in Gray code and its crossing into the reference domain
``hp_lock_detect``  lock and loss of lock from the PFD's wide flag
``hp_trim_sar``     one signed trim, two searches and the kept code (used three times)
``hp_watchdog``     fb-clocked reference watchdog
``hp_regs``         register block
``hp_sync``         two-flop synchroniser
==================  ============================================================================

Ports
-----

==============  =========  ========  ===================================================================
signal          direction  domain    description
==============  =========  ========  ===================================================================
ref_clk         in         ref       50 MHz reference, the logic's clock
rst_n           in         async     reset, active low
fb              in         fb        divider output, asynchronous to the reference
wide            in         async     PFD flag: the last UP or DN pulse was wider than the lock window
dec             in         ref       detector decision, read one cycle after strobe rises
vreg_ok         in         async     ring regulator up
vbuf_ok         in         async     buffer regulator up
addr[3:0]       in         ref       register address
wdata[7:0]      in         ref       write data
write           in         ref       one-cycle write pulse
rdata[7:0]      out        ref       read data at addr, combinational
pd              out        ref       analog power-down, held 0 (release 1.0)
en              out        ref       PFD enable
div_rst_n       out        ref       divider reset, active low
hold            out        ref       pump holds vctrl at vmid
bypass          out        ref       ring buffer takes the reference, held 0 (release 1.0)
n[2:0]          out        ref       divide ratio, 4 to 6
band[2:0]       out        ref       ring band, a higher code is slower
trim_i[5:0]     out        ref       I-side trim bank
trim_q[5:0]     out        ref       Q-side trim bank
dtrim_i[7:0]    out        ref       I pair's half-period trim, sign (bit 7, 1 = negative) and magnitude
dtrim_q[7:0]    out        ref       Q pair's half-period trim, as dtrim_i
mode[1:0]       out        ref       detector mode: 00 I/Q, 01 I pair's duty, 10 Q pair's duty
swap            out        ref       detector inputs exchanged (second search)
strobe          out        ref       detector comparator strobe, one cycle high
locked          out        ref       loop locked and trimmed
cal_fail        out        ref       a trim search ended at an end of its range (CAL_STATUS says which)
bad_write       out        ref       a write of N was refused, sticky
==============  =========  ========  ===================================================================

Sequence
--------

``rst_n`` resets the reference side at once, and its release is synchronised through two flops, so the
reference-clocked logic leaves reset on the second reference edge. The fb side takes its reset from the
reference side's synchronised reset and leaves it on the second fb edge after that. We do not take it
from ``rst_n`` directly because an ``rst_n`` held low from time zero has no falling edge, and the divider
holds fb still in reset, so in simulation the fb flops would never see their reset and the fb count
would stay unknown. The reference side's reset falls on the first reference edge, which resets the fb
side with an edge. The hardware is the same either way.

After reset the sequencer waits for ``vreg_ok`` and ``vbuf_ok``, synchronised through two flops, and
then for 1500 more reference cycles (30 us, ``SUPPLY_SETTLE_CYCLES`` in ``hp_logic``) with both still
up. The flags rise with vreg short of its level, and it takes several microseconds more to settle, so a
band counted at once reads slow and search keeps a band too fast; the ``startup`` bench reads the ring's
speed in the first count against its settled speed, and the failure note on the cold start gives the
figures. The wait is counted on the reference side's reset, not the watchdog's, so a restart after a
reference loss goes straight to band search, and a flag that falls during the wait starts it again. With
the band override set the flags alone end the wait, because nothing is counted. The divider leaves reset
when the flags rise and runs from then on. Band search follows with the loop held open (``hold`` = 1,
``en`` = 0), so vctrl sits at vmid. The divider is then reset for one cycle and the loop is closed
(``hold`` = 0, ``en`` = 1) on the next, which puts the first fb edge about one reference period after
the reference edge that released it and keeps the first phase error small.

Once 64 reference cycles in a row pass with no wide pulse, the three trims run: the I pair's half
period (HALF_I, ``mode`` = 01), the Q pair's (HALF_Q, ``mode`` = 10) and the I/Q phase (TRIM, ``mode`` =
00). When the last is done ``locked`` is asserted. ``locked`` is asserted after a trim that set
``cal_fail`` too, because the clocks are locked and usable, and it is up to the ADC to act on
``cal_fail``.

==============  ======  ====  ===========================================================  =======================
state           hold    en    leaves on                                                    to
==============  ======  ====  ===========================================================  =======================
WAIT_SUPPLY     1       0     both regulators up and settled, or up with band override     BAND
BAND            1       0     done of the search it started, or band override set          CLOSE
CLOSE           1       0     next cycle (divider reset for this cycle)                    ACQUIRE
ACQUIRE         0       1     64 quiet cycles / 1024 cycles without them                   HALF_I or TRIM / BAND
HALF_I          0       1     search done / loss of lock                                   HALF_Q / BAND
HALF_Q          0       1     search done / loss of lock                                   TRIM / BAND
TRIM            0       1     search done / loss of lock                                   LOCKED / BAND
LOCKED          0       1     loss of lock                                                 BAND
==============  ======  ====  ===========================================================  =======================

The half-period override skips HALF_I and HALF_Q (or ends them at once when it is set during one), and
the trim override does the same for TRIM. Once both half-period searches have finished, their codes are
kept and ACQUIRE goes straight to TRIM, until a reset or a write of N. Each search is enabled only in its own state, so a loss of lock
or a write of N stops it where it stands, and it starts again from the beginning on the next pass. A
write of N in any state past WAIT_SUPPLY starts band search again. The acquisition timeout of 1024
cycles (20.5 us) is longer than the 15 us allowed for lock after band search, so it only catches a loop
that will not lock.

The sequencer leaves BAND only on the done of a search that it started itself. In BAND it starts a
search whenever none of its own runs and the band override is off, and a write of N starts a fresh one.
A search counts as its own from the cycle after its start went out, so a done that arrives with the
start (a write of N in the last count cycle of the old search) is not taken, and the loop never closes
with a search still running. Clearing the override while an acquisition timeout returns to BAND starts
a search too, instead of leaving the loop held. Setting the override stops a running search at once. It
counts nothing more and puts back the band that the last finished search kept, which is what ``band``
shows if the override is cleared later outside BAND.

Band search
-----------

With the loop held, fb is counted over 64 reference cycles for each band tried. fb runs at 50 MHz when
the ring is on target, so a count of 64 is on target. The search is binary over the three band bits,
starting at band 4. A bit is kept when the count is 64 or more, because a higher code switches more
capacitance into the ring and slows it. The search ends at the slowest band that is still at or above
target. That band and the next slower one are counted if they were not counted already, and the one
whose count is nearest 64 is kept (the faster one on a tie). Both are always among the three bands
tried, except when every band tried is slow and the search ends at band 0, which is then counted too. The result is the band whose frequency at
vmid is nearest the target, which is the rule the ``loop`` and ``osc`` benches use to pick their band.

Here is the cold start at N = 5 on the parameters measured at tt, with the counts that the bands'
frequencies at vmid give. Band 4 counts 55 and is too slow, so bit 2 is cleared. Band 2 counts 64, so
bit 1 is kept. Band 3 counts 60 and is too slow, so bit 0 is cleared and the search ends at band 2.
Both neighbours, 2 and 3, are counted already, and band 2 is kept, since 64 is nearer 64 than 60. In
the logic bench the count can differ by one, since the window starts at any phase of fb (its cold_n5
case counts 65 for band 2).

The first band waits 64 cycles before its count, because C1 comes back to vmid through R1 with a time
constant near 0.46 us and the hold switch leaves part of its charge on vctrl (estimated from the filter
values, not simulated). The other bands wait 4 cycles. A search takes three or four counts, about 5.3
to 6.7 us.

The fb count crosses into the reference domain as an 8-bit Gray code through two flops. The counter on
fb changes one bit per edge, so every sample is a value the counter held, and the count of a window is
the difference of two samples, so the synchroniser's delay cancels. At 150 MHz of fb, the fastest band
at N = 4, a window holds 192 counts, inside the 8 bits.

Lock and loss of lock
---------------------

Lock is judged on phase. The PFD's wide flag holds the result of its last sample, and the logic reads
it once per reference cycle through two flops. ``phase_ok`` rises after 64 cycles in a row with no wide
pulse. Four wide pulses within the last 16 cycles, in a trim or LOCKED, drop ``locked`` and restart band
search. A count-based lock would accept a loop whose band stops 2 % short, since its count is off by
only one in 64, while it slips a cycle every microsecond. Such a loop shows a wide pulse in most cycles,
so it never passes 64 quiet cycles.

The band that search keeps is held until lock is lost; nothing searches again while the loop tracks,
so a change of temperature after lock can take the target out of the band's reach. At tt, band 2, which
search keeps for 0.25 GHz at 27 C, runs from 0.295 GHz up at 105 C and reaches no higher than 0.241 GHz
at -40 C over vctrl 0.4 to 1.3 V (``signoff sim`` of the osc bench at tt at each temperature, commit
c4467f8, schematic). A chip locked at 27 C that warms or cools that far loses lock, searches its band
again and relocks, with its clocks off target in between, and at tt, 105 C and -40 C even the new search
misses some targets (the temperature rows in ``signoff/pending``).

Trims
-----

The three trims use the same signed search (``hp_trim_sar``), described below for the I/Q trim. The
half-period searches have a sign and 7 bits (-127 to +127, clamped there as the I/Q code is at -63 and
+63) on ``dtrim_i`` or ``dtrim_q`` with the detector in that pair's duty mode. A positive code makes the pair's + output high longer, and in a duty
mode with ``swap`` = 0 the detector gives ``dec`` = 1 when + is high longer, so ``dec`` = 1 means the code
must come down, as in the I/Q search. In a duty mode ``swap`` exchanges which of the detector's filters
takes + and which takes -, so the second search's inverted decision cancels the detector's offset there
too. If the detector did not exchange its filters, the second search would run to an end of the range
and set ``cal_fail``. Each search keeps its own code and its own ``cal_fail`` bit in CAL_STATUS.

Quadrature trim
~~~~~~~~~~~~~~~

The trim is a signed code s from -63 to +63, a sign and the six bits of each bank. A positive s sets
``trim_q`` = s and a negative s sets ``trim_i`` = -s. More Q-side capacitance makes Q lag more, so s up moves the I/Q error up (positive
when Q lags I by more than 90 degrees).

hp_qdet sets ``dec`` = 1 when its gate A averages higher, which with ``swap`` = 0 means that Q lags I
by more than 90 degrees (the qdet bench reads its first read that way). So ``dec`` = 1 means s must
come down, and ``dec`` = 0 that it must go up. ``strobe`` is one reference cycle high, the comparator
decides on its rising edge and its latch holds ``dec``, and the logic reads ``dec`` on the next edge.

``hp_trim_sar`` holds s as c = s + 64 and runs a seven-bit binary search from c = 64 (s = 0), clearing
the bit under test when Q lags. Its code comes out as sign and magnitude, and the top puts the
magnitude on ``trim_q`` for a positive code and on ``trim_i`` for a negative one. The search is run
twice. The second runs with ``swap`` = 1, which exchanges the detector's gate inputs, and with ``dec``
inverted. The comparator's offset and the gates'
mismatch keep their sign through the exchange while the error changes sign, so the two searches land
on either side of the true null and their mean cancels the offset. The kept code is the rounded mean,
(s1 + s2 + 1) >>> 1.

Each search truncates, so with no offset the kept code can sit up to one step below the null. With an
offset the rounding matters. For a null at 12.1 steps and half a step of offset, the searches end at
11 and 12, and the rounded mean keeps 12 (0.1 step left), where a truncated mean would keep 11 (1.1
steps left).

A search that would end at c = 0 (s = -64) is clamped to -63, so ``trim_i`` never wraps to zero.
``cal_fail`` is set when either search ends at -63 or +63, and the rounded mean of the two clamped
codes is kept.

The wait between a trim step and its strobe is set from the step's size. The qdet bench settled within
0.1 deg in 8.7 reference cycles after a 3 deg step at ss_hot (release 0.1, schematic), about 2.6 cycles
for each e-fold, and we scale that to the largest step at 0.3 GHz, 0.23 deg a code on the polyphase
bench (tt, release 0.1, schematic). The sixth bank bit is 32 units of the same cell, so its codes step
as the first 31 do and the same 0.23 deg a code sets its waits.

=====================  ===========  =====================  ==============
move before the read   codes moved  size at 0.3 GHz        wait (cycles)
=====================  ===========  =====================  ==============
start of a search      up to 63     up to 14.5 deg, swap   13
bit 5                  32           7.4 deg                12
bit 4                  16           3.7 deg                10
bit 3                  8            1.9 deg                8
bit 2                  4            0.9 deg                6
bit 1                  2            0.5 deg                5
bit 0                  1            0.2 deg                4
=====================  ===========  =====================  ==============

The strobe rises one cycle after the wait and ``dec`` is read one cycle later, so a search takes 72
cycles and both take 145, 2.9 us. A start while the trim is busy restarts both searches.

Half-period waits
~~~~~~~~~~~~~~~~~

The half-period waits follow the same rule, a wait of 2.6 cycles for each e-fold from the step down to
0.1 deg, for a dtrim step of 0.2 deg at 0.3 GHz (1.85 ps, the middle of the range that hp_obuf aims at).
That step is the obuf bench's on 137 mV of drive, so the table assumes that drive; on the chain's
smaller drive at ss_hot the step is about twice as large (``doc/blocks.rst``). The duty mode's settling
has not been measured yet, so the table is the I/Q detector's rule applied to the larger steps.

=====================  ===========  =====================  ==============
move before the read   codes moved  size at 0.3 GHz        wait (cycles)
=====================  ===========  =====================  ==============
start of a search      up to 127    up to 25 deg, swap     15
bit 6                  64           12.8 deg               13
bit 5                  32           6.4 deg                11
bit 4                  16           3.2 deg                9
bit 3                  8            1.6 deg                8
bit 2                  4            0.8 deg                6
bit 1                  2            0.4 deg                4
bit 0                  1            0.2 deg                2
=====================  ===========  =====================  ==============

A half-period search takes 84 cycles, both searches on a pair 168, and both pairs 6.7 us, against the
2.5 us that the lock-time budget plans for them. The three trims together take 9.7 us after the
64-cycle phase window. Lock after band search stays inside its 15 us limit: 11.26, 11.26 and 12.08 us
from loop closure at N = 4, 5 and 6 with all six searches and the 7-bit I/Q code, against 10.66, 10.66
and 11.48 us at 6 bits (``signoff sim signoff/hubphase.toml model --corner tt --schematic`` at commit
9e82068, model on parameters measured from the schematic cells, against the model bench of 2ca72b3). A relock after a
2 us reference loss would not fit in 15 us if it searched both half periods again, so their codes are
kept through a loss (see Results). The model bench measures hp_obuf's step at 2.22 ps a code (0.199 deg
at 0.25 GHz, tt, schematic, commit efbdc52) and 2.59 ps (0.233 deg) on the cells of commit c4467f8,
against the 1.85 ps that the waits were set for, and the waits are unchanged.

Wait tables
~~~~~~~~~~~

``hp_trim_sar`` holds one wait table for each width that it is used at: 7 bits for the I/Q code and
8 bits for the half periods. Any other width stops at elaboration with the message "BITS has no wait
table", in Icarus and in yosys (``read_slang``). A measured settling changes only the numbers in
``wait_table``, and the quad bench takes its closed runs' cycle budget from the same tables.

The tables must not be shared between widths. The module once held one table for 8 bits and one for
every other width, so at 7 bits the first trial's entry was 0 and it was strobed 20 ns after its code
jump, mode change or swap, when the detector's two 16 ns RC sections are about a third settled (the
failure note on the first trial's wait has the case). The 7-bit search is 30 cycles longer than the
6-bit one it replaced, the first trial's 13 cycles and bit 5's 12 with their strobe and read.

Watchdog
--------

When the reference stops, the PFD's DN stays on and the reference-clocked logic stops with it. The
watchdog runs on fb, which keeps running because the ring has a floor current. A flop toggles on every
falling reference edge, half a cycle away from fb's rising edges in lock, and fb samples it through two
flops. Sixteen fb cycles with no reference edge trip the watchdog. The trip asserts ``lost`` at once,
which asynchronously resets the sequencer, the band search and the lock detector. ``hold`` rises,
``en`` and ``locked`` fall, vctrl goes back to vmid, and the band returns to 4, the first band that
search tries (unless the band override is on). The divider, the fb counter, the registers and
the trim codes are not reset, so fb keeps clocking the watchdog and the outputs keep their trim.

When the reference returns, the trip clears within three fb cycles and ``lost`` is released through
two reference flops, so the sequence restarts cleanly on the returning reference, passes the supply
check at once and runs band search and trim again. ``lost`` is also set by ``rst_n``, so it serves as
the reference domain's synchronised reset.

Registers
---------

The register port has a 4-bit address and 8-bit data on the reference clock. A write takes effect on
the edge where ``write`` is high, from the second reference edge after ``rst_n`` rises. Reads are
combinational.

=======  ===========  ======  =========  =====================================================================
address  name         access  reset      bits
=======  ===========  ======  =========  =====================================================================
0x0      DIVIDE       rw      5          [2:0] N. A write of 4, 5 or 6 restarts band search. Any other value
                                         is refused: bad_write is set and nothing else changes.
0x1      BAND_SET     rw      0          [2:0] band used while the band override is on
0x2      TRIM_I_SET   rw      0          [5:0] trim_i used while the trim override is on
0x3      TRIM_Q_SET   rw      0          [5:0] trim_q used while the trim override is on
0x4      OVERRIDE     rw      0          [0] band override: band search is skipped, and a running search
                                         stops. [1] trim override: the I/Q search is skipped. [2] half-period
                                         override: both half-period searches are skipped.
0x5      MODE         ro      0          reserved for release 1.0: [0] power-down, [1] reference bypass,
                                         [2] trim frozen with one code kept per N, [3] recalibrate. Reads 0,
                                         writes are ignored.
0x6      DTRIM_I_SET  rw      0          [7:0] dtrim_i used while the half-period override is on, sign and
                                         magnitude ([7] = 1 for negative)
0x7      DTRIM_Q_SET  rw      0          [7:0] dtrim_q used while the half-period override is on, as DTRIM_I_SET
0x8      STATUS       r/w1c   0          [0] locked, [1] cal_fail, [2] bad_write (write 1 to clear),
                                         [3] band search or a trim running, [6:4] sequencer state:
                                         WAIT_SUPPLY 0, BAND 1, CLOSE 2, ACQUIRE 3, TRIM 4, LOCKED 5,
                                         HALF_I 6, HALF_Q 7
0x9      BAND_NOW     ro      4          [2:0] band driven now
0xA      TRIM_I_NOW   ro      0          [5:0] trim_i driven now
0xB      TRIM_Q_NOW   ro      0          [5:0] trim_q driven now
0xC      COUNT_NOW    ro      0          [7:0] fb count of the band kept by the last search
0xD      DTRIM_I_NOW  ro      0          [7:0] dtrim_i driven now
0xE      DTRIM_Q_NOW  ro      0          [7:0] dtrim_q driven now
0xF      CAL_STATUS   ro      0          which search ended at an end of its range: [0] I/Q, [1] I pair's half
                                         period, [2] Q pair's half period. Each bit clears when its search
                                         starts again. cal_fail is their OR.
=======  ===========  ======  =========  =====================================================================

Verification
------------

The ``reset`` bench runs ``hp_logic`` alone in Icarus. It drives every input to a known level, brings
``rst_n`` from unknown to low with no clock running, and reads all 54 output bits (``rdata`` at each of
the 16 addresses) in reset before any clock edge, in reset with both clocks running, and after the
release. A second copy holds ``rst_n`` low from its declaration, with no edge at all, and toggles its fb
only while its ``div_rst_n`` is high, as the divider does. Its outputs are read the same way, and once
its supplies are up and fb runs, its fb count, fb-side reset, watchdog and ``lost`` must be known too.
Any bit at x or z counts, in either copy.

The ``logic`` bench first runs the modules alone against their rules.

=============  ========================================================================================
case           what is checked
=============  ========================================================================================
band_rule      363 band searches on synthetic fb rates (bands 8, 12 and 16 % apart, the target anywhere
               from below the slowest band to above the fastest): the band nearest target, within a count
trim_rule      the 7-bit I/Q search, 1105 calibrations on an ideal detector (nulls from -66 to +66 codes in
               steps of 0.6, offsets of 0, 0.5 and 2.2 codes either way): the rule's kept code and
               cal_fail, fourteen strobes, no strobe before the 7-bit waits
half_rule      the same for the 8-bit search, 1005 calibrations (nulls from -130 to +130 codes in steps of
               1.3): sixteen strobes, no strobe before the half-period waits
slow_rule      the 7-bit search on a detector that settles through two 16 ns RC sections in a row, each
               calibration starting from the code the last one kept: 402 calibrations (nulls half way
               between codes from -66.5 to +66.5, offsets of 0 and a quarter code either way) and 16
               started from an end of the range beyond the null (nulls 0.5 to 35.5 codes either side):
               the rule's kept code and cal_fail, fourteen strobes, no strobe before the 7-bit waits
lock_rule      phase_ok after exactly 64 quiet cycles and gone after one wide pulse, loss with four wide
               pulses in 16 cycles but not with three
count_rule     800 readings of the fb count at fb from 50 to 250 MHz, each within the last three
               reference cycles' fb edges (the Gray coding and its conversion; a simulation shows no
               metastability)
watchdog_rule  no trip with the reference running, a trip 16 fb cycles after the last reference edge,
               and a release within 160 ns of its return
=============  ========================================================================================

It then closes ``hp_logic`` around the real-number model (``hp_model_top``), one Icarus run a case,
with the parameters that the model bench measured at tt (``model/params/tt.txt``) and the case's
knobs written into a copy of them. Every case also
checks the model's own assertions on lock and phase order, up to the point where the case disturbs the
loop on purpose. The errors of the cases past the trim's reach start from the design review's 4.3 deg,
and 4.6 deg with 1.2 deg of offset, and are moved a quarter degree past the model's reach where its
trim reaches within 0.2 deg of them. With 63 codes of 0.164 deg at 0.25 GHz (0.131 deg at 0.2 GHz) the
model reaches past both, so the cases run at 8.52 and 9.38 deg.

==================  ==========================================================================================
case                what is checked
==================  ==========================================================================================
cold_n4, n5, n6     lock from reset within 15 us of the end of band search, the band nearest target kept by
                    the first search with the regulators' rise, I+ at N x 50 MHz, locked holds for 5 us
bad_write           N = 3 and 7 written while locked: bad_write, and N, band, trim, state and locked unchanged
trim_i_end, q_end   8.52 deg of error either way at N = 4, past the reach of 8.27 deg: code clamped at 63, cal_fail
offset_fail         +9.38 deg and 1.2 deg of detector offset at N = 5, one search past the reach of 10.33 deg:
                    cal_fail
offset_ok, _n6      +3.8 deg and 1.2 deg of offset at N = 5 and 6: error after trim within 0.3 deg
slip (4 cases)      every band capped 2 % and 5 % short at N = 4 and 6: locked never rises in 50 us
push_out            locked at N = 5, ring capped 2 % short: locked falls within 5 us
loss_near, far      reference stopped 2 us, lock point near vmid, and far from it in the band (override)
                    whose lock point lies farthest from vmid within 0.5 to 1.1 V (band 1, 0.29 V below):
                    locked falls within 0.5 us, hold rises, I+ keeps toggling, lock returns within 15 us
                    at the same vctrl, I+ at 250 MHz
write_n             N = 6 written while locked: band search restarts, locked falls, lock at 300 MHz
timeout             ring capped 5 % short: the closed loop is held again after exactly 1024 cycles
round (6 cases)     null at 12.1, 12.5, 12.9, and at -12.9, -12.5, -12.1 steps with half a step of offset:
                    error after trim within one step
half_ok             spacing of 40.3 codes on I and -25.6 on Q, half a step of duty offset: modes 01, 10, 00
                    in that order, each pair's spacing after trim within one step, CAL_STATUS 0
half_range_i, _q    spacing of 142 codes, past the reach of 127, on one pair: its code clamped at -127
                    (0xFF) or +127 (0x7F), never wrapped, cal_fail and that pair's CAL_STATUS bit alone
swap_stuck          the detector's swap dead in the duty modes, null at 3.4 codes: cal_fail and CAL_STATUS
                    for the I pair
write_n_half        N = 6 written while the I pair's search runs: the search stops at once (mode 00, swap
                    0, hold 1), no strobe with the loop open, lock at 300 MHz after both pairs are searched
                    again, the I spacing within one step
write_n_last        N = 6 written so that the new search's start meets the old search's done: no cycle of
                    CLOSE with a search running, no band change with the loop closed, lock at 300 MHz on
                    the band nearest target
override_timeout    band override on the slowest band (which cannot reach 250 MHz) and cleared on the edge
                    where the acquisition timeout returns to BAND: one search runs, the loop closes again
                    and locks at 250 MHz
override_search     band override set while the second band counts: the search stops within two cycles,
                    no done and no count follow, lock on the override band
reset_zero          ``rst_n`` low from time zero with no edge: lock, the fb count known, and no flag from
                    the model's check 100 us after reset
==================  ==========================================================================================

Each DR33 case fails on the sequencer as it was before the handshake was changed (leaving BAND on any
done, starting a search only on entry to BAND, no stop): a search running in CLOSE and the band moving
with the loop closed, the loop left held after the timeout, and a count taken on the overridden band.

Results
-------

Every figure here comes from Icarus runs of the RTL, alone or on the real-number model with the
parameters measured at tt (model, no schematic or layout, no process corner). The ``logic`` figures
are from ``signoff sim signoff/hubphase.toml logic --corner tt`` at commit d2ac800, the first with the
7-bit I/Q code (run folder build/signoff/hubphase.sim.logic), on ``tt.txt`` of commit efbdc52, the
first with the new hp_obuf, hp_ringbuf, hp_poly and hp_qdet and with the half-period trim's step and
offsets measured (the detector's duty offset is still stated at 0, Model page). The ``reset`` figure is
from ``signoff sim signoff/hubphase.toml reset --corner tt`` at the same commit, which does not read
the parameters. The last column gives the 6-bit code's figures of commit 2ca72b3 (``logic``) and
e29370e (``reset``).

========================================================  ===================  ================================  ====================
figure                                                    value                run                               at 6 bits
========================================================  ===================  ================================  ====================
logic bench failures / checks run                         0 / 145              ``logic`` bench, d2ac800, model   0 / 141
reset test: unknown output bits / bits checked            0 / 54               ``reset`` bench, d2ac800          0 / 52
lock from reset at N = 4, 5, 6 (us)                       17.57, 17.77, 19.43  ``logic`` bench, cold cases       16.97, 17.17, 18.83
lock after band search at N = 4, 5, 6 (us)                11.63, 11.83, 12.11  ``logic`` bench, cold cases       11.03, 11.23, 11.51
locked falls after the last reference edge, near / far    480 / 400 ns         ``logic`` bench, loss cases       480 / 400 ns
lock back after the reference returns, near / far         10.45 / 5.29 us      ``logic`` bench, loss cases       9.85 / 4.69 us
locked falls after the ring is capped 2 % short           0.20 us              ``logic`` bench, push_out         0.20 us
error after trim, +3.8 deg with 1.2 deg offset, N = 5, 6  +0.028, -0.136 deg   ``logic`` bench, offset_ok        -0.136, -0.136 deg
spacing after trim, I and Q pairs (step 0.199 deg)        0.060, -0.120 deg    ``logic`` bench, half_ok          0.060, -0.120 deg
========================================================  ===================  ================================  ====================

On the parameters of commit 0c64ed7 (the new cells with the half-period names still stated, step
1.85 ps) the same bench read 0 failures of 141 checks too. On ``tt.txt`` of commit c07ecc4 (the former
cells, the half-period names stated), in the ``logic`` run of commit e29370e, the cold cases locked
11.15, 11.21 and 11.61 us after band search and the loss cases fell 480 / 360 ns after the last
reference edge. The near loss case's relock then came 16.69 us after the reference returned, against
15 us, because the relock ran band search and all three trims again and the two half-period trims take
6.7 us where the budget plans 2.5 us (Half-period waits). The half-period codes are now kept through a
loss of lock and a reference loss (``half_kept`` in hp_logic, on the reference domain's reset) and
searched again only after reset or a write of N, so the relock runs band search and the I/Q trim
alone: 9.85 us near, and 4.69 us far, where the band is overridden, so band search is skipped (11.35
us in the run of e29370e, before the codes were kept). The searches' 30 more cycles move every lock
and relock by 0.60 us. At N = 5 with the 1.2 deg offset, +3.8 deg set ``cal_fail`` at 6 bits, because
one search saw 5.0 deg and its null fell in the last step before the end of the range (31 codes were
5.08 deg at 0.25 GHz). With 63 codes both searches end inside the range, so the kept code (-23) leaves
+0.028 deg and ``cal_fail`` stays low.

yosys (``read_slang rtl/*.sv; synth -flatten -top hp_logic``, run by hand at commit d2ac800) gives
2222 generic cells, 373 of them flops, with no latch and no problem found by ``check`` (2161 and 367
at 6 bits). The ``logic`` run of d2ac800 took 1.26 CPU-minutes (0.93 at 2ca72b3, before trim_rule
moved to 7 bits and slow_rule was added) and the ``reset`` run 0.00 (``cpu_minutes``).

The logic's OpenROAD flow is not built yet, so the flow rows stand in the pending list.
