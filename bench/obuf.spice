hp_obuf duty cycle against input amplitude, I and Q instances fed sines in exact quadrature
.param period={1e-9/fvco_ghz}
.param amplitude=0.05
.param settle=24
.param keep=4

* supply and bias
vvdd vdd 0 {vdd}
vpd pd_src 0 0
rpd pd_src pd 1k
xbias vdd 0 pd ib_cp ib_buf ib_det vref_reg vmid hp_bias
* ib_cp and ib_det consumers: the diode-connected PMOS of hp_cp and hp_qdet
xdcp ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1
xddet ib_det ib_det vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1

* stimulus: polyphase outputs about vmid, 100 mV peak-to-peak differential, through R_L and the bank
* The Q pair is 10 % larger in the second run, as full trim makes it.
vip ip_src vmid sin(0 {amplitude/2} {1/period} 0 0 0)
vin in_src vmid sin(0 {-amplitude/2} {1/period} 0 0 0)
vqp qp_src vmid sin(0 {amplitude/2} {1/period} 0 0 -90)
vqn qn_src vmid sin(0 {-amplitude/2} {1/period} 0 0 -90)
rip ip_src poly_ip 1k
rin in_src poly_in 1k
rqp qp_src poly_qp 1k
rqn qn_src poly_qn 1k
cip poly_ip 0 30f
cin poly_in 0 30f
cqp poly_qp 0 30f
cqn poly_qn 0 30f

* device under test
xobufi vdd 0 pd ib_buf vref_reg poly_ip poly_in 0 0 0 0 0 0 0 0 i_p i_n hp_obuf
xobufq vdd 0 pd ib_buf vref_reg poly_qp poly_qn 0 0 0 0 0 0 0 0 q_p q_n hp_obuf

* load: ADC clock inputs, and an inv_1-sized stand-in for hp_qdet
cadc_ip i_p 0 50f
cadc_in i_n 0 50f
cadc_qp q_p 0 50f
cadc_qn q_n 0 50f
cdet_ip i_p 0 2.5f
cdet_in i_n 0 2.5f
cdet_qp q_p 0 2.5f
cdet_qn q_n 0 2.5f

* analysis: equal inputs, then Q 10 % larger, the last cycles of each kept
.csparam period={period}
.csparam settle={settle}
.csparam keep={keep}
.csparam amplitude={amplitude}
.csparam frequency={1/period}
.options method=trap
.control
set wr_singlescale
set wr_vecnames
let step = period/200
let begin = settle*period
let stop = (settle + keep)*period
tran $&step $&stop $&begin
wrdata obuf_equal v(i_p) v(i_n) v(q_p) v(q_n)
setplot const
destroy all

let large = 1.1*amplitude/2
alter @vqp[sin] = [ 0 $&large $&frequency 0 0 -90 ]
let large = -large
alter @vqn[sin] = [ 0 $&large $&frequency 0 0 -90 ]
let step = period/200
let begin = settle*period
let stop = (settle + keep)*period
tran $&step $&stop $&begin
wrdata obuf_large_q v(i_p) v(i_n) v(q_p) v(q_n)
* the run's own time, read by bench/run_times.py for the bench time table
rusage totalcputime
.endc
.end
