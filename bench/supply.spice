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
xpoly 0 ckp ckn vmid 0 0 0 0 0 0 0 0 0 0 poly_ip poly_in poly_qp poly_qn hp_poly
cdiv ckdiv 0 15f

* kick the first stage apart so the ring starts at once
.ic v(o1p)=0 v(o1n)=0.9
.options method=trap

.control
set noaskquit

* every tran starts from the operating point at its own supply, so the regulator's slow gate filter is settled
op
let vnom = v(vdd)
let vmid = v(vmid)
echo "vmid_v = $&vmid"
alterparam vc = $&vmid

* band search at vmid, as the logic does it
let fband = vector(8)
foreach code 0 1 2 3 4 5 6 7
  let bit2 = floor($code / 4)
  let bit1 = floor($code / 2) - 2 * bit2
  let bit0 = $code - 2 * floor($code / 2)
  alterparam b2 = $&bit2
  alterparam b1 = $&bit1
  alterparam b0 = $&bit0
  reset
  let tmax = 2.3e-9 * (1 + 0.1 * $code) / 50
  tran $&tmax 90n 0 $&tmax
  let vdiff = v(o3p) - v(o3n)
  meas tran ta when vdiff=0 rise=1 from=50n
  meas tran tb when vdiff=0 rise=7 from=50n
  let fband[$code] = 6 / (tb - ta)
end

let worst = 0
foreach target 0.2e9 0.25e9 0.3e9
  let best = 0
  foreach code 1 2 3 4 5 6 7
    if abs(fband[$code] - $target) < abs(fband[best] - $target)
      let best = $code
    end
  end
  let bit2 = floor(best / 4)
  let bit1 = floor(best / 2) - 2 * bit2
  let bit0 = best - 2 * floor(best / 2)
  alterparam b2 = $&bit2
  alterparam b1 = $&bit1
  alterparam b0 = $&bit0

  * control voltage for the target, from the band's slope above vmid
  let vhigh = vmid + 0.15
  alterparam vc = $&vhigh
  reset
  let tmax = 1 / $target / 50
  tran $&tmax 90n 0 $&tmax
  let vdiff = v(o3p) - v(o3n)
  meas tran ta when vdiff=0 rise=1 from=50n
  meas tran tb when vdiff=0 rise=7 from=50n
  let fhigh = 6 / (tb - ta)
  let vstar = vmid + 0.15 * ($target - fband[best]) / (fhigh - fband[best])
  alterparam vc = $&vstar

  * supply 1 % up, then 1 % down; 100 ns for vreg to settle after the ring starts
  let tmax = 1 / $target / 100
  let vup = vnom * 1.01
  alterparam vsup = $&vup
  reset
  tran $&tmax 170n 0 $&tmax
  let vdiff = v(o3p) - v(o3n)
  meas tran ta when vdiff=0 rise=1 from=100n
  meas tran tb when vdiff=0 rise=13 from=100n
  let fup = 12 / (tb - ta)
  let vdown = vnom * 0.99
  alterparam vsup = $&vdown
  reset
  tran $&tmax 170n 0 $&tmax
  let vdiff = v(o3p) - v(o3n)
  meas tran ta when vdiff=0 rise=1 from=100n
  meas tran tb when vdiff=0 rise=13 from=100n
  let fdown = 12 / (tb - ta)
  alterparam vsup = $&vnom

  let pushing = 100 * (fup - fdown) / (0.5 * (fup + fdown)) / 2
  let fghz = 0.5 * (fup + fdown) / 1e9
  echo "point: target $target Hz, band $&best, vctrl $&vstar V, f $&fghz GHz, pushing $&pushing %/%"
  if abs(pushing) > worst
    let worst = abs(pushing)
  end
end
echo "pushing_pct_per_pct = $&worst"
.endc
.end
