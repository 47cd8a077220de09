hp_bias and hp_reg headroom, supply rejection and start-up at the vbuf load

* supply and bias
vsup vdd0 0 {vdd}
vstep vdd vdd0 0 ac 1
vpd pd 0 0
vsense_bias vdd vdd_bias 0
vsense_reg vdd vdd_reg 0

* bias loads, the diode-connected PMOS of each consumer
vsense_cp vdd dcp 0
vsense_buf vdd dbuf 0
vsense_det vdd ddet 0
xdcp ib_cp ib_cp dcp vdd sky130_fd_pr__pfet_01v8 W=2 L=1
xdbuf ib_buf ib_buf dbuf vdd sky130_fd_pr__pfet_01v8 W=2 L=1
xddet ib_det ib_det ddet vdd sky130_fd_pr__pfet_01v8 W=2 L=1

* vmid test current, zero except in the output resistance run
ivmid 0 vmid dc 0 ac 0

* device under test
xbias vdd_bias 0 pd ib_cp ib_buf ib_det vref_reg vmid hp_bias
xreg vdd_reg 0 pd vref_reg vbuf vbuf_ok hp_reg

* load: stand-in for hp_ringbuf
* A res_high_po drawing about 2.4 mA from vbuf at tt, inside the buffer's 2 to 4 mA, and 2 pF of MIM stand in
* for hp_ringbuf, so the switching peaks are not in this bench.
vsense_load vbuf vload 0
xrload vload 0 0 sky130_fd_pr__res_high_po W=5.73 L=5.2
xcload vbuf 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1

* start-up copy, vdd ramped from 0 in 1 us
vramp rdd 0 pwl(0 0 1u {vdd})
vsense_rcp rdd rdcp 0
xdrcp rib_cp rib_cp rdcp rdd sky130_fd_pr__pfet_01v8 W=2 L=1
xdrbuf rib_buf rib_buf rdd rdd sky130_fd_pr__pfet_01v8 W=2 L=1
xdrdet rib_det rib_det rdd rdd sky130_fd_pr__pfet_01v8 W=2 L=1
xrbias rdd 0 pd rib_cp rib_buf rib_det rvref_reg rvmid hp_bias
xrreg rdd 0 pd rvref_reg rvbuf rvbuf_ok hp_reg
xrrload rvbuf 0 0 sky130_fd_pr__res_high_po W=5.73 L=5.2
xrcload rvbuf 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
* vref_reg charges both regulators' gate filters at start-up, so the ring's regulator is here too
xrregring rdd 0 pd rvref_reg rvreg rvreg_ok hp_reg
xrrloadring rvreg 0 0 sky130_fd_pr__res_high_po W=5.73 L=5.2

.control
* operating point
op
let headroom_mv = (v(vdd) - v(vref_reg)) * 1000
let vreg_v = v(vbuf)
let vmid_v = v(vmid)
let ib_cp_ua = i(vsense_cp) * 1e6
let ib_buf_ua = i(vsense_buf) * 1e6
let ib_det_ua = i(vsense_det) * 1e6
let load_ma = i(vsense_load) * 1e3
let bias_uw = v(vdd) * (i(vsense_bias) + i(vsense_cp) + i(vsense_buf) + i(vsense_det)) * 1e6
let reg_uw = v(vdd) * i(vsense_reg) * 1e6
let reg_quiescent_uw = v(vdd) * (i(vsense_reg) - i(vsense_load)) * 1e6
let vreg_ok_v = v(vbuf_ok)
print headroom_mv vreg_v vmid_v ib_cp_ua ib_buf_ua ib_det_ua load_ma bias_uw reg_uw reg_quiescent_uw vreg_ok_v
set vreg_op = "$&vreg_v"
set ib_op = "$&ib_cp_ua"

* dc supply sensitivity, 10 mV step
dc vstep 0 0.01 0.01
let dvreg_dvdd = (v(vbuf)[1] - v(vbuf)[0]) / 0.01
let dvref_dvdd = (v(vref_reg)[1] - v(vref_reg)[0]) / 0.01
print dvreg_dvdd dvref_dvdd

* rejection from vdd to vbuf
ac dec 20 1k 1g
meas ac vdd_to_vreg_20mhz_db find vdb(vbuf) at=20e6
meas ac vdd_to_vreg_worst_db max vdb(vbuf) from=1e3 to=20e6
let psrr_20mhz_db = -vdd_to_vreg_20mhz_db
let psrr_worst_db = -vdd_to_vreg_worst_db
print psrr_20mhz_db psrr_worst_db

* vmid output resistance
alter vstep acmag = 0
alter ivmid acmag = 1
ac lin 1 10k 10k
let vmid_rout_kohm = mag(v(vmid)) / 1000
print vmid_rout_kohm

* start-up from a 1 us supply ramp
tran 5n 40u
let vreg_error = abs(v(rvbuf) / $vreg_op - 1) gt 0.02
let ib_error = abs(i(vsense_rcp) * 1e6 / $ib_op - 1) gt 0.05
meas tran vreg_settle_s when vreg_error = 0.5 cross=last
meas tran ib_settle_s when ib_error = 0.5 cross=last
let startup_us = max(vreg_settle_s, ib_settle_s) * 1e6
let last = length(vreg_error) - 1
let startup_ok = (vreg_error[last] eq 0) and (ib_error[last] eq 0) and (v(rvbuf_ok)[last] gt v(rdd)[last] / 2)
print startup_us startup_ok
* the run's own time, read by bench/run_times.py for the bench time table
rusage totalcputime
.endc
.end
