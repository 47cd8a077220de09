// hp_qdet: averaged XOR error, or a pair's duty in the duty modes, with an input-referred offset,
// decided at the strobe
`timescale 1ns/1fs

module hp_qdet_model (
  input  real        iq_error_deg,
  input  real        i_spacing_deg,
  input  real        q_spacing_deg,
  input  logic [1:0] mode,
  input  logic       swap,
  input  logic       strobe,
  input  logic       pd,
  output logic       dec
);
  import hp_model_pkg::*;

  real gain, offset, duty_offset, tau, decide;
  real average, target, t_last;
  bit  swap_stuck;

  initial begin
    gain        = param("qdet_gain_v_per_deg");
    offset      = param("qdet_offset_deg");
    duty_offset = param("qdet_duty_offset_deg");
    tau         = param("qdet_tau_s") * 1e9;
    decide      = param("qdet_decide_s") * 1e9;
    swap_stuck  = param("knob_qdet_duty_swap_stuck") != 0.0;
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

  // The knob leaves swap out of the duty modes, as an exchange of the XOR inputs alone would.
  always @(iq_error_deg or i_spacing_deg or q_spacing_deg or mode or swap) begin
    real error;
    bit  exchanged;
    advance();
    case (mode)
      2'b01:   error = i_spacing_deg;
      2'b10:   error = q_spacing_deg;
      default: error = iq_error_deg;
    endcase
    exchanged = swap && !(swap_stuck && (mode == 2'b01 || mode == 2'b10));
    target = gain * ((exchanged ? -error : error) + (mode == 2'b00 ? offset : duty_offset));
  end

  // dec = 1 when Q lags by more than 90 degrees, or in a duty mode when + is high longer (swap = 0),
  // held by the latch to the next strobe
  always @(posedge strobe) if (!pd) begin
    advance();
    dec <= #(decide) (average > 0.0);
  end
endmodule
