hubphase loop on transistors at N = 5 from preset band, codes and control voltage
* Every analog block is its cell. The run starts from an operating point with vctrl preset near its
* lock voltage and the ring's first stage forced apart. The divider leaves reset at trst and gives its
* first edge at once, the PFD is enabled after that edge, and the next feedback edge comes about 3.4 ns
* after the first reference edge.

.param fref=50e6 vstart=0.96 cycles=80
.param trst=30n ten=40n tref=47.5n

* supplies: the IP on vdd, the bench's own drivers on vdrv
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* reference: 100 ps edges through two kit inverters, as from a pad
vrefsrc refsrc 0 pulse(0 {vdd} {tref} 100p 100p {0.5/fref-100p} {1/fref})
xrefa refsrc 0 0 vdrv vdrv refb sky130_fd_sc_hd__inv_2
xrefb refb 0 0 vdrv vdrv ref sky130_fd_sc_hd__inv_2

* controls and codes through 1 kOhm: N = 5, band 6 (the one search picks for 0.25 GHz), trim code 0
vhi hi 0 {vdd}
rpd 0 pd 1k
ven ensrc 0 pwl(0 0 {ten} 0 {ten+100p} {vdd})
ren ensrc en 1k
vrst rstsrc 0 pwl(0 0 {trst} 0 {trst+100p} {vdd})
rrst rstsrc rst_n 1k
rhold 0 hold 1k
rbypass 0 bypass 1k
rn2 hi n2 1k
rn1 0 n1 1k
rn0 hi n0 1k
rb2 hi b2 1k
rb1 hi b1 1k
rb0 0 b0 1k
rti4 0 ti4 1k
rti3 0 ti3 1k
rti2 0 ti2 1k
rti1 0 ti1 1k
rti0 0 ti0 1k
rtq4 0 tq4 1k
rtq3 0 tq3 1k
rtq2 0 tq2 1k
rtq1 0 tq1 1k
rtq0 0 tq0 1k
rswap 0 swap 1k
rstrobe 0 strobe 1k

* device under test
.include ../spice/hubphase_analog.spice
xdut vdd 0 pd en rst_n hold bypass ref n2 n1 n0 b2 b1 b0 ti4 ti3 ti2 ti1 ti0 tq4 tq3 tq2 tq1 tq0
+ swap strobe i_p q_p i_n q_n fb up dn wide dec vreg_ok vbuf_ok vctrl hubphase_analog

* load: the ADC's clock inputs
cload_ip i_p 0 50f
cload_qp q_p 0 50f
cload_in i_n 0 50f
cload_qn q_n 0 50f

* preset
.ic v(vctrl)={vstart} v(xdut.o1p)=0 v(xdut.o1n)=0.9

.tran 40p {cycles/fref}

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run

* power over the last 20 reference cycles
let window_stop = time[length(time) - 1]
let window_start = window_stop - 20 / 50e6
meas tran idd avg i(vdd) from=$&window_start to=$&window_stop
let power_mw = -1000 * idd * mean(v(vdd))
print power_mw
wrdata loop.dat v(ref) v(fb) v(i_p) v(vctrl) v(up) v(dn)
.endc
