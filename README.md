# hubphase

hubphase is a four-phase sampling-clock PLL for a four-way time-interleaved 8-bit ADC, on SKY130. It
locks a differential current-starved ring at 0.2, 0.25 or 0.3 GHz to a 50 MHz reference (N = 4, 5, 6).
An RC polyphase filter splits the ring into differential I and Q, and two buffers turn them into the
four CMOS phases I+, Q+, I- and Q- at 90 degree steps. Each polyphase output reaches its load through a
series capacitor with a 5-bit bank, so the I/Q error can be trimmed either way, and a quadrature detector
tells the calibration logic which way to go.

This is release 0.2 with the buffer chain's change. Every analog block is a transistor schematic, the
loop locks on transistors at every corner, and synthesisable logic in `rtl/` starts, searches, locks and
trims it. hp_obuf takes its levels from vref_reg over a res_high_po resistor, the I and Q buffers share
their tail bias, and each has a signed 7-bit half-period trim (dtrim) on its pair, hp_ringbuf and
hp_poly give it about 3.5 times the former signal, and hp_qdet has a duty mode that tells which output
of a pair is high longer. After lock the logic trims the I pair's half period, then the Q pair's, then
the I/Q phase. A real-number model of every block in `model/` wraps that logic and gives the loop's
bandwidth, margin, lock time and supply jitter from parameters measured on the transistors. The
quadrature is judged where the ADC sees it, at the four sampling instants of I+, Q+, I- and Q-, for six
mismatch samples at every corner and frequency in CI. The drawn polyphase filter comes in release 0.3,
the modes, the logic's flow and the datasheet in release 1.0.

```
 ref ──►┌─────┐ up,dn ┌────┐ vctrl ┌────────┐ 6 phases ┌─────────┐ ckp,ckn ┌───────────┐ ip..qn ┌─────────┐ I±,Q±
   ┌───►│ PFD ├──────►│ CP ├───┬──►│ ring   ├─────────►│ ringbuf ├────────►│ polyphase ├───────►│ obuf ×2 ├──► ADC
   │ fb └──┬──┘       └────┘   │   │8 bands │          │ on vbuf │         │ 2×5b trim │        └────┬────┘
   │       │ wide             LF   └───▲────┘          └─┬──▲────┘         └─────▲─────┘             │
   │  ┌─────────┐   ckdiv (vdd)        │ vreg            │  │ vbuf          trim_i, trim_q     ┌────▼────┐
   └──┤ div 4-6 │◄─────────────────────┼─────────────────┘  │                                 │ qdet    ├──► dec
      └─────────┘        ┌──────┐  ┌───┴──────┐             │                                 └─────────┘
                         │ bias ├─►│ reg ×2   ├─────────────┘
                         └──────┘  └──────────┘
```

The blocks, their ports and levels are in `doc/blocks.rst`, and the review findings with their fixes in
`doc/design_review.rst`. Design failures met on the way, with their causes and fixes, are in
`doc/failures/`.

## Results

Every figure below comes from the CI run of this release (`.ci/run`, which calls `signoff run
signoff/hubphase.toml`, in a clean clone of commit 9f6b2f5). Its verdict was SIGNOFF FAIL, on the two
closed quadrature rows alone, which had no value (see Time); every other failing row is on the pending
list. Figures marked schematic are transistor schematics (xschem netlists with junction areas and
estimated wire loads) simulated in ngspice; figures marked model come from the real-number model on
parameters that the `model` bench measured on those schematics at the same corner. Nothing is extracted
yet. The run is named by its bench; a range covers the frequencies, divide ratios or mismatch samples of
that bench.

