hubphase loop with behavioural PFD, pump, oscillator and divider around the real loop filter
* The development loop: hp_lf is the only cell. The phase detector is XSPICE logic, the pump a
* controlled current, the oscillator a phase integrator in cycles, and the divider reads that phase.

.param fref=50e6 ndiv=5 icp=50e-6
.param f0=250e6 kvco=120e6 v0=0.83
.param tstart=0.4n phase0=-0.8

* supply
vdd vdd 0 {vdd}

* reference: 100 ps edges through 1 kOhm, as the pad would give
vrefsrc refsrc 0 pulse(0 {vdd} {tstart} 100p 100p {0.5/fref-100p} {1/fref})
rref refsrc ref 1k
cref ref 0 20f

* oscillator: v(phase) counts cycles, and starts 3.2 ns behind the reference
bosc 0 phase i={f0 + kvco*(v(vctrl)-v0)}
cosc phase 0 1
bout out 0 v={vdd/2*(1+tanh(8*sin(2*pi*v(phase))))}
bfb fb 0 v={vdd/2*(1+tanh(8*sin(2*pi*v(phase)/ndiv)))}

* phase detector
aref [ref fb] [dref dfb] tolog
aone one high
azero zero low
aup one dref zero rst up nup dflop
adn one dfb zero rst dn ndn dflop
arst [up dn] rst and
aout [up dn] [vup vdn] toana
.model tolog adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p)
.model toana dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)
.model dflop d_dff(clk_delay=150p set_delay=150p reset_delay=150p rise_delay=10p fall_delay=10p)
.model and d_and(rise_delay=150p fall_delay=150p)
.model high d_pullup
.model low d_pulldown

* pump
bcp 0 vctrl i={icp*(v(vup)-v(vdn))/vdd}

* loop filter
xlf vctrl 0 hp_lf

.ic v(phase)={phase0} v(vctrl)={v0}
.tran 20p {120/fref}

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata loop.dat v(ref) v(fb) v(out) v(vctrl)
* the run's own time, read by bench/run_times.py for the bench time table
rusage totalcputime
.endc
