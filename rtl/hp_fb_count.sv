// Free-running count of fb edges, carried into the reference domain as a Gray code.
// The counter runs on fb and changes one bit per edge, so the reference side samples it through two
// flops and always reads a value that the counter held, one edge either way. Band search takes the
// difference of two readings, so the synchroniser's latency cancels.
module hp_fb_count (
  input  logic       ref_clk,
  input  logic       fb,
  input  logic       ref_rst_n,
  input  logic       fb_rst_n,
  output logic [7:0] count
);

  // fb domain
  logic [7:0] binary;
  logic [7:0] gray;
  logic [7:0] binary_next;
  assign binary_next = binary + 8'd1;

  always_ff @(posedge fb or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      binary <= 8'd0;
      gray   <= 8'd0;
    end else begin
      binary <= binary_next;
      gray   <= binary_next ^ (binary_next >> 1);
    end
  end

  // reference domain
  logic [7:0] gray_ref;

  hp_sync #(.WIDTH(8)) sync_gray (
    .clk   (ref_clk),
    .rst_n (ref_rst_n),
    .d     (gray),
    .q     (gray_ref)
  );

  always_comb begin
    for (int i = 0; i < 8; i++) count[i] = ^(gray_ref >> i);
  end

endmodule
