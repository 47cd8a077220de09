// Lock judged on phase from the PFD's wide flag, one sample per reference cycle.
// phase_ok rises after 64 cycles in a row with no wide pulse and falls with the next one. loss rises
// when 4 of the last 16 cycles had a wide pulse. Both restart from zero while clear is high.
module hp_lock_detect (
  input  logic clk,
  input  logic rst_n,
  input  logic clear,
  input  logic wide,
  output logic phase_ok,
  output logic loss
);

  logic [6:0]  quiet;
  logic [15:0] recent;
  logic [4:0]  wide_count;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      quiet  <= 7'd0;
      recent <= 16'd0;
    end else if (clear) begin
      quiet  <= 7'd0;
      recent <= 16'd0;
    end else begin
      recent <= {recent[14:0], wide};
      if (wide)                quiet <= 7'd0;
      else if (quiet != 7'd64) quiet <= quiet + 7'd1;
    end
  end

  always_comb begin
    wide_count = 5'd0;
    for (int i = 0; i < 16; i++) wide_count = wide_count + 5'(recent[i]);
  end

  assign phase_ok = (quiet == 7'd64);
  assign loss     = (wide_count >= 5'd4);

endmodule
