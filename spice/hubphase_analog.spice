* hubphase analog top: the leaf cells of cells/ connected as the block diagram shows
* The cells themselves are not included here: signoff supplies them from their netlists.

.subckt hubphase_analog vdd vss pd en rst_n hold bypass ref n[2] n[1] n[0] band[2] band[1] band[0]
+ trim_i[4] trim_i[3] trim_i[2] trim_i[1] trim_i[0] trim_q[4] trim_q[3] trim_q[2] trim_q[1] trim_q[0]
+ dtrim_i[7] dtrim_i[6] dtrim_i[5] dtrim_i[4] dtrim_i[3] dtrim_i[2] dtrim_i[1] dtrim_i[0]
+ dtrim_q[7] dtrim_q[6] dtrim_q[5] dtrim_q[4] dtrim_q[3] dtrim_q[2] dtrim_q[1] dtrim_q[0] mode[1] mode[0]
+ swap strobe i_p q_p i_n q_n fb up dn wide dec vreg_ok vbuf_ok vctrl

* bias and supplies
xbias vdd vss pd ib_cp ib_buf ib_det vref_reg vmid hp_bias
xregring vdd vss pd vref_reg vreg vreg_ok hp_reg
xregbuf vdd vss pd vref_reg vbuf vbuf_ok hp_reg

* oscillator and divider
xring vreg vss pd vctrl band[2] band[1] band[0] o1p o1n o2p o2n o3p o3n hp_ring
xringbuf vdd vbuf vss bypass ref o1p o1n o2p o2n o3p o3n ckp ckn ckdiv hp_ringbuf
xdiv vdd vss rst_n ckdiv n[2] n[1] n[0] fb hp_div

* phase detector, pump and filter
xpfd vdd vss en ref fb up dn wide hp_pfd
xcp vdd vss pd ib_cp up dn hold vmid vctrl hp_cp
xlf vctrl vss hp_lf

* four phases
* hp_poly's sixth bank bit is tied at its code-0 level until the logic's code is widened to it.
xpoly vss ckp ckn vmid vss trim_i[4] trim_i[3] trim_i[2] trim_i[1] trim_i[0]
+ vss trim_q[4] trim_q[3] trim_q[2] trim_q[1] trim_q[0] poly_ip poly_in poly_qp poly_qn hp_poly
xobufi vdd vss pd ib_buf vref_reg poly_ip poly_in dtrim_i[7] dtrim_i[6] dtrim_i[5] dtrim_i[4] dtrim_i[3] dtrim_i[2] dtrim_i[1] dtrim_i[0] i_p i_n obuf_nbf obuf_ncasf hp_obuf
xobufq vdd vss pd ib_buf vref_reg poly_qp poly_qn dtrim_q[7] dtrim_q[6] dtrim_q[5] dtrim_q[4] dtrim_q[3] dtrim_q[2] dtrim_q[1] dtrim_q[0] q_p q_n obuf_nbf obuf_ncasf hp_obuf

* quadrature detector
xqdet vdd vss pd ib_det i_p i_n q_p q_n swap strobe mode[1] mode[0] dec hp_qdet
.ends
