hp_poly trim sweep through hp_ringbuf and both hp_obuf
.param period={1e-9/fvco_ghz}
.param vring=0.9
.param edge=80p
.param tedge=100p
.param settle=2
.param keep=2.5
.param dwell={(settle+keep)*period}
.param start={12*period}

* supply and bias
vvdd vdd 0 {vdd}
vpd pd_src 0 0
rpd pd_src pd 1k
xbias vdd 0 pd ib_cp ib_buf ib_det vref_reg vmid hp_bias
xregbuf vdd 0 pd vref_reg vbuf vbuf_ok hp_reg
* ib_cp and ib_det consumers: the diode-connected PMOS of hp_cp and hp_qdet
xdcp ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1
xddet ib_det ib_det vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1

* stimulus: six ring phases 60 deg apart, 0 to vreg through the ring stage's output resistance
* The phases start 30 deg into the cycle, where ckp and ckn both sit at mid-rail, so the polyphase starts near
* its mean levels and settles within a few cycles.
vo3p o3p_src 0 pulse({vring} 0 {5*period/12} {edge} {edge} {period/2-edge} {period})
vo1n o1n_src 0 pulse(0 {vring} {period/12} {edge} {edge} {period/2-edge} {period})
vo2p o2p_src 0 pulse(0 {vring} {3*period/12} {edge} {edge} {period/2-edge} {period})
vo3n o3n_src 0 pulse(0 {vring} {5*period/12} {edge} {edge} {period/2-edge} {period})
vo1p o1p_src 0 pulse({vring} 0 {period/12} {edge} {edge} {period/2-edge} {period})
vo2n o2n_src 0 pulse({vring} 0 {3*period/12} {edge} {edge} {period/2-edge} {period})
ro3p o3p_src o3p 1k
ro1n o1n_src o1n 1k
ro2p o2p_src o2p 1k
ro3n o3n_src o3n 1k
ro1p o1p_src o1p 1k
ro2n o2n_src o2n 1k
vbypass bypass 0 0
vrefin refin 0 0
xbuf vdd vbuf 0 bypass refin o1p o1n o2p o2n o3p o3n ckp ckn ckdiv hp_ringbuf

* load: hp_div clock input
cdiv ckdiv 0 15f

