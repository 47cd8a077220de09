hp_poly alone: quadrature and trim reach at the fundamental, small signal, from the driver's network into hp_obuf's input pairs
* The bias levels and the driver's summing and filter network are those of the poly bench. Each of
* hp_ringbuf's four output inverters is an AC source behind its on-resistance, A and B 60 deg apart.
.param vbuf_level={vdd < 1.75 ? 0.9387 : (vdd > 1.85 ? 0.8852 : 0.9067)}
.param vmid_level={vdd < 1.75 ? 0.8514 : (vdd > 1.85 ? 0.8295 : 0.8366)}
.param nbf_level={vdd < 1.75 ? 0.6898 : (vdd > 1.85 ? 0.7406 : 0.7152)}

* supply and bias
vvdd vdd 0 {vdd}
vvbuf vbuf 0 {vbuf_level}
vvmid vmid 0 {vmid_level}
vnbf nbf 0 {nbf_level}

* source: the four inverters at the mean of their swing, 150 ohm each
vdp_a dp_a_src 0 dc {vbuf_level/2} ac 0.5 0
vdp_b dp_b_src 0 dc {vbuf_level/2} ac 0.5 -60
vdn_a dn_a_src 0 dc {vbuf_level/2} ac 0.5 180
vdn_b dn_b_src 0 dc {vbuf_level/2} ac 0.5 120
rdp_a dp_a_src dp_a 150
rdp_b dp_b_src dp_b 150
rdn_a dn_a_src dn_a 150
rdn_b dn_b_src dn_b 150
cw_dp_a dp_a 0 20f
cw_dn_a dn_a 0 20f
cw_dp_b dp_b 0 20f
cw_dn_b dn_b 0 20f

* source: summing resistors and the two RC sections, as in hp_ringbuf
xrsp_a ckp_sum dp_a 0 sky130_fd_pr__res_high_po W=2.85 L=1.29
xrsn_a ckn_sum dn_a 0 sky130_fd_pr__res_high_po W=2.85 L=1.29
xrsp_b ckp_sum dp_b 0 sky130_fd_pr__res_high_po W=2.85 L=1.29
xrsn_b ckn_sum dn_b 0 sky130_fd_pr__res_high_po W=2.85 L=1.29
xclp1 ckp_sum ckn_sum sky130_fd_pr__cap_mim_m3_1 W=13 L=13 MF=1
xclp2 ckn_sum ckp_sum sky130_fd_pr__cap_mim_m3_1 W=13 L=13 MF=1
cw_ckp_sum ckp_sum 0 20f
cw_ckn_sum ckn_sum 0 20f
xrfp ckp ckp_sum 0 sky130_fd_pr__res_high_po W=2.85 L=0.85
xrfn ckn ckn_sum 0 sky130_fd_pr__res_high_po W=2.85 L=0.85
xclf1 ckp ckn sky130_fd_pr__cap_mim_m3_1 W=13 L=13 MF=1
xclf2 ckn ckp sky130_fd_pr__cap_mim_m3_1 W=13 L=13 MF=1
cw_ckp ckp 0 20f
cw_ckn ckn 0 20f

* trim codes: each side's six bits from one source through the logic's buf_1 drivers
vti ti_in 0 0
vtq tq_in 0 0
xdti5 ti_in 0 0 vdd vdd ti5 sky130_fd_sc_hd__buf_1
xdti4 ti_in 0 0 vdd vdd ti4 sky130_fd_sc_hd__buf_1
xdti3 ti_in 0 0 vdd vdd ti3 sky130_fd_sc_hd__buf_1
xdti2 ti_in 0 0 vdd vdd ti2 sky130_fd_sc_hd__buf_1
xdti1 ti_in 0 0 vdd vdd ti1 sky130_fd_sc_hd__buf_1
xdti0 ti_in 0 0 vdd vdd ti0 sky130_fd_sc_hd__buf_1
xdtq5 tq_in 0 0 vdd vdd tq5 sky130_fd_sc_hd__buf_1
xdtq4 tq_in 0 0 vdd vdd tq4 sky130_fd_sc_hd__buf_1
xdtq3 tq_in 0 0 vdd vdd tq3 sky130_fd_sc_hd__buf_1
xdtq2 tq_in 0 0 vdd vdd tq2 sky130_fd_sc_hd__buf_1
xdtq1 tq_in 0 0 vdd vdd tq1 sky130_fd_sc_hd__buf_1
xdtq0 tq_in 0 0 vdd vdd tq0 sky130_fd_sc_hd__buf_1
cwti5 ti5 0 4f
cwti4 ti4 0 4f
cwti3 ti3 0 4f
cwti2 ti2 0 4f
cwti1 ti1 0 4f
cwti0 ti0 0 4f
cwtq5 tq5 0 4f
cwtq4 tq4 0 4f
cwtq3 tq3 0 4f
cwtq2 tq2 0 4f
cwtq1 tq1 0 4f
cwtq0 tq0 0 4f

* device under test
xpoly 0 ckp ckn vmid ti5 ti4 ti3 ti2 ti1 ti0 tq5 tq4 tq3 tq2 tq1 tq0 poly_ip poly_in poly_qp poly_qn hp_poly

* load: hp_obuf's first stage on each pair, as in its schematic
* The stages behind it hang on a1 and b1, whose pole lies far above the carrier, so they are left out.
xmti ti nbf 0 0 sky130_fd_pr__nfet_01v8 L=1 W=16 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=5 m=5
xmipi ai poly_ip ti 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=24 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xmini bi poly_in ti 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=24 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xrai ai vdd 0 sky130_fd_pr__res_high_po W=1.41 L=10
xrbi bi vdd 0 sky130_fd_pr__res_high_po W=1.41 L=10
cw_ti ti 0 5f
cw_ai ai 0 5f
cw_bi bi 0 5f
xmtq tq nbf 0 0 sky130_fd_pr__nfet_01v8 L=1 W=16 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=5 m=5
xmipq aq poly_qp tq 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=24 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xminq bq poly_qn tq 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=24 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xraq aq vdd 0 sky130_fd_pr__res_high_po W=1.41 L=10
xrbq bq vdd 0 sky130_fd_pr__res_high_po W=1.41 L=10
cw_tq tq 0 5f
cw_aq aq 0 5f
cw_bq bq 0 5f

* analysis: codes 0, +63 and -63, one frequency each
.csparam fvco={fvco_ghz*1e9}
.csparam vhigh={vdd}
.control
foreach code 0 63 -63
  alter vti dc = 0
  alter vtq dc = 0
  if $code > 0
    alter vtq dc = $&vhigh
  end
  if $code < 0
    alter vti dc = $&vhigh
  end
  ac lin 1 $&fvco $&fvco
  let ph_ip = cph(v(poly_ip)) * 180 / pi
  let ph_qp = cph(v(poly_qp)) * 180 / pi
  let ph_in = cph(v(poly_in)) * 180 / pi
  let ph_qn = cph(v(poly_qn)) * 180 / pi
  let ph_i = cph(v(poly_ip) - v(poly_in)) * 180 / pi
  let ph_q = cph(v(poly_qp) - v(poly_qn)) * 180 / pi
  echo "$code $&ph_ip $&ph_qp $&ph_in $&ph_qn $&ph_i $&ph_q" >> poly_ac.txt
end
rusage totalcputime
.endc
.end
