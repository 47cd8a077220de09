// Quad bench wrapper around hp_trim_sar for the closed run through d_cosim: reset at time zero, one
// start on the reference, then both searches on the real detector. It drives every logic pin of the
// analog side, so HALF and PAIR (as in quad_trim) choose the search with no change to the deck.
`timescale 1ns/1fs

module quad_sar #(
  parameter int HALF = 0,
  parameter int PAIR = 0
) (
  input  logic       ref_clk,
  input  logic       dec,
  output logic       swap,
  output logic       strobe,
  output logic [4:0] trim_i,
  output logic [4:0] trim_q,
  output logic [7:0] dtrim_i,
  output logic [7:0] dtrim_q,
  output logic [1:0] mode,
  output logic       done,
  output logic       cal_fail
);

  logic   rst_n, start;
  integer trial;

  quad_trim #(.HALF(HALF), .PAIR(PAIR)) trim (
    .clk(ref_clk), .rst_n(rst_n), .start(start), .dec(dec), .swap(swap), .strobe(strobe),
    .trim_i(trim_i), .trim_q(trim_q), .dtrim_i(dtrim_i), .dtrim_q(dtrim_q), .mode(mode), .done(done),
    .cal_fail(cal_fail), .trial(trial)
  );

  initial begin
    rst_n = 1'b0;
    start = 1'b0;
    #0.01 rst_n = 1'b1;
    start = 1'b1;
    @(posedge ref_clk) #0.01 start = 1'b0;
  end

endmodule
