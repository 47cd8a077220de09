// The product's trim SAR with a log for the quad bench: each decision, each search's result and the
// kept code, read from the SAR's own state.
`timescale 1ns/1fs

module quad_trim (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       dec,
  output logic       swap,
  output logic       strobe,
  output logic [4:0] trim_i,
  output logic [4:0] trim_q,
  output logic       done,
  output logic       cal_fail
);

  logic busy;

  hp_trim_sar sar (
    .clk(clk), .rst_n(rst_n), .start(start), .dec(dec),
    .swap(swap), .strobe(strobe), .trim_i(trim_i), .trim_q(trim_q),
    .busy(busy), .done(done), .cal_fail(cal_fail)
  );

  integer log_file;
  initial log_file = $fopen("quad_search.log", "w");

  always @(posedge clk)
    if (sar.state == sar.READ && !start) begin
      $fdisplay(log_file, "trial %0d %0d %0d", sar.second + 1, $signed({1'b0, sar.code}) - 32, sar.late);
      if (sar.bit_index == 3'd0)
        $fdisplay(log_file, "result %0d %0d", sar.second + 1, sar.final_s);
    end

  // the kept code is registered on the same edge as done
  always @(posedge done)
    #0.001 $fdisplay(log_file, "kept %0d fail %0d", $signed({2'b00, trim_q}) - $signed({2'b00, trim_i}), cal_fail);

endmodule
