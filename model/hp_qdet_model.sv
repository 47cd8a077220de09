// hp_qdet: averaged XOR error with an input-referred offset, decided at the strobe
`timescale 1ns/1fs

module hp_qdet_model (
  input  real  iq_error_deg,
  input  logic swap,
  input  logic strobe,
  input  logic pd,
  output logic dec
);
  import hp_model_pkg::*;

  real gain, offset, tau, decide;
  real average, target, t_last;

  initial begin
    gain    = param("qdet_gain_v_per_deg");
    offset  = param("qdet_offset_deg");
    tau     = param("qdet_tau_s") * 1e9;
    decide  = param("qdet_decide_s") * 1e9;
    average = 0.0;
    target  = 0.0;
    t_last  = 0.0;
    dec = 1'b0;
  end

  // first-order settling toward gain (+-error + offset); swap exchanges the inputs, so only the error flips
  task automatic advance();
    average = target + (average - target) * $exp(-($realtime - t_last) / tau);
    t_last = $realtime;
  endtask

  always @(iq_error_deg or swap) begin
    advance();
    target = gain * ((swap ? -iq_error_deg : iq_error_deg) + offset);
  end

  // dec = 1 when Q lags by more than 90 degrees (swap = 0), held by the latch to the next strobe
  always @(posedge strobe) if (!pd) begin
    advance();
    dec <= #(decide) (average > 0.0);
  end
endmodule