| figure | tt | ss_hot | ff_cold | limit | bench | source |
|---|---|---|---|---|---|---|
| lowest frequency of any band | 0.150 GHz | 0.147 GHz | 0.160 GHz | at most 0.2 GHz | osc | schematic |
| highest frequency of any band | 0.340 GHz | 0.321 GHz | 0.374 GHz | at least 0.3 GHz | osc | schematic |
| least overlap of adjacent bands | 75.2 % | 59.0 % | 83.3 % | at least 10 % | osc | schematic |
| control voltage of the lock points | 0.80 to 0.88 V | 0.78 to 0.97 V | 0.78 to 0.89 V | 0.5 to 1.1 V | osc | schematic |
| frequency pushing, worst lock point | 0.055 %/% | 0.076 %/% | 0.053 %/% | at most 0.1 %/% | supply | schematic |
| phase error at the start of the loop run | 2.87 ns | 2.84 ns | 2.88 ns | at least 2.5 ns | loop | schematic |
| peak phase error held, last 20 reference cycles | 14.7 ps | 8.8 ps | 8.7 ps | at most 50 ps | loop | schematic |
| frequency error in lock | 68.9 ppm | 44.9 ppm | 35.4 ppm | at most 100 ppm | loop | schematic |
| static phase offset (stretch) | 19.6 ps | 13.6 ps | 14.3 ps | at most 30 ps | loop | schematic |
| reference spur at I+ | -60.5 dBc | -62.2 dBc | -63.6 dBc | at most -33 dBc | loop | schematic |
| power, buffers included | 10.42 mW | | | at most 24 mW at tt | loop | schematic |
| trim range, Q side full (worse edge) | 4.53 to 4.81 deg | 3.72 to 4.49 deg (not met) | 4.31 to 4.71 deg | at least 4 deg | polyphase | schematic |
| trim range, I side full (worse edge) | -4.53 to -4.99 deg | -4.09 to -4.76 deg | -4.67 to -6.11 deg | at most -4 deg | polyphase | schematic |
| largest trim step (worse edge) | 0.210 deg | 0.199 deg | 0.263 deg | at most 0.3 deg | polyphase | schematic |
| I/Q error at code 0 (worse edge) | -1.90 to -1.58 deg | -2.33 to 0.88 deg | -1.18 to 1.55 deg | within 3 deg | polyphase | schematic |
| slope at hp_obuf's inputs, smallest | 0.177 V/ns | 0.148 V/ns (not met) | 0.155 V/ns | at least 0.15 V/ns | polyphase | schematic |
| drift after a code change | 0.025 deg (not met) | 0.014 deg | 0.017 deg | at most 0.02 deg | polyphase | schematic |
| I/Q error after trim at the four sampling instants, worse edge, six mismatch samples at each frequency | 0.22 to 1.04 deg (not met) | 0.33 to 1.16 deg (not met) | 0.17 to 0.76 deg | at most 1.0 deg | quad | schematic |
| the same before trim (reported) | 3.68 to 9.70 deg | 4.22 to 9.67 deg | 2.51 to 6.74 deg | | quad | schematic |
| I duty cycle less Q duty cycle at the kept codes | -0.066 to +0.146 % | -0.121 to +0.142 % | -0.057 to +0.093 % | within 0.15 % | quad | schematic |
| detector null with mismatch at its own pins | -0.351 to +0.305 deg (not met) | -0.418 to +0.314 deg (not met) | -0.146 to +0.255 deg | within 0.3 deg | quad | schematic |
| duty-mode null with mismatch at its own pins | -0.185 to +0.409 deg (not met) | -0.314 to +0.428 deg (not met) | -0.123 to +0.252 deg (not met) | within 0.1 deg | quad | schematic |
| I/Q search from reset on the transistors against the bench's result, nominal, 0.25 GHz | 1 code (12 against 13) | | | at most 1 code | quad_closed, `signoff sim` at 535dc33 | schematic |
| I pair's half-period search from reset on the transistors against the bench's result | 1 code (-1 against 0) | | | at most 1 code | quad_closed_half, `signoff sim` at 535dc33 | schematic |
| half-period trim step and reach at 0.3 GHz | 0.223 deg, 24.4 deg | 0.223 deg, 28.0 deg | 0.187 deg, 21.6 deg | at most 0.3 deg, at least 14 deg | obuf | schematic |
| output buffer power per instance | 2.85 mW | | | at most 3 mW | ripple | schematic |
| ring buffer to output edge error, 10 mV of 20 MHz | 2.13 ps (not met) | 4.99 ps (not met) | 1.36 ps | at most 2 ps | ripple | schematic |
| loop bandwidth | 2.01 to 2.34 MHz | 1.50 to 1.72 MHz | 2.27 to 2.52 MHz | 1.4 to 2.6 MHz | model | model |
| phase margin | 61.0 to 62.5 deg | 63.3 to 64.3 deg | 59.8 to 60.6 deg | at least 50 deg | model | model |
| jitter for 10 mV of 20 MHz on vdd | 5.8 to 8.0 ps | 7.3 to 9.1 ps (stretch 8 ps not met) | 5.5 to 8.4 ps (stretch 8 ps not met) | at most 12 ps pp | model | model |
| lock time after band search, all six searches | 10.66 to 11.48 us | 10.76 to 12.02 us | 10.62 to 11.14 us | at most 15 us | model | model |
| random jitter, 10 kHz to 25 MHz, worst N | 6.14 ps | not estimated (not met) | 5.50 ps | at most 10 ps rms | model | estimate |
| model against transistors, 1 ns phase step | 18.2 % | 7.7 % | 10.0 % | at most 20 % | compare | model and schematic |
| regulator rejection, worst to 20 MHz | 32.6 dB | 31.9 dB | 31.9 dB | at least 30 dB | reg | schematic |
| logic bench: failures, checks run | 0, 141 | | | 0, at least 20 | logic | model |
| reset test: unknown outputs, bits checked | 0, 52 | | | 0, at least 16 | reset | RTL |

