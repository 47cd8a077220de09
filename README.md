# hubphase

hubphase is a four-phase sampling-clock PLL for a four-way time-interleaved 8-bit ADC, on SKY130. It
locks a differential current-starved ring at 0.2, 0.25 or 0.3 GHz to a 50 MHz reference (N = 4, 5, 6).
An RC polyphase filter splits the ring into differential I and Q, and two buffers turn them into the
four CMOS phases I+, Q+, I- and Q- at 90 degree steps. Each polyphase output reaches its load through a
series capacitor with a 6-bit bank, so the I/Q error can be trimmed either way, and a quadrature detector
tells the calibration logic which way to go.

This is release 0.3, with the polyphase filter drawn. Every analog block is a transistor schematic, the
loop locks on transistors at every corner, and synthesisable logic in `rtl/` starts, searches, locks and
trims it. hp_obuf takes its levels from vref_reg over a res_high_po resistor, the I and Q buffers share
their tail bias, and each has a signed 7-bit half-period trim (dtrim) on its pair, hp_ringbuf and
hp_poly give it about 3.5 times the former signal, and hp_qdet has a duty mode that tells which output
of a pair is high longer. After lock the logic trims the I pair's half period, then the Q pair's, then
the I/Q phase. A real-number model of every block in `model/` wraps that logic and gives the loop's
bandwidth, margin, lock time and supply jitter from parameters measured on the transistors. The
quadrature is judged where the ADC sees it, at the four sampling instants of I+, Q+, I- and Q-, for six
mismatch samples at every corner and frequency in CI. The polyphase filter is drawn in Magic, and every bench that instantiates it simulates its extraction. The modes, the logic's
flow and the datasheet come in release 1.0.

| part | schematic | layout | DRC | LVS | extraction | corner runs |
|---|---|---|---|---|---|---|
| hp_poly | xschem | `layout/hp_poly.tcl` (Magic) | clean | matched | capacitance, in every bench | tt, ss_hot, ff_cold |
| every other cell | xschem | not drawn | | | | tt, ss_hot, ff_cold |
| logic | SystemVerilog | OpenROAD flow not built | | | | Icarus, on the model |

```
 ref ──►┌─────┐ up,dn ┌────┐ vctrl ┌────────┐ 6 phases ┌─────────┐ ckp,ckn ┌───────────┐ ip..qn ┌─────────┐ I±,Q±
   ┌───►│ PFD ├──────►│ CP ├───┬──►│ ring   ├─────────►│ ringbuf ├────────►│ polyphase ├───────►│ obuf ×2 ├──► ADC
   │ fb └──┬──┘       └────┘   │   │8 bands │          │ on vbuf │         │ 2×6b trim │        └────┬────┘
   │       │ wide             LF   └───▲────┘          └─┬──▲────┘         └─────▲─────┘             │
   │  ┌─────────┐   ckdiv (vdd)        │ vreg            │  │ vbuf          trim_i, trim_q     ┌────▼────┐
   └──┤ div 4-6 │◄─────────────────────┼─────────────────┘  │                                 │ qdet    ├──► dec
      └─────────┘        ┌──────┐  ┌───┴──────┐             │                                 └─────────┘
                         │ bias ├─►│ reg ×2   ├─────────────┘
                         └──────┘  └──────────┘
```

The blocks, their ports and levels are in `doc/blocks.rst`, the drawn polyphase in `doc/layout.rst`,
and the review findings with their fixes in `doc/design_review.rst`. Design failures met on the way, with their causes and fixes, are in
`doc/failures/`.

## Results

Every figure below comes from the CI run of this release (`.ci/run`, which calls `signoff run` on
`signoff/hp_poly.toml` and `signoff/hubphase.toml`, in a clean clone of commit 202db29). Both configurations ended SIGNOFF OPEN: every failing row is on the pending list.
Figures marked schematic are transistor schematics (xschem netlists with junction areas) simulated in
ngspice, with hp_poly's capacitance-only extraction in every bench that instantiates it (the polyphase,
quad, ripple, loop, model and compare benches); figures marked model come from the real-number model on
parameters that the `model` bench measured on those netlists at the same corner. The run is named by its
bench; a range covers the frequencies, divide ratios or mismatch samples of that bench.

