hp_ringbuf, hp_poly and hp_obuf edge error for 10 mV of 20 MHz on vdd
.param period=4n
.param ripple_period=50n
.param settle=100n
.param vmid_nom=0.85

* supply and bias
* vbuf and vmid follow vdd through a divider, a pessimistic stand-in until hp_reg and hp_bias exist
vvdd vdd_dc 0 {vdd}
vripple vdd vdd_dc sin(0 10m 20meg)
evbuf vbuf_src 0 vdd 0 0.5
rvbuf vbuf_src vbuf 10
cvbuf vbuf 0 50p
evmid vmid_src 0 vdd 0 {vmid_nom/1.8}
rvmid vmid_src vmid 100
cvmid vmid 0 20p
iib ib_buf 0 10u
vpd pd_src 0 0
rpd pd_src pd 1k

* stimulus: ideal 0.25 GHz ring outputs through the stage's output resistance
vo3p o3p_src 0 pulse(0 0.9 {period/4} 80p 80p {period/2-80p} {period})
vo3n o3n_src 0 pulse(0.9 0 {period/4} 80p 80p {period/2-80p} {period})
ro3p o3p_src o3p 1k
ro3n o3n_src o3n 1k
vbypass bypass 0 0
vrefin refin 0 0
xbuf vdd vbuf 0 bypass refin o3p o3n ckp ckn ckdiv hp_ringbuf
cdiv ckdiv 0 15f

* device under test, trim at code 0
vtrim_off trim_off 0 0
xpoly 0 ckp ckn vmid trim_off trim_off trim_off trim_off trim_off trim_off trim_off trim_off trim_off trim_off
+ poly_ip poly_in poly_qp poly_qn hp_poly
xobufi vdd 0 pd ib_buf poly_ip poly_in i_p i_n hp_obuf
xobufq vdd 0 pd ib_buf poly_qp poly_qn q_p q_n hp_obuf

* load: ADC clock inputs, and an inv_1-sized stand-in for hp_qdet
cadc_ip i_p 0 50f
cadc_in i_n 0 50f
cadc_qp q_p 0 50f
cadc_qn q_n 0 50f
cdet_ip i_p 0 2.5f
cdet_in i_n 0 2.5f
cdet_qp q_p 0 2.5f
cdet_qn q_n 0 2.5f

* analysis: two ripple periods after settling, with and without ripple
.csparam period={period}
.csparam stop={settle+2*ripple_period+period}
.options method=trap
.control
set wr_singlescale
set wr_vecnames
let step = period/200
tran $&step $&stop
wrdata ripple_on v(i_p)
setplot const
destroy all
alter @vripple[sin] = [ 0 0 20meg ]
let step = period/200
tran $&step $&stop
wrdata ripple_off v(i_p)
.endc
.end
