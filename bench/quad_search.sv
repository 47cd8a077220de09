// The product's trim SAR against a detector whose decision thresholds were measured on the
// transistors: a trial code above the threshold of its swap state reads late, and the second read's
// dec comes inverted, as the exchanged detector gives it. HALF and PAIR choose the search as in
// quad_trim.
`timescale 1ns/1fs

module quad_search #(
  parameter int HALF = 0,
  parameter int PAIR = 0
);

  real  threshold0, threshold1;
  logic clk, rst_n, start, dec;
  logic swap, strobe, done, cal_fail;
  logic [5:0] trim_i, trim_q;
  logic [7:0] dtrim_i, dtrim_q;
  logic [1:0] mode;
  integer trial;

  quad_trim #(.HALF(HALF), .PAIR(PAIR)) trim (
    .clk(clk), .rst_n(rst_n), .start(start), .dec(dec), .swap(swap), .strobe(strobe),
    .trim_i(trim_i), .trim_q(trim_q), .dtrim_i(dtrim_i), .dtrim_q(dtrim_q), .mode(mode), .done(done),
    .cal_fail(cal_fail), .trial(trial)
  );

  // detector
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
