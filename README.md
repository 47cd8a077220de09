# hubphase

hubphase is a four-phase sampling-clock PLL for a four-way time-interleaved 8-bit ADC, on SKY130. It
locks a differential current-starved ring at 0.2, 0.25 or 0.3 GHz to a 50 MHz reference (N = 4, 5, 6).
An RC polyphase filter splits the ring into differential I and Q, and two buffers turn them into the
four CMOS phases I+, Q+, I- and Q- at 90 degree steps. Each polyphase output reaches its load through a
series capacitor with a 5-bit bank, so the I/Q error can be trimmed either way, and a quadrature detector
tells the calibration logic which way to go.

This is release 0.2. Every analog block is a transistor schematic, the loop locks on transistors at every
corner, and synthesisable logic in `rtl/` starts, searches, locks and trims it. A real-number model of
every block in `model/` wraps that logic and gives the loop's bandwidth, margin, lock time and supply
jitter from parameters measured on the transistors at each corner. The drawn polyphase filter comes in
release 0.3, the modes, the logic's flow and the datasheet in release 1.0.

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
signoff/hubphase.toml`, in a clean clone of commit d1f66f9). Figures marked schematic are transistor schematics (xschem netlists with junction areas and
estimated wire loads) simulated in ngspice; figures marked model come from the real-number model on
parameters that the `model` bench measured on those schematics at the same corner. Nothing is extracted
yet. The run is named by its bench; a range covers the frequencies or divide ratios of that bench.

| figure | tt | ss_hot | ff_cold | limit | bench | source |
|---|---|---|---|---|---|---|
| lowest frequency of any band | 0.153 GHz | 0.151 GHz | 0.163 GHz | at most 0.2 GHz | osc | schematic |
| highest frequency of any band | 0.352 GHz | 0.335 GHz | 0.384 GHz | at least 0.3 GHz | osc | schematic |
| least overlap of adjacent bands | 75.3 % | 59.3 % | 83.3 % | at least 10 % | osc | schematic |
| control voltage of the lock points | 0.76 to 0.90 V | 0.82 to 0.89 V | 0.77 to 0.91 V | 0.5 to 1.1 V | osc | schematic |
| frequency pushing, worst lock point | 0.054 %/% | 0.074 %/% | 0.051 %/% | at most 0.1 %/% | supply | schematic |
| phase error at the start of the loop run | 2.86 ns | 2.85 ns | 2.87 ns | at least 2.5 ns | loop | schematic |
| peak phase error held, last 20 reference cycles | 0.7 ps | 8.7 ps | 6.5 ps | at most 50 ps | loop | schematic |
| frequency error in lock | 6.4 ppm | 39.7 ppm | 2.0 ppm | at most 100 ppm | loop | schematic |
| static phase offset (stretch) | 14.5 ps | 5.3 ps | 14.6 ps | at most 30 ps | loop | schematic |
| reference spur at I+ | -65.2 dBc | -63.2 dBc | -66.7 dBc | at most -33 dBc | loop | schematic |
| power, buffers included | 9.42 mW | | | at most 24 mW at tt | loop | schematic |
| trim range, Q side full (worse edge) | 5.16 to 5.84 deg | 5.59 to 5.68 deg | 4.52 to 5.42 deg | at least 4 deg | polyphase | schematic |
| trim range, I side full (worse edge) | -5.26 to -5.82 deg | -5.64 to -6.04 deg | -5.05 to -5.52 deg | at most -4 deg | polyphase | schematic |
| largest trim step (worse edge) | 0.225 deg | 0.228 deg | 0.216 deg | at most 0.3 deg | polyphase | schematic |
| I/Q error at code 0 (worse edge) | -0.99 to 0.12 deg | -0.65 to 0.82 deg | -0.95 to 0.66 deg | within 3 deg | polyphase | schematic |
| I/Q error after trim, with mismatch | not run in CI | not run in CI | not run in CI | at most 1.0 deg | quad sweep | schematic |
| loop bandwidth | 1.82 to 2.07 MHz | 1.47 to 1.72 MHz | 2.21 to 2.42 MHz | 1.4 to 2.6 MHz | model | model |
| phase margin | 61.4 to 62.4 deg | 62.4 to 63.7 deg | 59.7 to 60.4 deg | at least 50 deg | model | model |
| jitter for 10 mV of 20 MHz on vdd | 3.6 to 4.7 ps | 6.6 to 6.8 ps | 5.4 to 7.1 ps | at most 12 ps pp | model | model |
| lock time after band search | 3.86 to 4.18 us | 3.94 to 5.32 us | 3.82 to 4.16 us | at most 15 us | model | model |
| random jitter, 10 kHz to 25 MHz | 8.37 to 8.64 ps | 9.59 to 10.14 ps, N = 6 not estimated (not met) | 7.14 to 8.61 ps | at most 10 ps rms | model | estimate |
| model against transistors, 1 ns phase step | 12.5 % | 11.1 % | 8.3 % | at most 20 % | compare | model and schematic |
| regulator rejection, worst to 20 MHz | 32.6 dB | 31.9 dB | 31.9 dB | at least 30 dB | reg | schematic |
| detector null with mismatch, six samples at 0.25 GHz | -0.33 deg (not met) | | | within 0.3 deg | qdet | schematic |
| ring buffer to output edge error, 10 mV of 20 MHz | 4.16 ps (not met) | 5.27 ps (not met) | 2.71 ps (not met) | at most 2 ps | ripple | schematic |
| logic bench: failures, checks run | 0, 103 | | | 0, at least 20 | logic | model |
| reset test: unknown outputs, bits checked | 0, 34 | | | 0, at least 16 | reset | RTL |

The I/Q error after trim needs the quad bench with the product's SAR at six mismatch samples for every
corner and frequency. A sample costs about 15 CPU-minutes on the schematic, so the sweep (about 14
CPU-hours) is `make quad`, outside CI, and its one run so far (0.375 deg at tt, 0.25 GHz, no mismatch, on
release 0.1's buffers) is in `doc/quad.rst`. Random jitter is an estimate from the noise budget
(`doc/noise.rst`): it misses at ss_hot, N = 4, and at ss_hot, N = 6, the budget's own check of the ring's
gain fails, so that point has none. Every miss
stands in `signoff/pending` with its best figure and attempts, and CI prints that list. Every project row
with its figure is in the run's `spec/table.md`.

The lock transient is the loop bench at tt on the final cells (`signoff sim signoff/hubphase.toml loop`,
schematic, the same figures as the CI run), and the phase noise by source in `doc/noise.rst` the noise
budget at tt, N = 4 (estimate, model).

![lock transient at tt](doc/plots/lock_transient_tt.png)
![tuning curves at tt](doc/plots/tuning_curves_tt.png)

## Time

Time of each bench in the CI run of this release on 8 cores (`bench/run_times.py`, which reads the time
each run printed of itself: ngspice's own time for a deck, the CPU of the script and its simulators for a
command bench), and the whole run:

| bench | runs | minutes |
|---|---|---|
| loop | 3 | 48.9 |
| compare | 3 | 40.8 |
| qdet | 15 | 38.3 |
| polyphase | 9 | 28.3 |
| model | 3 | 16.9 |
| osc | 3 | 10.2 |
| supply | 3 | 7.5 |
| ripple | 3 | 6.9 |
| div | 4 | 6.5 |
| pfd | 3 | 6.1 |
| obuf, cp, logic, reg, loop_behavioural, reset | 22 | 3.0 |
| all benches, faults not counted | | 213.4 |
| the whole `.ci/run`, faults included | | 229 CPU-minutes, 37 minutes of wall time |

The run is within the 90 minutes of wall time on 8 cores, and about 15 % over the aim of 200
CPU-minutes, so a 2-core machine would need about 115 minutes, close to CI's 120. The whole-deck
transistor runs set it: a loop run at one corner costs 15 to 18 CPU-minutes with seven other runs on the
machine, and a compare run 12 to 15. The quad sweep is kept out of CI (about 15 CPU-minutes a sample).

## Use

From a fresh machine with the tools below, in a clone of this repository:

```
make          # installs the Python packages it needs, netlists every cell, runs the loop at tt and plots it
make test     # the unit tests, then signoff run on every configuration in signoff/
```

`make loop CORNER=ss_hot` runs the loop at another corner, and `make quad CORNER=tt` the quadrature sweep
at one corner. `.ci/run` is what CI runs: it installs what is missing and calls `make test`.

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
| model/ | the real-number model of every block, its testbenches and nominal parameters, and the noise budget (`doc/model.rst`, `doc/noise.rst`) |
| bench/ | ngspice testbenches and bench scripts, the logic and reset benches, with the scripts that compute their figures |
| measure/ | the measurement code those scripts use (edges, lock figures, spectra, bands, I/Q, TIE, steps, noise) |
| spicerun/ | what the bench scripts share: ngspice's start-up file, the corner from signoff's environment and CPU time |
| signoff/ | the sign-off configuration, the locked limits, the pending list, and the quadrature sweep's configuration in `sweeps/` |
| tests/ | unit tests of the measurement code, their cases, and the planted faults |
| doc/ | block notes, the design review, the crossings run, failure notes and plots |
