// hp_pfd: tri-state detector with a reset delay, and the wide-pulse flag
`timescale 1ns/1fs

module hp_pfd_model (
  input  logic ref_in,
  input  logic fb,
  input  logic en,
  output logic up,
  output logic dn,
  output logic wide
);
  import hp_model_pkg::*;

  real clock_delay, reset_delay, sample_delay;
  logic ref_late, fb_late, wide_up, wide_dn;

  initial begin
    clock_delay  = param("pfd_clock_delay_s") * 1e9;
    reset_delay  = param("pfd_reset_delay_s") * 1e9;
    sample_delay = param("pfd_wide_sample_s") * 1e9;
    up = 1'b0;
    dn = 1'b0;
    wide_up = 1'b0;
    wide_dn = 1'b0;
    ref_late = 1'b0;
    fb_late = 1'b0;
  end

  always @(posedge ref_in) if (en) up <= #(clock_delay) 1'b1;
  always @(posedge fb) if (en) dn <= #(clock_delay) 1'b1;

  // both high: the AND clears both after the reset path
  always @(posedge up or posedge dn) if (up && dn) begin
    up <= #(reset_delay) 1'b0;
    dn <= #(reset_delay) 1'b0;
  end

  always @(negedge en) begin
    up <= 1'b0;
    dn <= 1'b0;
    wide_up <= 1'b0;
    wide_dn <= 1'b0;
  end

  // UP sampled a fixed time after it rises, DN the same after fb, so a pulse wider than that is flagged;
  // each flag is held to its next sample
  always @(ref_in) ref_late <= #(clock_delay + sample_delay) ref_in;
  always @(fb) fb_late <= #(clock_delay + sample_delay) fb;
  always @(posedge ref_late) if (en) wide_up <= up;
  always @(posedge fb_late) if (en) wide_dn <= dn;
  assign wide = wide_up | wide_dn;
endmodule
