// Quad bench wrapper around hp_trim_sar for the closed run through d_cosim: reset at time zero, one
// start on the reference, then both searches on the real detector. It drives every logic pin of the
// analog side, so HALF and PAIR (as in quad_trim) choose the search with no change to the deck. In an
// I/Q search the half-period codes hold the values in quad_sar_codes.txt (dtrim_i then dtrim_q, signed),
// where the bench's own half-period searches left them.
`timescale 1ns/1fs

module quad_sar #(
  parameter int HALF = 0,
  parameter int PAIR = 0
) (
  input  logic       ref_clk,
  input  logic       dec,
  output logic       swap,
  output logic       strobe,
  output logic [5:0] trim_i,
  output logic [5:0] trim_q,
  output logic [7:0] dtrim_i,
  output logic [7:0] dtrim_q,
  output logic [1:0] mode,
  output logic       done,
  output logic       cal_fail
);

  logic       rst_n, start;
  integer     trial;
  logic [7:0] search_i, search_q, held_i, held_q;

  quad_trim #(.HALF(HALF), .PAIR(PAIR)) trim (
    .clk(ref_clk), .rst_n(rst_n), .start(start), .dec(dec), .swap(swap), .strobe(strobe),
    .trim_i(trim_i), .trim_q(trim_q), .dtrim_i(search_i), .dtrim_q(search_q), .mode(mode), .done(done),
    .cal_fail(cal_fail), .trial(trial)
  );

  // held half-period codes, sign and magnitude
  function automatic logic [7:0] pins(input integer code);
    return code < 0 ? {1'b1, 7'(-code)} : {1'b0, 7'(code)};
  endfunction

  integer codes_file, code_i, code_q;
  initial begin
    code_i = 0;
    code_q = 0;
    if (!HALF) begin
      codes_file = $fopen("quad_sar_codes.txt", "r");
      if (codes_file == 0 || $fscanf(codes_file, "%d %d", code_i, code_q) != 2)
        $fatal(1, "quad_sar: quad_sar_codes.txt must hold the two half-period codes");
      $fclose(codes_file);
    end
    held_i = pins(code_i);
    held_q = pins(code_q);
  end

  assign dtrim_i = HALF ? search_i : held_i;
  assign dtrim_q = HALF ? search_q : held_q;

  initial begin
    rst_n = 1'b0;
    start = 1'b0;
    #0.01 rst_n = 1'b1;
    start = 1'b1;
    @(posedge ref_clk) #0.01 start = 1'b0;
  end

endmodule
