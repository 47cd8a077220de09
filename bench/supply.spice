hp_ring frequency pushing on hp_reg, supply stepped 1 % either way at three lock points

.param vsup={vdd} vc=0.83 b2=0 b1=0 b0=0

* supply, bias and both regulators
vsup vdd 0 {vsup}
xbias vdd 0 pd ib_cp ib_buf ib_det vref_reg vmid hp_bias
xregring vdd 0 pd vref_reg vreg vreg_ok hp_reg
xregbuf vdd 0 pd vref_reg vbuf vbuf_ok hp_reg

* band code and power-down, vdd logic through 1 kOhm
vb2 band2_src 0 {vsup*b2}
vb1 band1_src 0 {vsup*b1}
vb0 band0_src 0 {vsup*b0}
rb2 band2_src band[2] 1k
rb1 band1_src band[1] 1k
rb0 band0_src band[0] 1k
vpd pd_src 0 0
rpd pd_src pd 1k

* control: held through 1 kOhm into the loop filter
vctl vctrl_src 0 {vc}
rctl vctrl_src vctrl 1k
xlf vctrl 0 hp_lf

* device under test
xring vreg 0 pd vctrl band[2] band[1] band[0] o1p o1n o2p o2n o3p o3n hp_ring

* load: hp_ringbuf on vbuf, with hp_poly at trim code 0 and the divider's clock input
vbypass bypass_src 0 0
rbypass bypass_src bypass 1k
rrefin bypass_src refin 1k
xbuf vdd vbuf 0 bypass refin o1p o1n o2p o2n o3p o3n ckp ckn ckdiv hp_ringbuf
xpoly 0 ckp ckn vmid 0 0 0 0 0 0 0 0 0 0 0 0 poly_ip poly_in poly_qp poly_qn hp_poly
cdiv ckdiv 0 15f

* kick the first stage apart so the ring starts at once
.ic v(o1p)=0 v(o1n)=0.9
.options method=trap

.control
set noaskquit

* values kept from one analysis to the next are shell variables, since each tran starts a new plot
op
let vnom = v(vdd)
let vmid = v(vmid)
echo "vmid_v = $&vmid"
set vnom = "$&vnom"
set vmid = "$&vmid"
alterparam vc = $vmid

* band search at vmid, as the logic does it, keeping the band nearest each target
set err1 = 1e12
set err2 = 1e12
set err3 = 1e12
foreach code 0 1 2 3 4 5 6 7
  let bit2 = floor($code / 4)
  let bit1 = floor($code / 2) - 2 * bit2
  let bit0 = $code - 2 * floor($code / 2)
  alterparam b2 = $&bit2
  alterparam b1 = $&bit1
  alterparam b0 = $&bit0
  reset
  let tmax = 2.3e-9 * (1 + 0.1 * $code) / 50
  * Seven rises after 50 ns need 100 ns down to about 0.145 GHz, which band 7 at vmid nears at ss_hot.
  tran $&tmax 100n 0 $&tmax
  let vdiff = v(o3p) - v(o3n)
  meas tran ta when vdiff=0 rise=1 from=50n
  meas tran tb when vdiff=0 rise=7 from=50n
  let f = 6 / (tb - ta)
  let e1 = abs(f - 0.2e9)
  let e2 = abs(f - 0.25e9)
  let e3 = abs(f - 0.3e9)
  if e1 < $err1
    set err1 = "$&e1"
    set best1 = $code
    set fmid1 = "$&f"
  end
  if e2 < $err2
    set err2 = "$&e2"
    set best2 = $code
    set fmid2 = "$&f"
  end
  if e3 < $err3
    set err3 = "$&e3"
    set best3 = $code
    set fmid3 = "$&f"
  end
end
set bests = ( $best1 $best2 $best3 )
set fmids = ( $fmid1 $fmid2 $fmid3 )

set worst = 0
set index = 0
foreach target 0.2e9 0.25e9 0.3e9
  let index = $index + 1
  set index = "$&index"
  set best = $bests[$index]
  set fmid = $fmids[$index]
  let bit2 = floor($best / 4)
  let bit1 = floor($best / 2) - 2 * bit2
  let bit0 = $best - 2 * floor($best / 2)
  alterparam b2 = $&bit2
  alterparam b1 = $&bit1
  alterparam b0 = $&bit0

  * control voltage for the target, from the band's slope above vmid
  let vhigh = $vmid + 0.15
  alterparam vc = $&vhigh
  reset
  let tmax = 1 / $target / 50
  tran $&tmax 90n 0 $&tmax
  let vdiff = v(o3p) - v(o3n)
  meas tran ta when vdiff=0 rise=1 from=50n
  meas tran tb when vdiff=0 rise=7 from=50n
  let fhigh = 6 / (tb - ta)
  let vstar = $vmid + 0.15 * ($target - $fmid) / (fhigh - $fmid)
  set vstar = "$&vstar"
  alterparam vc = $vstar

  * supply 1 % up, then 1 % down; 100 ns for vreg to settle after the ring starts
  let vup = $vnom * 1.01
  alterparam vsup = $&vup
  reset
  let tmax = 1 / $target / 100
  tran $&tmax 170n 0 $&tmax
  let vdiff = v(o3p) - v(o3n)
  meas tran ta when vdiff=0 rise=1 from=100n
  meas tran tb when vdiff=0 rise=13 from=100n
  let fup = 12 / (tb - ta)
  set fup = "$&fup"
  let vdown = $vnom * 0.99
  alterparam vsup = $&vdown
  reset
  let tmax = 1 / $target / 100
  tran $&tmax 170n 0 $&tmax
  let vdiff = v(o3p) - v(o3n)
  meas tran ta when vdiff=0 rise=1 from=100n
  meas tran tb when vdiff=0 rise=13 from=100n
  let fdown = 12 / (tb - ta)
  alterparam vsup = $vnom

  let pushing = 100 * ($fup - fdown) / (0.5 * ($fup + fdown)) / 2
  let fghz = 0.5 * ($fup + fdown) / 1e9
  echo "point: target $target Hz, band $best, vctrl $vstar V, f $&fghz GHz, pushing $&pushing %/%"
  let size = abs(pushing)
  if size > $worst
    set worst = "$&size"
  end
end
echo "pushing_pct_per_pct = $worst"
* the run's own time, read by bench/run_times.py for the bench time table
rusage totalcputime
.endc
.end
