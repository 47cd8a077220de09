// The product's trim SAR against a detector whose decision thresholds were measured on the
// transistors: a trial code above the threshold of its swap state reads late, and the second read's
// dec comes inverted, as the exchanged detector gives it.
`timescale 1ns/1fs

module quad_search;

  real  threshold0, threshold1;
  logic clk, rst_n, start, dec;
  logic swap, strobe, done, cal_fail;
  logic [4:0] trim_i, trim_q;

  quad_trim trim (
    .clk(clk), .rst_n(rst_n), .start(start), .dec(dec), .swap(swap), .strobe(strobe),
    .trim_i(trim_i), .trim_q(trim_q), .done(done), .cal_fail(cal_fail)
  );

  // detector
  integer trial;
  assign trial = $signed({1'b0, trim.sar.code}) - 32;
  assign dec = (real'(trial) > (swap ? threshold1 : threshold0)) ^ swap;

  // 50 MHz reference
  initial clk = 1'b0;
  always #10 clk = !clk;

  initial begin
    if (!$value$plusargs("threshold0=%f", threshold0) || !$value$plusargs("threshold1=%f", threshold1))
      $fatal(1, "quad_search: give +threshold0= and +threshold1=");
    rst_n = 1'b0;
    start = 1'b0;
    #25 rst_n = 1'b1;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    fork
      @(posedge done);
      #10000 $fatal(1, "quad_search: no done within 500 reference cycles");
    join_any
    #25 $finish;
  end

endmodule