| figure | tt | ss_hot | ff_cold | limit | bench | source |
|---|---|---|---|---|---|---|
| lowest frequency of any band | 0.150 GHz | 0.147 GHz | 0.160 GHz | at most 0.2 GHz | osc | schematic |
| highest frequency of any band | 0.340 GHz | 0.321 GHz | 0.374 GHz | at least 0.3 GHz | osc | schematic |
| least overlap of adjacent bands | 75.2 % | 59.0 % | 83.3 % | at least 10 % | osc | schematic |
| control voltage of the lock points | 0.80 to 0.88 V | 0.78 to 0.97 V | 0.78 to 0.89 V | 0.5 to 1.1 V | osc | schematic |
| frequency pushing, worst lock point | 0.055 %/% | 0.075 %/% | 0.053 %/% | at most 0.1 %/% | supply | schematic |
| pump current at vctrl 0.85 V, UP and DN | 54.6, 54.9 uA | 55.2, 55.0 uA | 55.5, 56.2 uA | 47 to 63 uA | cp | schematic |
| phase error at the start of the loop run | 2.87 ns | 2.84 ns | 2.87 ns | at least 2.5 ns | loop | schematic, hp_poly extracted |
| peak phase error held, last 20 reference cycles | 13.0 ps | 7.0 ps | 1.6 ps | at most 50 ps | loop | schematic, hp_poly extracted |
| frequency error in lock | 68.4 ppm | 44.3 ppm | 3.8 ppm | at most 100 ppm | loop | schematic, hp_poly extracted |
| static phase offset (stretch) | 19.6 ps | 13.7 ps | 17.8 ps | at most 30 ps | loop | schematic, hp_poly extracted |
| reference spur at I+ | -60.6 dBc | -62.3 dBc | -66.5 dBc | at most -33 dBc | loop | schematic, hp_poly extracted |
| power, buffers included | 10.42 mW | | | at most 24 mW at tt | loop | schematic, hp_poly extracted |
| trim range, Q side full (worse edge) | 4.61 to 4.71 deg | 3.57 to 4.48 deg (not met) | 4.44 to 4.75 deg | at least 4 deg | polyphase | schematic, hp_poly extracted |
| trim range, I side full (worse edge) | -4.26 to -4.82 deg | -3.89 to -4.45 deg (not met) | -4.75 to -5.44 deg | at most -4 deg | polyphase | schematic, hp_poly extracted |
| largest trim step (worse edge) | 0.202 deg | 0.187 deg | 0.245 deg | at most 0.3 deg | polyphase | schematic, hp_poly extracted |
| I/Q error at code 0 (worse edge) | -2.04 to -1.10 deg | -2.12 to 0.79 deg | -1.27 to -0.17 deg | within 3 deg | polyphase | schematic, hp_poly extracted |
| slope at hp_obuf's inputs, smallest | 0.160 V/ns | 0.136 V/ns (not met) | 0.169 V/ns | at least 0.15 V/ns | polyphase | schematic, hp_poly extracted |
| drift after a code change | 0.039 deg (not met) | 0.025 deg (not met) | 0.046 deg (not met) | at most 0.02 deg | polyphase | schematic, hp_poly extracted |
| trim reach of the drawn block alone, the smaller side | 2.12 to 3.11 deg (not met) | 2.00 to 3.52 deg (not met) | 1.48 to 3.64 deg (not met) | at least 4 deg | poly (hp_poly configuration) | extracted |
| I/Q error after trim at the four sampling instants, worse edge, six mismatch samples at each frequency | 0.08 to 0.96 deg | 0.15 to 1.37 deg (not met) | 0.14 to 0.60 deg | at most 1.0 deg | quad | schematic, hp_poly extracted |
| the same before trim (reported) | 3.58 to 12.42 deg | 2.82 to 12.69 deg | 2.46 to 10.61 deg | | quad | schematic, hp_poly extracted |
| I duty cycle less Q duty cycle at the kept codes | -0.141 to +0.225 % (not met) | -0.197 to +0.301 % (not met) | -0.117 to +0.141 % | within 0.15 % | quad | schematic, hp_poly extracted |
| detector null with mismatch at its own pins | -0.339 to +0.393 deg (not met, one sample with no figure) | -0.342 to +0.519 deg (not met) | -0.139 to +0.368 deg (not met) | within 0.3 deg | quad | schematic, hp_poly extracted |
| duty-mode null with mismatch at its own pins | -0.190 to +0.458 deg (not met) | -0.381 to +0.320 deg (not met) | -0.160 to +0.197 deg (not met) | within 0.1 deg | quad | schematic, hp_poly extracted |
| I/Q search from reset on the transistors against the bench's result, nominal, 0.25 GHz | 1 code (13 against 12) | | | at most 1 code | quad_closed | schematic, hp_poly extracted |
| I pair's half-period search from reset on the transistors against the bench's result | 1 code (-1 against 0) | | | at most 1 code | quad_closed_half | schematic, hp_poly extracted |
| half-period trim step and reach at 0.3 GHz | 0.223 deg, 24.4 deg | 0.223 deg, 28.0 deg | 0.187 deg, 21.6 deg | at most 0.3 deg, at least 14 deg | obuf | schematic |
| output buffer power per instance | 2.85 mW | | | at most 3 mW | ripple | schematic, hp_poly extracted |
| ring buffer to output edge error, 10 mV of 20 MHz | 2.14 ps (not met) | 5.14 ps (not met) | 1.35 ps | at most 2 ps | ripple | schematic, hp_poly extracted |
| loop bandwidth | 2.01 to 2.30 MHz | 1.50 to 1.72 MHz | 2.27 to 2.53 MHz | 1.4 to 2.6 MHz | model | model |
| phase margin | 61.2 to 62.5 deg | 63.3 to 64.3 deg | 59.8 to 60.6 deg | at least 50 deg | model | model |
| jitter for 10 mV of 20 MHz on vdd | 5.8 to 8.0 ps | 7.5 to 9.1 ps (stretch 8 ps not met) | 5.6 to 8.5 ps (stretch 8 ps not met) | at most 12 ps pp | model | model |
| lock time after band search, all six searches | 10.66 to 11.48 us | 10.74 to 12.02 us | 10.62 to 11.26 us | at most 15 us | model | model |
| random jitter, 10 kHz to 25 MHz, worst N | 6.15 ps | not estimated (not met) | 5.52 ps | at most 10 ps rms | model | estimate |
| model against transistors, 1 ns phase step | 22.7 % (not met) | 7.7 % | 9.5 % | at most 20 % | compare | model and schematic, hp_poly extracted |
| regulator rejection, worst to 20 MHz | 32.6 dB | 31.9 dB | 31.9 dB | at least 30 dB | reg | schematic |
| logic bench: failures, checks run | 0, 141 | | | 0, at least 20 | logic | model |
| reset test: unknown outputs, bits checked | 0, 52 | | | 0, at least 16 | reset | RTL |