The quad bench judges the I/Q error at the four sampling instants: for one edge direction, the largest
deviation from 90 deg of the spacings I+ to Q+, Q+ to I-, I- to Q- and Q- to I+, the worse direction
judged (`doc/quad.rst`). For each mismatch sample it reads the instants and the detector's levels at a
few trim codes on the transistors, finds the comparator's trip in each mode and swap state, runs the
product's three searches (the I pair's half period, the Q pair's, then the I/Q phase) in Icarus against
the thresholds, and reads the kept codes. 52 of the 54 samples meet 1.0 deg and no search clamps; on
the former chain every sample missed, by up to 32 deg. The two misses (1.16 and 1.04 deg) are a delay of
one output of the Q pair on both edges, about 0.8 deg, which the duty mode cannot see (DR39 in
`doc/design_review.rst`); a duty mode that senses the rising-edge spacing is the next attempt. The I and
Q buffers now share their tail bias: with a reference each, one sample's buffers ran 3 % apart and its
pair means sat -11 deg apart, beyond the banks' reach (DR38). The detector's nulls with mismatch miss
in 5 (I/Q) and 42 (duty mode) of the 54 samples. Random jitter is an estimate from the noise budget
(`doc/noise.rst`): at ss_hot, N = 6, the budget's own check of the ring's gain fails, so that corner has
none. Every miss stands in `signoff/pending` with its best figure and attempts, and CI prints that list.
Every project row with its figure is in the run's `spec/table.md`.

Outside CI, the reference-loss run (`make refloss`, ff_cold, schematic, with the real logic through
d_cosim) drops `locked` 413 ns after the last reference edge, keeps at least 37 output edges in every
100 ns of the 2 us gap, and locks again 4.54 us after the reference returns with the trim unchanged
(`doc/loop.rst`, run on the former buffer chain). The crossings of the ranges are in
`doc/crossings.rst`, rerun on the new chain for its benches.

The two plots below are `make doc-plots` at commit 695149d (the loop and osc benches at tt, schematic),
and the phase noise by source in `doc/noise.rst` is the noise budget at tt, N = 4, in the CI run of
commit 0983426 on the former chain (estimate, model).

![lock transient at tt](doc/plots/lock_transient_tt.png)
![tuning curves at tt](doc/plots/tuning_curves_tt.png)

## Time

Time of each bench in the CI run of commit 9f6b2f5 on 8 cores (`bench/run_times.py`, which reads the
time each run printed of itself: ngspice's own time for a deck, the CPU of the script and its simulators
for a command bench), and the whole run:

