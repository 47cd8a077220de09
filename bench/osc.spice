hp_ring oscillator bands over the control window

.param vc=0.85 b2=0 b1=0 b0=0

* supply and bias
vsup vdd 0 {vdd}

* bias and the two regulators; vsense carries the ring's current
xbias vdd 0 pd ib_cp ib_buf ib_det vref_reg vmid hp_bias
xregring vdd 0 pd vref_reg vreg_out vreg_ok hp_reg
xregbuf vdd 0 pd vref_reg vbuf vbuf_ok hp_reg
vsense vreg_out vreg 0

* band code and power-down, vdd logic through a source resistance
vb2 band2_src 0 {vdd*b2}
vb1 band1_src 0 {vdd*b1}
vb0 band0_src 0 {vdd*b0}
rb2 band2_src band[2] 1k
rb1 band1_src band[1] 1k
rb0 band0_src band[0] 1k
vpd pd_src 0 0
rpd pd_src pd 1k

* control voltage through 15 kOhm and 1.4 pF, the first cut of the loop filter's R1 and C2
vctl vctrl_src 0 {vc}
rctl vctrl_src vctrl 15k
cctl vctrl 0 1.4p

* device under test
xring vreg 0 pd vctrl band[2] band[1] band[0] o1p o1n o2p o2n o3p o3n hp_ring

* load: hp_ringbuf on vbuf
vbypass bypass_src 0 0
rbypass bypass_src bypass 1k
rrefin bypass_src refin 1k
xbuf vdd vbuf 0 bypass refin o1p o1n o2p o2n o3p o3n ckp ckn ckdiv hp_ringbuf

* ringbuf loads: hp_poly at trim code 0, and a stand-in of the divider's clock input
xpoly 0 ckp ckn vmid 0 0 0 0 0 0 0 0 0 0 poly_ip poly_in poly_qp poly_qn hp_poly
cdiv ckdiv 0 15f

* start from a kicked operating point
.ic v(o1p)=0 v(o1n)=0.9
.options method=trap

.control
set noaskquit
shell rm -f osc_points.txt osc_current.txt

foreach code 0 1 2 3 4 5 6 7
  let bit2 = floor($code / 4)
  let bit1 = floor($code / 2) - 2 * bit2
  let bit0 = $code - 2 * floor($code / 2)
  alterparam b2 = $&bit2
  alterparam b1 = $&bit1
  alterparam b0 = $&bit0

  * about 14 periods of the band at tt, so that the slow corner still gives 8
  let period = 2.6e-9 * (1 + 0.28 * $code)
  let tstop = 14 * period
  let tmax = period / 70

  foreach vctrl 0.4 0.6 0.85 1.1 1.3
    alterparam vc = $vctrl
    reset
    tran $&tmax $&tstop 0 $&tmax

    let vdiff = v(o3p) - v(o3n)
    meas tran tfirst when vdiff=0 rise=3
    meas tran tlast when vdiff=0 rise=8
    meas tran iring avg i(vsense) from=tfirst to=tlast
    let freq = 5 / (tlast - tfirst)
    let current = iring
    echo "$code $vctrl $&freq" >> osc_points.txt
    echo "$code $vctrl $&current" >> osc_current.txt
  end
end
.endc
.end
