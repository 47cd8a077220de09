hp_ring oscillator bands over the control window

.param vc=0.85 b2=0 b1=0 b0=0

* supply and bias
vsup vdd 0 {vdd}

* vreg stand-in for hp_bias and hp_reg until they are netlisted: 0.9 V through a kit resistor
vreg_src vreg_in 0 0.9
xrreg vreg vreg_in 0 sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4
xcreg vreg 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4

* band code and power-down, vdd logic through a source resistance
vb2 band2_src 0 {vdd*b2}
vb1 band1_src 0 {vdd*b1}
vb0 band0_src 0 {vdd*b0}
rb2 band2_src band[2] 1k
rb1 band1_src band[1] 1k
rb0 band0_src band[0] 1k
vpd pd_src 0 0
rpd pd_src pd 1k

* control voltage through R1 and C2 of the loop filter
vctl vctrl_src 0 {vc}
rctl vctrl_src vctrl 15k
cctl vctrl 0 1.4p

* device under test
xring vreg 0 pd vctrl band[2] band[1] band[0] o1p o1n o2p o2n o3p o3n hp_ring

* load: hp_ringbuf on a vbuf stand-in like the one on vreg
vbuf_src vbuf_in 0 0.9
xrbuf vbuf vbuf_in 0 sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4
xcbuf vbuf 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4
vbypass bypass_src 0 0
rbypass bypass_src bypass 1k
rrefin bypass_src refin 1k
xbuf vdd vbuf 0 bypass refin o3p o3n ckp ckn ckdiv hp_ringbuf

* ringbuf loads: hp_poly input stand-in (1.5 kOhm and 1 pF a side), hp_div clock input stand-in
rpoly_p ckp poly_p 1.5k
cpoly_p poly_p 0 1p
rpoly_n ckn poly_n 1.5k
cpoly_n poly_n 0 1p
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
    meas tran iring avg i(vreg_src) from=tfirst to=tlast
    let freq = 5 / (tlast - tfirst)
    let current = -iring
    echo "$code $vctrl $&freq" >> osc_points.txt
    echo "$code $vctrl $&current" >> osc_current.txt
  end
end
.endc
.end