| bench | runs | minutes |
|---|---|---|
| quad | 54 | 192.1 |
| loop | 3 | 51.4 |
| compare | 3 | 37.9 |
| qdet | 9 | 35.3 |
| polyphase | 9 | 33.4 |
| model | 3 | 23.2 |
| osc | 3 | 8.3 |
| obuf | 12 | 8.2 |
| ripple | 3 | 7.8 |
| div | 4 | 7.4 |
| supply | 3 | 5.5 |
| pfd | 3 | 5.1 |
| cp, logic, reg, loop_behavioural, reset | 13 | 2.4 |
| quad_closed, quad_closed_half | 2 | no time printed (about 19 and 27 minutes of wall time each) |
| all benches, faults and the closed runs not counted | | 417.8 |
| the whole `.ci/run`, faults included | | 500 CPU-minutes, 85 minutes of wall time |

The run is within the 90 minutes of wall time on 8 cores, with 5 to spare, and two and a half times the
aim of 200 CPU-minutes, so a 2-core machine would need over four hours, past CI's 120 minutes. The
same commit's figures read 150.7 CPU-minutes for quad in the run of 2372c4f an hour earlier (77 minutes
of wall time, 434 CPU-minutes in all), so the machine's speed moved the totals by about a fifth. The
quad bench sets it: 54 samples at 2.3 to 3.5 CPU-minutes each (three searches, about 120 periods of the
chain, hp_qdet's reads and about 35 trip runs a sample). The two closed searches are single runs that
start late, because signoff starts the runs in the order of the rows and the locked rows come first;
with the trip runs of the 54 samples they set the wall time. In this run both stopped after their
searches had ended, on the reading of the kept code's figures (a window of one period held one rising
edge), so they printed no time and their rows had no value; commit 535dc33 mends the reading, and the
two benches were rerun after it with `signoff sim` (20.2 and 27.7 CPU-minutes, both rows met; not a
whole CI run). The reference-loss run (56 CPU-minutes) is
kept out of CI.

## Use

From a fresh machine with the tools below, in a clone of this repository:

```
make            # installs the Python packages it needs, netlists every cell, runs the loop and the osc bench at tt, plots both in build/plots/
make doc-plots  # the same runs, with the plots written over the committed ones in doc/plots/
make test       # the unit tests, then signoff run on every configuration in signoff/
```

Everything that `make` writes goes under `build/`, so the work tree stays clean. In a fresh clone of
commit d5ab795 on a shared 8-core machine, `make` took 9 minutes 23 seconds of wall time on one core:
netlists, the loop at tt (7.4 CPU-minutes) and the osc bench at tt (about 2), then the two plots, and
`git status` was clean afterwards.

`make loop CORNER=ss_hot` runs the loop at another corner, and `make quad CORNER=tt` runs the I pair's
half-period search and the I/Q search from reset, each closed on the transistors, for the 18 samples of
one corner (outside CI). `make model-params` runs the model bench at tt and rewrites `model/params/tt.txt`,
the parameters that the logic bench runs on, which is committed with the cells it was measured on (the
committed file was measured at commit efbdc52, on this release's cells). `.ci/run` is what CI runs: it installs what is missing and calls `make test`.

The project needs these tools: `signoff`, the sign-off command (the project's sign-off, of which only
`SIGNOFF PASS` on its last line is signed off; `SIGNOFF OPEN` means that everything still failing is on
the pending list), ngspice, xschem, Icarus Verilog, the SKY130 PDK under `$PDK_ROOT`, GNU make and
Python 3 with NumPy. The plots need matplotlib, which `make` installs.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | the leaf cells, xschem schematics |
| spice/ | the level above, `hubphase_analog.spice` |
| rtl/ | the logic, synthesisable SystemVerilog (`doc/logic.rst`) |
| model/ | the real-number model of every block, its testbenches, its starting parameters and those measured at tt (generated by `make model-params`), and the noise budget (`doc/model.rst`, `doc/noise.rst`) |
| bench/ | ngspice testbenches and bench scripts, the logic and reset benches, with the scripts that compute their figures |
| measure/ | the measurement code those scripts use (edges, lock figures, spectra, bands, I/Q, TIE, steps, noise) |
| spicerun/ | what the bench scripts share: ngspice's start-up file, the corner from signoff's environment and CPU time |
| signoff/ | the sign-off configuration, the locked limits, the pending list, and the closed quadrature sweep's and reference-loss run's configurations in `sweeps/` |
| tests/ | unit tests of the measurement code, their cases, and the planted faults |
| doc/ | block notes, the design review, the crossings run, failure notes and plots |
