// Reference watchdog, clocked by fb, which keeps running when the reference is lost.
// A flop on ref_clk toggles every cycle and fb samples it through two flops. When sixteen fb cycles
// pass with no reference edge (three of them in the synchroniser and its compare) the watchdog trips,
// and the trip asserts lost at once, with no reference edge needed. lost is released through two
// reference flops, so the logic it resets restarts in step with the returning reference.
module hp_watchdog (
  input  logic ref_clk,
  input  logic fb,
  input  logic ref_rst_n,
  input  logic fb_rst_n,
  output logic lost
);

  // reference toggle
  // It flips on the falling reference edge, half a cycle away from fb's rising edges in lock, so the
  // watchdog's samples never meet its transitions.
  logic toggle;

  always_ff @(negedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) toggle <= 1'b0;
    else        toggle <= ~toggle;
  end

  // fb domain: cycles since the last reference edge
  logic       toggle_fb;
  logic       toggle_last;
  logic [3:0] silent;
  logic       trip;

  hp_sync sync_toggle (
    .clk   (fb),
    .rst_n (fb_rst_n),
    .d     (toggle),
    .q     (toggle_fb)
  );

  always_ff @(posedge fb or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      toggle_last <= 1'b0;
      silent      <= 4'd0;
      trip        <= 1'b0;
    end else begin
      toggle_last <= toggle_fb;
      if (toggle_fb != toggle_last) begin
        silent <= 4'd0;
        trip   <= 1'b0;
      end else if (silent == 4'd12) begin
        trip <= 1'b1;
      end else begin
        silent <= silent + 4'd1;
      end
    end
  end

  // set at once, released on the reference
  // Reset sets lost too, so lost also serves as the reference domain's synchronised reset.
  logic force_lost;
  logic release_meta;
  assign force_lost = trip | ~ref_rst_n;

  always_ff @(posedge ref_clk or posedge force_lost) begin
    if (force_lost) begin
      release_meta <= 1'b1;
      lost         <= 1'b1;
    end else begin
      release_meta <= 1'b0;
      lost         <= release_meta;
    end
  end

endmodule
