// hp_poly: I and Q a quarter period apart, the error moved by the trim codes
`timescale 1ns/1fs

module hp_poly_model (
  input  logic       ckp,
  input  real        vbuf,
  input  real        freq_hz,
  input  logic [5:0] trim_i,
  input  logic [5:0] trim_q,
  output logic       i_out,
  output logic       q_out,
  output real        iq_error_deg
);
  import hp_model_pkg::*;

  real delay, k_vbuf, vbuf_nom, static_error, trim_slope;

  initial begin
    delay        = param("poly_delay_s") * 1e9;
    k_vbuf       = param("poly_kvbuf_s_per_v") * 1e9;
    vbuf_nom     = param("reg_buf_vout_v");
    static_error = param("poly_iq_error_deg");
    trim_slope   = param("poly_trim_deg_per_code_hz");
    i_out = 1'b0;
    q_out = 1'b0;
  end

  // error = static error + slope f (trim_q - trim_i); Q side capacitance makes Q lag more
  always @* iq_error_deg = static_error
                           + trim_slope * freq_hz * ($itor(trim_q) - $itor(trim_i));

  // Q follows I by a quarter of the present period plus the error
  always @(ckp) begin
    real d, period;
    d = delay + k_vbuf * (vbuf - vbuf_nom);
    period = 1e9 / freq_hz;
    i_out <= #(d) ckp;
    q_out <= #(d + period * (0.25 + iq_error_deg / 360.0)) ckp;
  end
endmodule
