// hp_ringbuf: delay on vbuf to the polyphase, and the divider tap on vdd
`timescale 1ns/1fs

module hp_ringbuf_model (
  input  logic ck,
  input  real  vbuf,
  input  real  vdd,
  output logic ckp,
  output logic ckdiv
);
  import hp_model_pkg::*;

  real delay, k_vbuf, vbuf_nom, div_delay;

  initial begin
    delay     = param("ringbuf_delay_s") * 1e9;
    k_vbuf    = param("ringbuf_kvbuf_s_per_v") * 1e9;
    vbuf_nom  = param("reg_buf_vout_v");
    div_delay = param("ringbuf_div_delay_s") * 1e9;
    ckp = 1'b0;
    ckdiv = 1'b0;
  end

  // delay = ringbuf_delay + k_vbuf (vbuf - vbuf_nom), fixed at the input edge
  always @(ck) begin
    ckp <= #(delay + k_vbuf * (vbuf - vbuf_nom)) ck;
    ckdiv <= #(div_delay) ck;
  end
endmodule