* trim codes: every signed code from -63 to +63 in one transient, one dwell a code
* Code j of the sweep (0 to 126) is s = j - 63. On the I side bit k is high where bit k of j is low, which is a
* pulse train that stops after code -1. On the Q side bit k is bit k of j + 1 from code 0 on.
* Each I bit is held high from time 0 by a series source, so code -63 has settled with the chain when the
* sweep starts instead of being entered with all 63 units at once.
* Each bit leaves through a buf_1, the drive of the logic's flip-flop outputs, with 2 fF per fan-out.
vti5 ti5_src 0 pulse(0 {vdd} {start} {tedge} {tedge} {32*dwell-tedge} {64*dwell} 1)
vti4 ti4_src 0 pulse(0 {vdd} {start} {tedge} {tedge} {16*dwell-tedge} {32*dwell} 2)
vti3 ti3_src 0 pulse(0 {vdd} {start} {tedge} {tedge} {8*dwell-tedge} {16*dwell} 4)
vti2 ti2_src 0 pulse(0 {vdd} {start} {tedge} {tedge} {4*dwell-tedge} {8*dwell} 8)
vti1 ti1_src 0 pulse(0 {vdd} {start} {tedge} {tedge} {2*dwell-tedge} {4*dwell} 16)
vti0 ti0_src 0 pulse(0 {vdd} {start} {tedge} {tedge} {dwell-tedge} {2*dwell} 32)
vtq5 tq5_src 0 pulse(0 {vdd} {start+95*dwell} {tedge} {tedge} {32*dwell-tedge} {64*dwell} 1)
vtq4 tq4_src 0 pulse(0 {vdd} {start+79*dwell} {tedge} {tedge} {16*dwell-tedge} {32*dwell} 2)
vtq3 tq3_src 0 pulse(0 {vdd} {start+71*dwell} {tedge} {tedge} {8*dwell-tedge} {16*dwell} 4)
vtq2 tq2_src 0 pulse(0 {vdd} {start+67*dwell} {tedge} {tedge} {4*dwell-tedge} {8*dwell} 8)
vtq1 tq1_src 0 pulse(0 {vdd} {start+65*dwell} {tedge} {tedge} {2*dwell-tedge} {4*dwell} 16)
vtq0 tq0_src 0 pulse(0 {vdd} {start+64*dwell} {tedge} {tedge} {dwell-tedge} {2*dwell} 32)
vholdi5 ti5_sum ti5_src pwl(0 {vdd} {start} {vdd} {start+tedge} 0)
rti5 ti5_sum ti5_in 1k
vholdi4 ti4_sum ti4_src pwl(0 {vdd} {start} {vdd} {start+tedge} 0)
rti4 ti4_sum ti4_in 1k
vholdi3 ti3_sum ti3_src pwl(0 {vdd} {start} {vdd} {start+tedge} 0)
rti3 ti3_sum ti3_in 1k
vholdi2 ti2_sum ti2_src pwl(0 {vdd} {start} {vdd} {start+tedge} 0)
rti2 ti2_sum ti2_in 1k
vholdi1 ti1_sum ti1_src pwl(0 {vdd} {start} {vdd} {start+tedge} 0)
rti1 ti1_sum ti1_in 1k
vholdi0 ti0_sum ti0_src pwl(0 {vdd} {start} {vdd} {start+tedge} 0)
rti0 ti0_sum ti0_in 1k
rtq5 tq5_src tq5_in 1k
rtq4 tq4_src tq4_in 1k
rtq3 tq3_src tq3_in 1k
rtq2 tq2_src tq2_in 1k
rtq1 tq1_src tq1_in 1k
rtq0 tq0_src tq0_in 1k
xdti5 ti5_in 0 0 vdd vdd ti5 sky130_fd_sc_hd__buf_1
xdti4 ti4_in 0 0 vdd vdd ti4 sky130_fd_sc_hd__buf_1
xdti3 ti3_in 0 0 vdd vdd ti3 sky130_fd_sc_hd__buf_1
xdti2 ti2_in 0 0 vdd vdd ti2 sky130_fd_sc_hd__buf_1
xdti1 ti1_in 0 0 vdd vdd ti1 sky130_fd_sc_hd__buf_1
xdti0 ti0_in 0 0 vdd vdd ti0 sky130_fd_sc_hd__buf_1
xdtq5 tq5_in 0 0 vdd vdd tq5 sky130_fd_sc_hd__buf_1
xdtq4 tq4_in 0 0 vdd vdd tq4 sky130_fd_sc_hd__buf_1
xdtq3 tq3_in 0 0 vdd vdd tq3 sky130_fd_sc_hd__buf_1
xdtq2 tq2_in 0 0 vdd vdd tq2 sky130_fd_sc_hd__buf_1
xdtq1 tq1_in 0 0 vdd vdd tq1 sky130_fd_sc_hd__buf_1
xdtq0 tq0_in 0 0 vdd vdd tq0 sky130_fd_sc_hd__buf_1
cwti5 ti5 0 4f
cwti4 ti4 0 4f
cwti3 ti3 0 4f
cwti2 ti2 0 4f
cwti1 ti1 0 4f
cwti0 ti0 0 4f
cwtq5 tq5 0 4f
cwtq4 tq4 0 4f
cwtq3 tq3 0 4f
cwtq2 tq2 0 4f
cwtq1 tq1 0 4f
cwtq0 tq0 0 4f

* device under test
xpoly 0 ckp ckn vmid ti5 ti4 ti3 ti2 ti1 ti0 tq5 tq4 tq3 tq2 tq1 tq0 poly_ip poly_in poly_qp poly_qn hp_poly
xobufi vdd 0 pd ib_buf vref_reg poly_ip poly_in 0 0 0 0 0 0 0 0 i_p i_n obuf_nbf obuf_ncasf hp_obuf
xobufq vdd 0 pd ib_buf vref_reg poly_qp poly_qn 0 0 0 0 0 0 0 0 q_p q_n obuf_nbf obuf_ncasf hp_obuf

* load: ADC clock inputs, and an inv_1-sized stand-in for hp_qdet
cadc_ip i_p 0 50f
cadc_in i_n 0 50f
cadc_qp q_p 0 50f
cadc_qn q_n 0 50f
cdet_ip i_p 0 2.5f
cdet_in i_n 0 2.5f
cdet_qp q_p 0 2.5f
cdet_qn q_n 0 2.5f

* analysis: one transient through every code, the last cycles of each dwell kept
.csparam period={period}
.csparam start={start}
.csparam dwell={dwell}
.csparam keep={keep*period}
.options method=trap
.control
set wr_singlescale
set wr_vecnames
let step = period/200
let stop = start + 127*dwell
tran $&step $&stop $&start
wrdata iq_sweep v(i_p) v(i_n) v(q_p) v(q_n)
wrdata poly_sweep v(poly_ip) v(poly_in) v(poly_qp) v(poly_qn)
echo "period $&period" > sweep_timing.txt
echo "start $&start" >> sweep_timing.txt
echo "dwell $&dwell" >> sweep_timing.txt
echo "keep $&keep" >> sweep_timing.txt
* the run's own time, read by bench/run_times.py for the bench time table
rusage totalcputime
.endc
.end
