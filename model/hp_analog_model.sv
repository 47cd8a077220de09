// Real-number model of hubphase_analog: the blocks wired as the analog top wires their cells.
// SystemVerilog reserves "ref", so the reference pin is ref_clk here.
`timescale 1ns/1fs

module hp_analog_model #(
  // 1 for runs that start in lock with the supply long up (both regulators at their level from time 0)
  parameter bit SETTLED = 1'b0
) (
  input  real        vdd,
  input  logic       pd,
  input  logic       en,
  input  logic       rst_n,
  input  logic       hold,
  input  logic       bypass,
  input  logic       ref_clk,
  input  logic [2:0] n,
  input  logic [2:0] band,
  input  logic [5:0] trim_i,
  input  logic [5:0] trim_q,
  input  logic [7:0] dtrim_i,
  input  logic [7:0] dtrim_q,
  input  logic [1:0] mode,
  input  logic       swap,
  input  logic       strobe,
  output logic       i_p,
  output logic       q_p,
  output logic       i_n,
  output logic       q_n,
  output logic       fb,
  output logic       up,
  output logic       dn,
  output logic       wide,
  output logic       dec,
  output logic       vreg_ok,
  output logic       vbuf_ok,
  output real        vctrl
);
  import hp_model_pkg::*;

  real vmid, vreg, vbuf, icp, freq_hz, iq_error_deg;
  logic ring_ck, ckp, ckdiv, poly_i, poly_q;

  initial vmid = param("bias_vmid_v");

  // supplies
  hp_reg_model #(.NAME("reg_ring"), .SETTLED(SETTLED)) reg_ring (.vdd, .pd, .vout(vreg), .vout_ok(vreg_ok));
  hp_reg_model #(.NAME("reg_buf"), .SETTLED(SETTLED)) reg_buf (.vdd, .pd, .vout(vbuf), .vout_ok(vbuf_ok));

  // oscillator and divider
  hp_ring_model ring (.vctrl, .vreg, .pd, .band, .ck(ring_ck), .freq_hz);
  hp_ringbuf_model ringbuf (.ck(ring_ck), .vbuf, .vdd, .ckp, .ckdiv);
  hp_div_model div (.ck(ckdiv), .rst_n, .n, .fb);

  // phase detector, pump and filter
  hp_pfd_model pfd (.ref_in(ref_clk), .fb, .en, .up, .dn, .wide);
  hp_cp_model cp (.up, .dn, .hold, .pd, .vctrl, .vdd, .icp);
  hp_lf_model lf (.icp, .hold, .vmid, .vctrl);

  // four phases
  hp_poly_model poly (.ckp, .vbuf, .freq_hz, .trim_i, .trim_q, .i_out(poly_i), .q_out(poly_q),
                      .iq_error_deg);
  real i_spacing_deg, q_spacing_deg;
  hp_obuf_model #(.NAME("i")) obuf_i (.inp(poly_i), .vdd, .freq_hz, .dtrim(dtrim_i), .outp(i_p), .outn(i_n),
                                      .spacing_deg(i_spacing_deg));
  hp_obuf_model #(.NAME("q")) obuf_q (.inp(poly_q), .vdd, .freq_hz, .dtrim(dtrim_q), .outp(q_p), .outn(q_n),
                                      .spacing_deg(q_spacing_deg));

  // quadrature detector
  hp_qdet_model qdet (.iq_error_deg, .i_spacing_deg, .q_spacing_deg, .mode, .swap, .strobe, .pd, .dec);
endmodule
