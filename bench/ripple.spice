hp_ringbuf, hp_poly and hp_obuf edge error for 10 mV of 20 MHz on vdd
.param period=4n
.param edge=80p
.param ripple_period=50n
.param settle=100n

* supply and bias
vvdd vdd_dc 0 {vdd}
vripple vdd vdd_dc sin(0 10m 20meg)
vpd pd_src 0 0
rpd pd_src pd 1k
xbias vdd 0 pd ib_cp ib_buf ib_det vref_reg vmid hp_bias
xregbuf vdd 0 pd vref_reg vbuf vbuf_ok hp_reg
* load: a 75k res_high_po to vdd stands in for the hp_cp bias diode
xrib_cp vdd ib_cp 0 sky130_fd_pr__res_high_po W=0.35 L=68

* stimulus: six ring phases at 0.25 GHz through the stage's output resistance
* Lags are o3p 0, o1n 60, o2p 120, o3n 180, o1p 240 and o2n 300 degrees.
vo3p o3p_src 0 pulse(0 0.9 {period*(0/6+0.25)} {edge} {edge} {period/2-edge} {period})
vo1n o1n_src 0 pulse(0 0.9 {period*(1/6+0.25)} {edge} {edge} {period/2-edge} {period})
vo2p o2p_src 0 pulse(0 0.9 {period*(2/6+0.25)} {edge} {edge} {period/2-edge} {period})
vo3n o3n_src 0 pulse(0 0.9 {period*(3/6+0.25)} {edge} {edge} {period/2-edge} {period})
vo1p o1p_src 0 pulse(0 0.9 {period*(4/6+0.25)} {edge} {edge} {period/2-edge} {period})
vo2n o2n_src 0 pulse(0 0.9 {period*(5/6+0.25)} {edge} {edge} {period/2-edge} {period})
ro1p o1p_src o1p 1k
ro1n o1n_src o1n 1k
ro2p o2p_src o2p 1k
ro2n o2n_src o2n 1k
ro3p o3p_src o3p 1k
ro3n o3n_src o3n 1k
vbypass bypass 0 0
vrefin refin 0 0
xbuf vdd vbuf 0 bypass refin o1p o1n o2p o2n o3p o3n ckp ckn ckdiv hp_ringbuf
* load: hp_div clock input
cdiv ckdiv 0 15f

* device under test, trim at code 0
vtrim_off trim_off 0 0
xpoly 0 ckp ckn vmid trim_off trim_off trim_off trim_off trim_off trim_off trim_off trim_off trim_off trim_off trim_off trim_off
+ poly_ip poly_in poly_qp poly_qn hp_poly
vsense_i vdd vdd_obufi 0
vsense_q vdd vdd_obufq 0
xobufi vdd_obufi 0 pd ib_buf vref_reg poly_ip poly_in 0 0 0 0 0 0 0 0 i_p i_n obuf_nbf obuf_ncasf hp_obuf
xobufq vdd_obufq 0 pd ib_buf vref_reg poly_qp poly_qn 0 0 0 0 0 0 0 0 q_p q_n obuf_nbf obuf_ncasf hp_obuf

* load: ADC clock inputs and hp_qdet, idle
cadc_ip i_p 0 50f
cadc_in i_n 0 50f
cadc_qp q_p 0 50f
cadc_qn q_n 0 50f
vswap swap_src 0 0
rswap swap_src swap 1k
vstrobe strobe_src 0 0
rstrobe strobe_src strobe 1k
xdet vdd 0 pd ib_det i_p i_n q_p q_n swap strobe 0 0 dec hp_qdet
cdec dec 0 2f

* analysis: two ripple periods after settling, with and without ripple
.csparam period={period}
.csparam settle={settle}
.csparam stop={settle+2*ripple_period+period}
.csparam vnom={vdd}
.options method=trap
.control
set wr_singlescale
set wr_vecnames
let step = period/200
tran $&step $&stop
wrdata ripple_on v(i_p) v(i_n) v(q_p) v(q_n)
setplot const
destroy all

alter @vripple[sin] = [ 0 0 20meg ]
let step = period/200
tran $&step $&stop
wrdata ripple_off v(i_p) v(i_n) v(q_p) v(q_n)

* I-side buffer power, without ripple
meas tran iobuf avg i(vsense_i) from=$&settle to=$&stop
let obuf_power_mw = iobuf*vnom*1e3
echo "obuf_power_mw = $&obuf_power_mw"
* the run's own time, read by bench/run_times.py for the bench time table
rusage totalcputime
.endc
.end
