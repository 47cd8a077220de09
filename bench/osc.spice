hp_ring oscillator bands, vctrl ramped across the control window in each band

.param b2=0 b1=0 b0=0
.param tramp=435n

* supply, bias and both regulators; vsense carries the ring's current
vsup vdd 0 {vdd}
xbias vdd 0 pd ib_cp ib_buf ib_det vref_reg vmid hp_bias
xregring vdd 0 pd vref_reg vreg_out vreg_ok hp_reg
xregbuf vdd 0 pd vref_reg vbuf vbuf_ok hp_reg
vsense vreg_out vreg 0

* band code and power-down, vdd logic through 1 kOhm
vb2 band2_src 0 {vdd*b2}
vb1 band1_src 0 {vdd*b1}
vb0 band0_src 0 {vdd*b0}
rb2 band2_src band[2] 1k
rb1 band1_src band[1] 1k
rb0 band0_src band[0] 1k
vpd pd_src 0 0
rpd pd_src pd 1k

* control: a slow ramp through 1 kOhm into the loop filter
* The ramp moves vctrl by about 10 mV a ring cycle, so each cycle is read at the mean vctrl it saw.
vctl vctrl_src 0 pwl(0 0.34 20n 0.34 {20n+tramp} 1.45)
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
set wr_singlescale
set wr_vecnames
shell rm -f osc_band*.dat

foreach code 0 1 2 3 4 5 6 7
  let bit2 = floor($code / 4)
  let bit1 = floor($code / 2) - 2 * bit2
  let bit0 = $code - 2 * floor($code / 2)
  alterparam b2 = $&bit2
  alterparam b1 = $&bit1
  alterparam b0 = $&bit0
  reset

  * 50 steps a cycle at the band's fastest end, fast corner
  let tmax = 2.3e-9 * (1 + 0.1 * $code) / 50
  tran $&tmax 470n 0 $&tmax
  let vdiff = v(o3p) - v(o3n)
  let iring = i(vsense)
  wrdata osc_band{$code}.dat vdiff v(vctrl) iring v(vmid) v(vreg)
end
* the run's own time, read by bench/run_times.py for the bench time table
rusage totalcputime
.endc
.end
