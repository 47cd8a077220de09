// Log of the trim searches for the quad bench: each decision, each search's result and the kept code.
`timescale 1ns/1fs

module quad_log (
  input logic              clk,
  input logic              reading,
  input logic              second,
  input logic              last,
  input logic        [5:0] code,
  input logic              late,
  input logic signed [5:0] result,
  input logic              done,
  input logic        [4:0] trim_i,
  input logic        [4:0] trim_q,
  input logic              cal_fail
);

  integer log_file;
  initial log_file = $fopen("quad_search.log", "w");

  always @(posedge clk)
    if (reading) begin
      $fdisplay(log_file, "trial %0d %0d %0d", second + 1, $signed({1'b0, code}) - 32, late);
      if (last)
        $fdisplay(log_file, "result %0d %0d", second + 1, result);
    end

  // the kept code is registered on the same edge as done
  always @(posedge done)
    #0.001 $fdisplay(log_file, "kept %0d fail %0d", $signed({2'b00, trim_q}) - $signed({2'b00, trim_i}), cal_fail);

endmodule
