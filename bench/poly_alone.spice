hp_poly alone: trim reach at its differential outputs, driven by hp_ringbuf and loaded by both hp_obuf
.param period={1e-9/fvco_ghz}
.param vring=0.9
.param edge=80p
.param tedge=100p
.param settle=8
.param keep=3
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

* source: six ring phases through the ring stage's output resistance into hp_ringbuf
* hp_ringbuf's output network is the source impedance that hp_poly sees in the product.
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
cdiv ckdiv 0 15f

* trim codes: -31 (all I-side units), 0, +31 (all Q-side units), one dwell each
* Each bit leaves through a buf_1, the drive of the logic's flip-flop outputs, with 2 fF per fan-out.
vti ti_src 0 pulse({vdd} 0 {start+dwell} {tedge} {tedge} 1 2)
vtq tq_src 0 pulse(0 {vdd} {start+2*dwell} {tedge} {tedge} 1 2)
rti ti_src ti_in 1k
rtq tq_src tq_in 1k
xdti4 ti_in 0 0 vdd vdd ti4 sky130_fd_sc_hd__buf_1
xdti3 ti_in 0 0 vdd vdd ti3 sky130_fd_sc_hd__buf_1
xdti2 ti_in 0 0 vdd vdd ti2 sky130_fd_sc_hd__buf_1
xdti1 ti_in 0 0 vdd vdd ti1 sky130_fd_sc_hd__buf_1
xdti0 ti_in 0 0 vdd vdd ti0 sky130_fd_sc_hd__buf_1
xdtq4 tq_in 0 0 vdd vdd tq4 sky130_fd_sc_hd__buf_1
xdtq3 tq_in 0 0 vdd vdd tq3 sky130_fd_sc_hd__buf_1
xdtq2 tq_in 0 0 vdd vdd tq2 sky130_fd_sc_hd__buf_1
xdtq1 tq_in 0 0 vdd vdd tq1 sky130_fd_sc_hd__buf_1
xdtq0 tq_in 0 0 vdd vdd tq0 sky130_fd_sc_hd__buf_1
cwti4 ti4 0 4f
cwti3 ti3 0 4f
cwti2 ti2 0 4f
cwti1 ti1 0 4f
cwti0 ti0 0 4f
cwtq4 tq4 0 4f
cwtq3 tq3 0 4f
cwtq2 tq2 0 4f
cwtq1 tq1 0 4f
cwtq0 tq0 0 4f

* device under test
xpoly 0 ckp ckn vmid ti4 ti3 ti2 ti1 ti0 tq4 tq3 tq2 tq1 tq0 poly_ip poly_in poly_qp poly_qn hp_poly

* load: hp_obuf, whose input pairs load the outputs, with the ADC clock inputs on its own outputs
xobufi vdd 0 pd ib_buf vref_reg poly_ip poly_in 0 0 0 0 0 0 0 0 i_p i_n obuf_nbf obuf_ncasf hp_obuf
xobufq vdd 0 pd ib_buf vref_reg poly_qp poly_qn 0 0 0 0 0 0 0 0 q_p q_n obuf_nbf obuf_ncasf hp_obuf
cadc_ip i_p 0 50f
cadc_in i_n 0 50f
cadc_qp q_p 0 50f
cadc_qn q_n 0 50f

* analysis: one transient through the three codes, the last cycles of each dwell kept
.csparam period={period}
.csparam start={start}
.csparam dwell={dwell}
.csparam keep={keep*period}
.options method=trap
.control
set wr_singlescale
set wr_vecnames
let step = period/200
let stop = start + 3*dwell
tran $&step $&stop $&start
wrdata poly_codes v(poly_ip) v(poly_in) v(poly_qp) v(poly_qn) v(vmid) v(vbuf)
echo "period $&period" > sweep_timing.txt
echo "start $&start" >> sweep_timing.txt
echo "dwell $&dwell" >> sweep_timing.txt
echo "keep $&keep" >> sweep_timing.txt
rusage totalcputime
.endc
.end
