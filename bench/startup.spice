hubphase cold start: bias, both regulators and the ring from a supply ramp, loaded as in the top level

* The ring's speed at band 4 with the loop held (vctrl at vmid), from vdd ramped 0 to its corner value
* in 10 ns with no initial condition, so vreg's load is the ring itself and every node starts unpowered.
* A second run starts from the operating point at the corner's supply, the ring kicked apart, for the
* settled speed. bench/post_startup.py reads the written waves: when both ok flags rise, and the ring's
* speed in the first band count that the sequencer makes after them against its settled speed.
.param v0=0 kick=0

* supply
vsup vdd 0 pwl(0 {v0} 10n {vdd})
vpd pd 0 0
vlow low 0 0
vhigh high 0 pwl(0 {v0} 10n {vdd})

* bias and both regulators, as in the top level
xbias vdd 0 pd ib_cp ib_buf ib_det vref_reg vmid hp_bias
xregring vdd 0 pd vref_reg vreg vreg_ok hp_reg
xregbuf vdd 0 pd vref_reg vbuf vbuf_ok hp_reg

* ib_buf and ib_det into the diode-connected PMOS of hp_obuf and hp_qdet
xdbuf ib_buf ib_buf vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1
xddet ib_det ib_det vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1
* vref_reg's load in each hp_obuf: its filter resistor and capacitor and the gate behind them
xrvfi vfi vref_reg 0 sky130_fd_pr__res_high_po W=0.35 L=150 mult=1 m=1
xcvfi vfi 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xmvfi low vfi low 0 sky130_fd_pr__nfet_01v8 L=1 W=4
xrvfq vfq vref_reg 0 sky130_fd_pr__res_high_po W=0.35 L=150 mult=1 m=1
xcvfq vfq 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
xmvfq low vfq low 0 sky130_fd_pr__nfet_01v8 L=1 W=4

* the loop held, as in WAIT_SUPPLY and BAND: no pump pulse, the hold switch ties vctrl to vmid
xcp vdd 0 pd ib_cp low low high vmid vctrl hp_cp
xlf vctrl 0 hp_lf

* ring at band 4 (100), the band that band search counts first
xring vreg 0 pd vctrl high low low o1p o1n o2p o2n o3p o3n hp_ring
* 100 fC into one output to start the settled run, nothing in the cold start
ikick 0 o1p pulse(0 {kick} 1n 0.1n 0.1n 1n 1)

* the ring's load: hp_ringbuf's input inverter on each output, device for device, on vbuf
xlp1 s1 o1p vbuf vbuf sky130_fd_pr__pfet_01v8_lvt L=0.35 W=5
xln1 s1 o1p 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1
xlp2 s2 o1n vbuf vbuf sky130_fd_pr__pfet_01v8_lvt L=0.35 W=5
xln2 s2 o1n 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1
xlp3 s3 o2p vbuf vbuf sky130_fd_pr__pfet_01v8_lvt L=0.35 W=5
xln3 s3 o2p 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1
xlp4 s4 o2n vbuf vbuf sky130_fd_pr__pfet_01v8_lvt L=0.35 W=5
xln4 s4 o2n 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1
xlp5 s5 o3p vbuf vbuf sky130_fd_pr__pfet_01v8_lvt L=0.35 W=5
xln5 s5 o3p 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1
xlp6 s6 o3n vbuf vbuf sky130_fd_pr__pfet_01v8_lvt L=0.35 W=5
xln6 s6 o3n 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1
cs1 s1 0 5f
cs2 s2 0 5f
cs3 s3 0 5f
cs4 s4 0 5f
cs5 s5 0 5f
cs6 s6 0 5f
* vbuf's load: as in the reg bench, a res_high_po drawing about 2.4 mA at tt (hp_ringbuf draws 2 to 4 mA)
* and 2 pF of MIM stand in for the rest of hp_ringbuf, hp_poly and hp_div, which would take about six
* times the CPU of this deck (a 1 us run at ss_hot: 72 s with them, 11 s without)
xrload vbuf 0 0 sky130_fd_pr__res_high_po W=5.73 L=5.2
xcload vbuf 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1

.control
set wr_singlescale
set wr_vecnames
* the first count ends about 33 us after the flags (SUPPLY_SETTLE_CYCLES of 1500), and the flags rise
* by 13.3 us at ss_hot
tran 0.2n 48u
let vdiff = v(o3p) - v(o3n)
linearize vdiff v(vreg_ok) v(vbuf_ok) v(vreg) v(vbuf) v(vmid) v(vdd)
wrdata startup.dat vdiff v(vreg_ok) v(vbuf_ok) v(vreg) v(vbuf) v(vmid) v(vdd)
* settled: from the operating point with vdd at its level; the ring's start steps vreg through the
* follower's gate filter (about 1.1 us), so the speed is read over the run's last 2.56 us
let vdd_v = vecmax(v(vdd))
alterparam v0 = $&vdd_v
alterparam kick = 100u
reset
tran 0.2n 8u
let vdiff = v(o3p) - v(o3n)
linearize vdiff v(vreg) v(vmid) v(vdd)
wrdata settled.dat vdiff v(vreg) v(vmid) v(vdd)
* the run's own time, read by bench/run_times.py for the bench time table
rusage totalcputime
.endc
.end
