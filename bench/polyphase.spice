hp_poly trim sweep through hp_ringbuf and both hp_obuf
.param period={1e-9/fvco_ghz}
.param vring=0.9
.param edge=80p
.param cycles=11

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

* trim codes, set from the sweep below
vti4 ti4_src 0 0
vti3 ti3_src 0 0
vti2 ti2_src 0 0
vti1 ti1_src 0 0
vti0 ti0_src 0 0
vtq4 tq4_src 0 0
vtq3 tq3_src 0 0
vtq2 tq2_src 0 0
vtq1 tq1_src 0 0
vtq0 tq0_src 0 0
rti4 ti4_src ti4 1k
rti3 ti3_src ti3 1k
rti2 ti2_src ti2 1k
rti1 ti1_src ti1 1k
rti0 ti0_src ti0 1k
rtq4 tq4_src tq4 1k
rtq3 tq3_src tq3 1k
rtq2 tq2_src tq2 1k
rtq1 tq1_src tq1 1k
rtq0 tq0_src tq0 1k

* device under test
xpoly 0 ckp ckn vmid ti4 ti3 ti2 ti1 ti0 tq4 tq3 tq2 tq1 tq0 poly_ip poly_in poly_qp poly_qn hp_poly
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

* analysis: one transient a code, the last three cycles kept
.csparam period={period}
.csparam cycles={cycles}
.csparam vtrim={vdd}
.options method=trap
.control
set wr_singlescale
set wr_vecnames
let code = -31
while code <= 31
  let iword = (abs(code) - code)/2
  let qword = (abs(code) + code)/2
  let ibit = floor(iword/16)
  let qbit = floor(qword/16)
  let iword = iword - 16*ibit
  let qword = qword - 16*qbit
  let ilevel = ibit*vtrim
  let qlevel = qbit*vtrim
  alter vti4 dc = $&ilevel
  alter vtq4 dc = $&qlevel
  let ibit = floor(iword/8)
  let qbit = floor(qword/8)
  let iword = iword - 8*ibit
  let qword = qword - 8*qbit
  let ilevel = ibit*vtrim
  let qlevel = qbit*vtrim
  alter vti3 dc = $&ilevel
  alter vtq3 dc = $&qlevel
  let ibit = floor(iword/4)
  let qbit = floor(qword/4)
  let iword = iword - 4*ibit
  let qword = qword - 4*qbit
  let ilevel = ibit*vtrim
  let qlevel = qbit*vtrim
  alter vti2 dc = $&ilevel
  alter vtq2 dc = $&qlevel
  let ibit = floor(iword/2)
  let qbit = floor(qword/2)
  let iword = iword - 2*ibit
  let qword = qword - 2*qbit
  let ilevel = ibit*vtrim
  let qlevel = qbit*vtrim
  alter vti1 dc = $&ilevel
  alter vtq1 dc = $&qlevel
  let ibit = floor(iword/1)
  let qbit = floor(qword/1)
  let iword = iword - 1*ibit
  let qword = qword - 1*qbit
  let ilevel = ibit*vtrim
  let qlevel = qbit*vtrim
  alter vti0 dc = $&ilevel
  alter vtq0 dc = $&qlevel
  let step = period/200
  let stop = cycles*period
  let keep = stop - 3*period
  tran $&step $&stop $&keep
  wrdata iq_code_$&code v(i_p) v(i_n) v(q_p) v(q_n)
  setplot const
  destroy all
  let code = code + 1
end
.endc
.end