The quad bench judges the I/Q error at the four sampling instants: for one edge direction, the largest
deviation from 90 deg of the spacings I+ to Q+, Q+ to I-, I- to Q- and Q- to I+, the worse direction
judged (`doc/quad.rst`). For each mismatch sample it reads the instants and the detector's levels at a
few trim codes on the transistors, finds the comparator's trip in each mode and swap state, runs the
product's three searches (the I pair's half period, the Q pair's, then the I/Q phase) in Icarus against
the thresholds, and reads the kept codes. 52 of the 54 samples meet 1.0 deg. The two misses are at
ss_hot: 1.37 deg at 0.3 GHz, sample 4, and 1.10 deg at 0.2 GHz, sample 3. Neither search clamped
there. The kept codes sit where the detector's own null with mismatch puts them (+0.52 deg for sample 4
at 0.3 GHz), and the four instants add the pair's duty error to that (the detector's null, DR44).
Two I/Q searches clamp at code +31 at tt, 0.25 and 0.3 GHz, sample 4, and still meet at 0.49 and
0.54 deg. On the schematic, in the CI run of commit 2372c4f, 52 of 54 met and no search clamped, and
the two misses there (1.16 and 1.04 deg) were a delay of one output of the Q pair on both edges, which
the duty mode cannot see (DR39 in `doc/design_review.rst`). The detector's nulls with mismatch miss in 7 (I/Q, and one more has no figure) and 33 (duty mode)
of the samples, and the duty difference in 15.

