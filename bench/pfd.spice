hp_pfd reset path and wide flag, fb aligned, 0.5 ns late and 2 ns late

* supply and bias
.param period=20n tfirst=10n
Vdd vdd 0 {vdd}
* case a and its pump draw from their own source, for the power figure
Vdda vdda 0 {vdd}
Vvmid vmid 0 0.85
Vvctrl vctrl 0 0.85
Vlow low 0 0

* stimulus
* Every source drives a kit inverter, so the pulses below are the inverse of what the PFD sees.
Ven en_src 0 PULSE({vdd} 0 2n 50p 50p 1 1)
Xen en_src 0 0 vdd vdd en sky130_fd_sc_hd__inv_2
Vref ref_src 0 PULSE({vdd} 0 {tfirst} 50p 50p {period/2} {period})
Vfba fba_src 0 PULSE({vdd} 0 {tfirst+10p} 50p 50p {period/2} {period})
Vfbb fbb_src 0 PULSE({vdd} 0 {tfirst+0.5n} 50p 50p {period/2} {period})
Vfbc fbc_src 0 PULSE({vdd} 0 {tfirst+2n} 50p 50p {period/2} {period})

* case a: fb 10 ps late
Xrefa ref_src 0 0 vdd vdd refa sky130_fd_sc_hd__inv_1
Xfba fba_src 0 0 vdd vdd fba sky130_fd_sc_hd__inv_1
Xpfda vdda 0 en refa fba upa dna widea hp_pfd

* case b: fb 0.5 ns late
Xrefb ref_src 0 0 vdd vdd refb sky130_fd_sc_hd__inv_1
Xfbb fbb_src 0 0 vdd vdd fbb sky130_fd_sc_hd__inv_1
Xpfdb vdd 0 en refb fbb upb dnb wideb hp_pfd

* case c: fb 2 ns late
Xrefc ref_src 0 0 vdd vdd refc sky130_fd_sc_hd__inv_1
Xfbc fbc_src 0 0 vdd vdd fbc sky130_fd_sc_hd__inv_1
Xpfdc vdd 0 en refc fbc upc dnc widec hp_pfd

* load: hp_cp, ib_cp from a resistor
* The 105k res_high_po stands in for the hp_bias sink (10 uA at a 0.75 V diode drop).
Xcpa vdda 0 low ibcpa upa dna low vmid vctrl hp_cp
Xriba ibcpa 0 0 sky130_fd_pr__res_high_po W=0.35 L=110
Xcpb vdd 0 low ibcpb upb dnb low vmid vctrl hp_cp
Xribb ibcpb 0 0 sky130_fd_pr__res_high_po W=0.35 L=110
Xcpc vdd 0 low ibcpc upc dnc low vmid vctrl hp_cp
Xribc ibcpc 0 0 sky130_fd_pr__res_high_po W=0.35 L=110

* load: wide into a logic flip-flop
* The logic clock has its own inverter, so ref and fb see equal loads.
Cwa widea 0 2f
Xloga ref_src 0 0 vdd vdd logcka sky130_fd_sc_hd__inv_1
Xsa logcka widea en 0 0 vdd vdd sampa sky130_fd_sc_hd__dfrtp_1
Cwb wideb 0 2f
Xlogb ref_src 0 0 vdd vdd logckb sky130_fd_sc_hd__inv_1
Xsb logckb wideb en 0 0 vdd vdd sampb sky130_fd_sc_hd__dfrtp_1
Cwc widec 0 2f
Xlogc ref_src 0 0 vdd vdd logckc sky130_fd_sc_hd__inv_1
Xsc logckc widec en 0 0 vdd vdd sampc sky130_fd_sc_hd__dfrtp_1

* analysis
.options method=trap
.tran 5p 112n 0 20p

* measures
* The flag is read 1 ns before each of the five ref edges that follow, as the logic samples it. Every
* cycle after the first repeats the one before, so five show what ten did.
.control
run
let half = mean(v(vdd))/2
meas tran up_rise when v(upa)=half rise=3
meas tran up_fall when v(upa)=half fall=3
meas tran dn_rise when v(dna)=half rise=3
meas tran dn_fall when v(dna)=half fall=3
let up_width = up_fall - up_rise
let dn_width = dn_fall - dn_rise
let reset_path_ns = 1e9 * (up_width + dn_width + abs(up_width - dn_width)) / 2
print reset_path_ns
meas tran lock_skew trig v(refa) val=half rise=3 targ v(fba) val=half rise=3
let lock_skew_ps = 1e12 * lock_skew
meas tran ia avg i(vdda) from=30n to=110n
let pfd_cp_power_uw = -1e6 * ia * mean(v(vdd))
print lock_skew_ps pfd_cp_power_uw

let wide_in_lock = 0
let wide_at_0p5ns = 0
let wide_at_2ns = 0
let cycle = 1
while cycle <= 5
  let tread = 10n + cycle * 20n - 1n
  meas tran flaga find v(widea) at=$&tread
  meas tran flagb find v(wideb) at=$&tread
  meas tran flagc find v(widec) at=$&tread
  let wide_in_lock = wide_in_lock + (flaga gt half)
  let wide_at_0p5ns = wide_at_0p5ns + (flagb gt half)
  let wide_at_2ns = wide_at_2ns + (flagc gt half)
  let cycle = cycle + 1
end
print wide_in_lock wide_at_0p5ns wide_at_2ns
wrdata pfd_wave v(refa) v(fba) v(upa) v(dna) v(widea) v(upc) v(dnc) v(widec) v(xpfdc.ref_sample)
* the run's own time, read by bench/run_times.py for the bench time table
rusage totalcputime
.endc
.end
