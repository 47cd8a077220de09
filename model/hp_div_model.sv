// hp_div: divide by 4, 5 or 6 (4 for any other code), first edge at once after reset
`timescale 1ns/1fs

module hp_div_model (
  input  logic       ck,
  input  logic       rst_n,
  input  logic [2:0] n,
  output logic       fb
);
  import hp_model_pkg::*;

  real delay;
  int count, ratio;

  initial begin
    delay = param("div_delay_s") * 1e9;
    count = 0;
    fb = 1'b0;
  end

  always @(posedge ck or negedge rst_n) begin
    ratio = (n >= 3'd4 && n <= 3'd6) ? int'(n) : 4;
    if (!rst_n) begin
      count = 0;
      fb <= 1'b0;
    end else begin
      // fb high for the first half of the count, rounded down
      fb <= #(delay) (count < ratio / 2);
      count = count + 1 >= ratio ? 0 : count + 1;
    end
  end
endmodule