The drawn hp_poly is 31,947 um² and its extraction holds 1,078 fF of wiring capacitance (signoff run of
the hp_poly configuration in the same CI run, layout of commit 619aa1d). Each polyphase output carries
9.9 to 10.2 fF of wiring against the 5 fF that the schematic estimated, and the bank's bit lines are
gone (DR40, DR41). The extracted block misses trim_up and trim_down at ss_hot (3.57 and -3.89 deg),
and the slope, the drift and the duty difference with it (`doc/layout.rst` has the rows of the
schematic and of the extracted block side by side, and the failure notes on the layout's loads and bank
weights the attempts). The drawn block alone misses its trim margin at every point, as the schematic
does in the same bench, because the polyphase's own error at code 0 takes its share of the reach. The
model's settling on the phase step is five reference cycles longer than the transistors' at tt (540
against 440 ns), which takes the model against transistors figure over 20 % there. Random jitter is an
estimate from the noise budget (`doc/noise.rst`): at ss_hot, N = 6, the budget's own check of the
ring's gain fails, so that corner has none. Every miss stands in `signoff/pending` with its best figure
and attempts, and CI prints that list. Every project row with its figure is in the run's `spec/table.md`.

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

Time of each bench in the CI run of commit 202db29 on 8 cores (`bench/run_times.py`, which reads the
time each run printed of itself: ngspice's own time for a deck, the CPU of the script and its simulators
for a command bench), and the whole run:

| bench | runs | minutes |
|---|---|---|
| compare | 3 | 36.5 |
| cp | 3 | 1.6 |
| div | 4 | 10.2 |
| logic | 1 | 1.0 |
| loop | 3 | 57.7 |
| loop_behavioural | 3 | 0.1 |
| model | 3 | 24.1 |
| obuf | 12 | 13.8 |
| osc | 3 | 8.2 |
| pfd | 3 | 7.5 |
| polyphase | 9 | 33.1 |
| qdet | 9 | 49.7 |
| quad | 54 | 162.8 |
| quad_closed | 1 | 27.8 |
| quad_closed_half | 1 | 35.8 |
| reg | 5 | 0.3 |
| reset | 1 | 0.0 |
| ripple | 3 | 14.7 |
| supply | 3 | 5.9 |
| all benches, the closed runs included, faults not counted | | 490.7 |
| the whole `.ci/run`, both configurations and faults included | | 479 CPU-minutes, 87 minutes of wall time |

The hp_poly configuration (DRC, LVS, extraction, its fault and the poly and poly_ac benches, 1.2
CPU-minutes) ran first.

This run shared the machine with single-corner simulations of the next change (a load average of
about 10 on 8 cores), which stretched its wall time and, through the shared cores, each bench's time.
The CI run of commit 3067c8d, whose tree differs from this one in documents only, had the machine to
itself and took 72 minutes of wall time and 442 CPU-minutes. Either run is within the 90 minutes on
8 cores, and 2.2 to 2.4 times the aim of 200 CPU-minutes, so a 2-core machine would need close to four
hours, past CI's 120 minutes. The quad bench sets it: 54 samples at about 3 CPU-minutes each (three
searches, about 120 periods of the chain, hp_qdet's reads and six trips of 5 to 10 short runs a
sample). The samples are fixed by the specification's six mismatch samples at three corners and three
frequencies. The two closed searches are single runs of 28 and 36 CPU-minutes that start late, because
signoff starts the runs in the order of the rows and the locked rows come first. The reference-loss run
(56 CPU-minutes) is kept out of CI.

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
committed file was measured at commit efbdc52, on this release's cells). `make layout` draws hp_poly into `build/layout/hp_poly.gds`, and `make layout-plot` redraws its
committed picture. `.ci/run` is what CI runs: it installs what is missing and calls `make test`.

The project needs these tools: `signoff`, the sign-off command (the project's sign-off, of which only
`SIGNOFF PASS` on its last line is signed off; `SIGNOFF OPEN` means that everything still failing is on
the pending list), ngspice, xschem, Icarus Verilog, the SKY130 PDK under `$PDK_ROOT`, GNU make and
Python 3 with NumPy, Magic (the layout) and KLayout's Python module (the layout's picture). The plots
need matplotlib, which `make` installs.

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
| layout/ | the Magic script that draws hp_poly (`make layout`, `doc/layout.rst`) |
| tests/ | unit tests of the measurement code, their cases, and the planted faults |
| doc/ | block notes, the design review, the crossings run, failure notes and plots |
