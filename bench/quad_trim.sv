// The product's trim SAR with a log for the quad bench: the decisions a search makes, each decision,
// each search's result and the kept code, read from the SAR's own state. HALF = 1 runs a half-period
// search of the I pair (PAIR = 0) or the Q pair (PAIR = 1) with the detector in that pair's duty mode.
`timescale 1ns/1fs

module quad_trim #(
  parameter int HALF = 0,
  parameter int PAIR = 0
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       dec,
  output logic       swap,
  output logic       strobe,
  output logic [5:0] trim_i,
  output logic [5:0] trim_q,
  output logic [7:0] dtrim_i,
  output logic [7:0] dtrim_q,
  output logic [1:0] mode,
  output logic       done,
  output logic       cal_fail,
  output integer     trial
);

  localparam int BITS = HALF ? 8 : 7;
  localparam int MIDDLE = 1 << (BITS - 1);

  logic            busy;
  logic [BITS-1:0] code;

  hp_trim_sar #(.BITS(BITS)) sar (
    .clk(clk), .rst_n(rst_n), .enable(1'b1), .start(start), .dec(dec),
    .swap(swap), .strobe(strobe), .code(code), .busy(busy), .done(done), .cal_fail(cal_fail)
  );

  // pins as hp_logic drives them in this search; the codes of the other searches stay at zero
  logic [BITS-2:0] magnitude;
  assign magnitude = code[BITS-2:0];
  assign trim_i  = (!HALF && code[BITS-1]) ? 6'(magnitude) : 6'd0;
  assign trim_q  = (!HALF && !code[BITS-1]) ? 6'(magnitude) : 6'd0;
  assign dtrim_i = (HALF && PAIR == 0) ? 8'(code) : 8'd0;
  assign dtrim_q = (HALF && PAIR == 1) ? 8'(code) : 8'd0;
  assign mode    = !HALF ? 2'b00 : (PAIR == 0) ? 2'b01 : 2'b10;

  // the code on the pins as a signed number
  integer kept;
  assign kept  = code[BITS-1] ? -int'(magnitude) : int'(magnitude);
  assign trial = int'(sar.trial) - MIDDLE;

  integer log_file;
  initial begin
    log_file = $fopen("quad_search.log", "w");
    $fdisplay(log_file, "decisions %0d", BITS);
  end

  always @(posedge clk)
    if (sar.state == sar.READ && !start) begin
      $fdisplay(log_file, "trial %0d %0d %0d", sar.second + 1, trial, sar.late);
      if (sar.bit_index == 3'd0)
        $fdisplay(log_file, "result %0d %0d", sar.second + 1, sar.final_s);
    end

  // the kept code is registered on the same edge as done
  always @(posedge done)
    #0.001 $fdisplay(log_file, "kept %0d fail %0d", kept, cal_fail);

endmodule
