hp_obuf duty cycle against input amplitude and the half-period trim, I and Q instances fed sines in exact quadrature
.param period={1e-9/fvco_ghz}
.param amplitude=0.137
.param settle=100
.param keep=4
.param hold=6
.param edge=20p

* supply and bias
vvdd vdd 0 {vdd}
vpd pd_src 0 0
rpd pd_src pd 1k
xbias vdd 0 pd ib_cp ib_buf ib_det vref_reg vmid hp_bias
* ib_cp and ib_det consumers: the diode-connected PMOS of hp_cp and hp_qdet
xdcp ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1
xddet ib_det ib_det vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1

* stimulus: polyphase outputs about vmid through R_L and the bank
* 137 mV of differential amplitude, 3.6 times what hp_poly gave release 0.2's buffers, 0.17 V/ns at the
* crossing at 0.2 GHz. After the first window the Q pair grows 10 %, as full trim makes it: the
* extra sines start at a Q crossing, so the step is smooth.
.param grow={(settle + keep + 0.25)*period}
vip ip_src vmid sin(0 {amplitude/2} {1/period} 0 0 0)
vin in_src vmid sin(0 {-amplitude/2} {1/period} 0 0 0)
vqp qp_mid vmid sin(0 {amplitude/2} {1/period} 0 0 -90)
vqn qn_mid vmid sin(0 {-amplitude/2} {1/period} 0 0 -90)
vqp_grow qp_src qp_mid sin(0 {0.05*amplitude} {1/period} {grow} 0 0)
vqn_grow qn_src qn_mid sin(0 {-0.05*amplitude} {1/period} {grow} 0 0)
rip ip_src poly_ip 1k
rin in_src poly_in 1k
rqp qp_src poly_qp 1k
rqn qn_src poly_qn 1k
cip poly_ip 0 30f
cin poly_in 0 30f
cqp poly_qp 0 30f
cqn poly_qn 0 30f

* half-period trim of the I instance, from the second window on
* Codes 0, 1, 63, 64, 126, 127, -1, -63, -64, -126 and -127, each held for hold periods.
.param tcode={(settle + 2*keep + 5)*period}
.param at1={tcode+1*hold*period}
.param at2={tcode+2*hold*period}
.param at3={tcode+3*hold*period}
.param at4={tcode+4*hold*period}
.param at5={tcode+5*hold*period}
.param at6={tcode+6*hold*period}
.param at7={tcode+7*hold*period}
.param at8={tcode+8*hold*period}
.param at9={tcode+9*hold*period}
.param at10={tcode+10*hold*period}
vdtrim7 dtrim7 0 pwl(0 0 {at6} 0 {at6+edge} {vdd})
vdtrim6 dtrim6 0 pwl(0 0 {at3} 0 {at3+edge} {vdd} {at6} {vdd} {at6+edge} 0 {at8} 0 {at8+edge} {vdd})
vdtrim5 dtrim5 0 pwl(0 0 {at2} 0 {at2+edge} {vdd} {at3} {vdd} {at3+edge} 0 {at4} 0 {at4+edge} {vdd} {at6} {vdd} {at6+edge} 0 {at7} 0 {at7+edge} {vdd} {at8} {vdd} {at8+edge} 0 {at9} 0 {at9+edge} {vdd})
vdtrim4 dtrim4 0 pwl(0 0 {at2} 0 {at2+edge} {vdd} {at3} {vdd} {at3+edge} 0 {at4} 0 {at4+edge} {vdd} {at6} {vdd} {at6+edge} 0 {at7} 0 {at7+edge} {vdd} {at8} {vdd} {at8+edge} 0 {at9} 0 {at9+edge} {vdd})
vdtrim3 dtrim3 0 pwl(0 0 {at2} 0 {at2+edge} {vdd} {at3} {vdd} {at3+edge} 0 {at4} 0 {at4+edge} {vdd} {at6} {vdd} {at6+edge} 0 {at7} 0 {at7+edge} {vdd} {at8} {vdd} {at8+edge} 0 {at9} 0 {at9+edge} {vdd})
vdtrim2 dtrim2 0 pwl(0 0 {at2} 0 {at2+edge} {vdd} {at3} {vdd} {at3+edge} 0 {at4} 0 {at4+edge} {vdd} {at6} {vdd} {at6+edge} 0 {at7} 0 {at7+edge} {vdd} {at8} {vdd} {at8+edge} 0 {at9} 0 {at9+edge} {vdd})
vdtrim1 dtrim1 0 pwl(0 0 {at2} 0 {at2+edge} {vdd} {at3} {vdd} {at3+edge} 0 {at4} 0 {at4+edge} {vdd} {at6} {vdd} {at6+edge} 0 {at7} 0 {at7+edge} {vdd} {at8} {vdd} {at8+edge} 0 {at9} 0 {at9+edge} {vdd})
vdtrim0 dtrim0 0 pwl(0 0 {at1} 0 {at1+edge} {vdd} {at3} {vdd} {at3+edge} 0 {at5} 0 {at5+edge} {vdd} {at8} {vdd} {at8+edge} 0 {at10} 0 {at10+edge} {vdd})

* device under test
xobufi vdd 0 pd ib_buf vref_reg poly_ip poly_in dtrim7 dtrim6 dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 i_p i_n
+ obuf_nbf obuf_ncasf hp_obuf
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

* analysis: one run from the settled bias, the trim codes only at 0.3 GHz
* The tail and cascode bias filters drift for a few hundred ns after the outputs start to switch
* (tens of a millipercent of duty at ss_hot), so the first window opens after settle periods.
.csparam period={period}
.csparam settle={settle}
.csparam keep={keep}
.csparam hold={hold}
.csparam fvco={fvco_ghz}
.options method=trap
.control
set wr_singlescale
set wr_vecnames
let step = period/200
let begin = settle*period
let stop = (settle + 2*keep + 5)*period
if fvco > 0.29
  let stop = stop + 11*hold*period
end
tran $&step $&stop $&begin
wrdata obuf_run v(i_p) v(i_n) v(q_p) v(q_n)
* the run's own time, read by bench/run_times.py for the bench time table
rusage totalcputime
.endc
.end
