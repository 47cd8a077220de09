hp_div ratios for N = 3 to 7, clocked from hp_ringbuf
.param fck_ghz=0.4
.param period={1e-9/fck_ghz}

* supply and bias
vvdd vdd 0 {vdd}
vvdd_div vdd_div 0 {vdd}
* vbuf: source, 10 ohm and 50 pF, a stand-in for hp_reg's output impedance and decoupling
vvbuf vbuf_src 0 0.9
rvbuf vbuf_src vbuf 10
cvbuf vbuf 0 50p
* vmid: source, 100 ohm and 20 pF, a stand-in for hp_bias
vvmid vmid_src 0 0.85
rvmid vmid_src vmid 100
cvmid vmid 0 20p

* stimulus: six ring phases 60 deg apart, 0 to vreg through the stage's output resistance
vo3p o3p_src 0 pulse(0 0.9 {period/4} 80p 80p {period/2-80p} {period})
vo1n o1n_src 0 pulse(0 0.9 {period/4+period/6} 80p 80p {period/2-80p} {period})
vo2p o2p_src 0 pulse(0 0.9 {period/4+period/3} 80p 80p {period/2-80p} {period})
vo3n o3n_src 0 pulse(0.9 0 {period/4} 80p 80p {period/2-80p} {period})
vo1p o1p_src 0 pulse(0.9 0 {period/4+period/6} 80p 80p {period/2-80p} {period})
vo2n o2n_src 0 pulse(0.9 0 {period/4+period/3} 80p 80p {period/2-80p} {period})
ro3p o3p_src o3p 1k
ro1n o1n_src o1n 1k
ro2p o2p_src o2p 1k
ro3n o3n_src o3n 1k
ro1p o1p_src o1p 1k
ro2n o2n_src o2n 1k

* stimulus: reset and divide code
vrst rst_src 0 pwl(0 0 5n 0 5.1n {vdd})
rrst rst_src rst_n 1k
.param code2=0 code1=0 code0=0
vn2 n2_src 0 {code2*vdd}
vn1 n1_src 0 {code1*vdd}
vn0 n0_src 0 {code0*vdd}
rn2 n2_src n2 1k
rn1 n1_src n1 1k
rn0 n0_src n0 1k

* clock source: hp_ringbuf
xbuf vdd vbuf 0 0 0 o1p o1n o2p o2n o3p o3n ckp ckn ckdiv hp_ringbuf
* load: hp_poly at trim code 0, its outputs loaded by hp_obuf input stand-ins
xpoly 0 ckp ckn vmid 0 0 0 0 0 0 0 0 0 0 0 0 poly_ip poly_in poly_qp poly_qn hp_poly
cobuf_ip poly_ip 0 5f
cobuf_in poly_in 0 5f
cobuf_qp poly_qp 0 5f
cobuf_qn poly_qn 0 5f

* device under test
xdut vdd_div 0 rst_n ckdiv n2 n1 n0 fb hp_div

* load: hp_pfd fb input, enabled, reference held low
xpfd vdd 0 vdd 0 fb pfd_up pfd_dn pfd_wide hp_pfd

* analysis
.tran {period/50} {5n+40*period}

* measures
.control
let spread_max = 0
let power_max = 0
foreach code 3 4 5 6 7
  let bit2 = floor($code/4)
  let bit1 = floor($code/2) - 2*bit2
  let bit0 = $code - 2*floor($code/2)
  alterparam code2=$&bit2
  alterparam code1=$&bit1
  alterparam code0=$&bit0
  reset
  run
  meas tran tck1 when v(o3p_src)=0.45 rise=10
  meas tran tck2 when v(o3p_src)=0.45 rise=30
  meas tran tfb1 when v(fb)=0.9 rise=2
  meas tran tfb2 when v(fb)=0.9 rise=3
  meas tran tfb3 when v(fb)=0.9 rise=4
  meas tran tfb4 when v(fb)=0.9 rise=5
  meas tran tfb5 when v(fb)=0.9 rise=6
  meas tran idiv avg i(vvdd_div) from=tfb1 to=tfb5
  let tck = (tck2 - tck1)/20
  let r1 = (tfb2 - tfb1)/tck
  let r2 = (tfb3 - tfb2)/tck
  let r3 = (tfb4 - tfb3)/tck
  let r4 = (tfb5 - tfb4)/tck
  let ratio = floor(100*(tfb5 - tfb1)/(4*tck) + 0.5)/100
  compose periods values $&r1 $&r2 $&r3 $&r4
  let spread = vecmax(periods) - vecmin(periods)
  echo "ratio_n$code = $&ratio"
  if spread > spread_max
    let spread_max = spread
  end
  let power = -1e6*idiv*v(vdd_div)[0]
  if power > power_max
    let power_max = power
  end
  destroy all
end
echo "ratio_spread = $&spread_max"
echo "div_power_uw = $&power_max"
* the run's own time, read by bench/run_times.py for the bench time table
rusage totalcputime
.endc
.end
