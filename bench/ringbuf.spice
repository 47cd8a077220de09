hp_ringbuf duty cycle, crossing and edges into the polyphase load
.param fin_ghz=0.25
.param period={1e-9/fin_ghz}
.param vbuf_nom=0.9

* supply and bias
vvdd vdd 0 {vdd}
* vbuf: source, 10 ohm and 50 pF, a stand-in for hp_reg's output impedance and decoupling
vvbuf vbuf_src 0 {vbuf_nom}
rvbuf vbuf_src vbuf 10
cvbuf vbuf 0 50p
* vmid: source, 100 ohm and 20 pF, a stand-in for hp_bias
vvmid vmid_src 0 0.85
rvmid vmid_src vmid 100
cvmid vmid 0 20p

* stimulus: six ring phases 60 deg apart, 0 to vreg through the stage's output resistance
vo3p o3p_src 0 pulse(0 0.9 {period/4} 100p 100p {period/2-100p} {period})
vo1n o1n_src 0 pulse(0 0.9 {period/4+period/6} 100p 100p {period/2-100p} {period})
vo2p o2p_src 0 pulse(0 0.9 {period/4+period/3} 100p 100p {period/2-100p} {period})
vo3n o3n_src 0 pulse(0.9 0 {period/4} 100p 100p {period/2-100p} {period})
vo1p o1p_src 0 pulse(0.9 0 {period/4+period/6} 100p 100p {period/2-100p} {period})
vo2n o2n_src 0 pulse(0.9 0 {period/4+period/3} 100p 100p {period/2-100p} {period})
ro3p o3p_src o3p 1k
ro1n o1n_src o1n 1k
ro2p o2p_src o2p 1k
ro3n o3n_src o3n 1k
ro1p o1p_src o1p 1k
ro2n o2n_src o2n 1k
vbypass bypass 0 0
vrefin refin 0 pulse(0 {vdd} 1n 100p 100p 9.9n 20n)

* device under test
xdut vdd vbuf 0 bypass refin o1p o1n o2p o2n o3p o3n ckp ckn ckdiv hp_ringbuf

* load: hp_poly at trim code 0, its outputs loaded by hp_obuf input stand-ins
xpoly 0 ckp ckn vmid 0 0 0 0 0 0 0 0 0 0 0 0 poly_ip poly_in poly_qp poly_qn hp_poly
cobuf_ip poly_ip 0 5f
cobuf_in poly_in 0 5f
cobuf_qp poly_qp 0 5f
cobuf_qn poly_qn 0 5f
* load: hp_div clock input stand-in
cdiv ckdiv 0 15f

* analysis
.tran {period/200} {12*period}

* measures
.csparam period={period}
.control
run
meas tran tr_ckp trig v(ckp) val=0.27 rise=8 targ v(ckp) val=0.63 rise=8
meas tran tf_ckp trig v(ckp) val=0.63 fall=8 targ v(ckp) val=0.27 fall=8
meas tran t_up when v(ckp)=v(ckn) rise=8
meas tran t_dn when v(ckp)=v(ckn) fall=8
meas tran t_up2 when v(ckp)=v(ckn) rise=9
meas tran v_cross_up find v(ckp) when v(ckp)=v(ckn) rise=8
meas tran v_cross_dn find v(ckp) when v(ckp)=v(ckn) fall=8
meas tran t_in when v(o3p)=v(o3n) rise=8
meas tran vdd_v avg v(vdd)
meas tran ckdiv_up when v(ckdiv)=0.9 rise=8
meas tran i_vbuf avg i(vvbuf) from=16n to=48n
meas tran i_vdd avg i(vvdd) from=16n to=48n
let duty = 100*(t_dn-t_up)/(t_up2-t_up)
let rise_ps = 1e12*tr_ckp
let fall_ps = 1e12*tf_ckp
* ckp is the mean of o3p and o1n, so the ideal drive crosses period/12 after o3p and o3n
let delay = t_up-t_in-period/12
let delay_ps = 1e12*delay
let ckdiv_delay_ps = 1e12*(ckdiv_up-t_up)
let cross_up_mv = 1000*(v_cross_up-0.45)
let cross_dn_mv = 1000*(v_cross_dn-0.45)
let vbuf_uw = -1e6*i_vbuf*0.9
let vdd_uw = -1e6*i_vdd*vdd_v
let total_uw = vdd_uw + vbuf_uw*vdd_v/0.9
echo "ckp_duty_pct = $&duty"
echo "ckp_rise_ps = $&rise_ps"
echo "ckp_fall_ps = $&fall_ps"
echo "cross_up_mv = $&cross_up_mv"
echo "cross_dn_mv = $&cross_dn_mv"
echo "chain_delay_ps = $&delay_ps"
echo "ckdiv_delay_ps = $&ckdiv_delay_ps"
echo "vbuf_power_uw = $&vbuf_uw"
echo "vdd_power_uw = $&vdd_uw"
echo "power_from_vdd_uw = $&total_uw"

* supply steps of 10 mV, one rail at a time
let vdd_step = vdd_v + 0.01
set delay_nom = $&delay
set vdd_nom = $&vdd_v
set vdd_high = $&vdd_step
alter vvdd dc=$vdd_high
run
meas tran t_up_vdd when v(ckp)=v(ckn) rise=8
meas tran t_in_vdd when v(o3p)=v(o3n) rise=8
let vdd_ps_per_mv = 1e12*((t_up_vdd-t_in_vdd-period/12)-$delay_nom)/10
echo "delay_vdd_ps_per_mv = $&vdd_ps_per_mv"
alter vvdd dc=$vdd_nom
alter vvbuf dc=0.91
run
meas tran t_up_vbuf when v(ckp)=v(ckn) rise=8
meas tran t_in_vbuf when v(o3p)=v(o3n) rise=8
let vbuf_ps_per_mv = 1e12*((t_up_vbuf-t_in_vbuf-period/12)-$delay_nom)/10
echo "delay_vbuf_ps_per_mv = $&vbuf_ps_per_mv"

* bypass: ckp follows refin
alter vvbuf dc=0.9
alter vbypass dc=$vdd_nom
run
meas tran t_ref when v(refin)=0.9 rise=2
meas tran t_ref_ck when v(ckp)=v(ckn) rise=2
let bypass_ps = 1e12*(t_ref_ck-t_ref)
echo "bypass_delay_ps = $&bypass_ps"
* the run's own time, read by bench/run_times.py for the bench time table
rusage totalcputime
.endc
.end
