hp_poly alone: trim reach at its differential outputs, driven by hp_ringbuf's output stage and loaded by hp_obuf's input pairs
* The configuration carries the drawn block alone, so the driver and the load are built here from the kit's
* devices as in those schematics: hp_ringbuf's last inverters with its summing and filter network, and
* hp_obuf's first stage. Their bias levels are the operating point of hp_bias, hp_reg and hp_obuf at each
* corner (poly bench with those schematics at commit 457ee1d), chosen by the corner's supply.
.param period={1e-9/fvco_ghz}
.param edge=425p
.param tedge=100p
.param settle=8
.param keep=3
.param dwell={(settle+keep)*period}
.param start={12*period}
.param vbuf_level={vdd < 1.75 ? 0.9387 : (vdd > 1.85 ? 0.8852 : 0.9067)}
.param vmid_level={vdd < 1.75 ? 0.8514 : (vdd > 1.85 ? 0.8295 : 0.8366)}
.param nbf_level={vdd < 1.75 ? 0.6898 : (vdd > 1.85 ? 0.7406 : 0.7152)}

* supply and bias
vvdd vdd 0 {vdd}
vvbuf vbuf 0 {vbuf_level}
vvmid vmid 0 {vmid_level}
vnbf nbf 0 {nbf_level}

* source: hp_ringbuf's output inverters, fed by its third stage's phases
* The A and B inverters switch 60 deg apart, and the sum of the two has no third harmonic. The gates swing
* from 0 to 0.07 V above vbuf with 340 ps from 10 to 90 %, as the third stage drives them at tt, 0.25 GHz
* (the same run). There this stand-in reads the error at code 0 within 0.15 deg of the whole hp_ringbuf.
vgpa gpa_src 0 pulse(0 {vbuf_level+0.07} {period/12} {edge} {edge} {period/2-edge} {period})
vgpb gpb_src 0 pulse(0 {vbuf_level+0.07} {3*period/12} {edge} {edge} {period/2-edge} {period})
vgna gna_src 0 pulse(0 {vbuf_level+0.07} {7*period/12} {edge} {edge} {period/2-edge} {period})
vgnb gnb_src 0 pulse(0 {vbuf_level+0.07} {9*period/12} {edge} {edge} {period/2-edge} {period})
rgpa gpa_src s3n_a 50
rgpb gpb_src s3n_b 50
rgna gna_src s3p_a 50
rgnb gnb_src s3p_b 50
xmpdrvp_a dp_a s3n_a vbuf vbuf sky130_fd_pr__pfet_01v8_lvt L=0.35 W=78 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xmndrvp_a dp_a s3n_a 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=13 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xmpdrvn_a dn_a s3p_a vbuf vbuf sky130_fd_pr__pfet_01v8_lvt L=0.35 W=78 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xmndrvn_a dn_a s3p_a 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=13 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xmpdrvp_b dp_b s3n_b vbuf vbuf sky130_fd_pr__pfet_01v8_lvt L=0.35 W=78 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xmndrvp_b dp_b s3n_b 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=13 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xmpdrvn_b dn_b s3p_b vbuf vbuf sky130_fd_pr__pfet_01v8_lvt L=0.35 W=78 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xmndrvn_b dn_b s3p_b 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=13 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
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

* trim codes: -63 (all I-side units), 0, +63 (all Q-side units), one dwell each
* Each bit leaves through a buf_1, the drive of the logic's flip-flop outputs, with 2 fF per fan-out.
vti ti_src 0 pulse({vdd} 0 {start+dwell} {tedge} {tedge} 1 2)
vtq tq_src 0 pulse(0 {vdd} {start+2*dwell} {tedge} {tedge} 1 2)
rti ti_src ti_in 1k
rtq tq_src tq_in 1k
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

* analysis: one transient through the three codes, the last cycles of each dwell kept
.csparam period={period}
.csparam start={start}
.csparam dwell={dwell}
.csparam keep={keep*period}
.options method=trap
.control
set wr_singlescale
set wr_vecnames
let step = period/200
let stop = start + 3*dwell + period/4
tran $&step $&stop $&start
wrdata poly_codes v(poly_ip) v(poly_in) v(poly_qp) v(poly_qn)
echo "period $&period" > sweep_timing.txt
echo "start $&start" >> sweep_timing.txt
echo "dwell $&dwell" >> sweep_timing.txt
echo "keep $&keep" >> sweep_timing.txt
rusage totalcputime
.endc
.end
