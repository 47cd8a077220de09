// hubphase control logic on the 50 MHz reference: sequencer, band search, lock detection, the
// half-period and quadrature trims, reference watchdog and register block. The reference pin is
// ref_clk, since SystemVerilog reserves "ref". The watchdog runs on fb and, when the reference stops, holds the loop and restarts
// the sequence without a reference edge; the restart is released on the returning reference.
// pd and bypass belong to release 1.0 and are held low.
module hp_logic (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       fb,
  input  logic       wide,
  input  logic       dec,
  input  logic       vreg_ok,
  input  logic       vbuf_ok,
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  input  logic       write,
  output logic [7:0] rdata,
  output logic       pd,
  output logic       en,
  output logic       div_rst_n,
  output logic       hold,
  output logic       bypass,
  output logic [2:0] n,
  output logic [2:0] band,
  output logic [5:0] trim_i,
  output logic [5:0] trim_q,
  output logic [7:0] dtrim_i,
  output logic [7:0] dtrim_q,
  output logic [1:0] mode,
  output logic       swap,
  output logic       strobe,
  output logic       locked,
  output logic       cal_fail,
  output logic       bad_write
);

  // resets, asserted at once and released on each clock
  // The fb side is reset from the reference side's reset, not from rst_n. An rst_n held low from
  // time zero gives the fb flops no edge at all while the divider holds fb still, but ref_rst_n falls
  // on the first reference edge and resets them then.
  logic ref_rst_n;
  logic fb_rst_n;

  hp_sync sync_ref_reset (
    .clk   (ref_clk),
    .rst_n (rst_n),
    .d     (1'b1),
    .q     (ref_rst_n)
  );

  hp_sync sync_fb_reset (
    .clk   (fb),
    .rst_n (ref_rst_n),
    .d     (1'b1),
    .q     (fb_rst_n)
  );

  // reference watchdog and the sequence's reset
  logic lost;
  logic sequence_rst_n;

  hp_watchdog watchdog (
    .ref_clk   (ref_clk),
    .fb        (fb),
    .ref_rst_n (ref_rst_n),
    .fb_rst_n  (fb_rst_n),
    .lost      (lost)
  );

  assign sequence_rst_n = ~lost;

  // inputs from the analog blocks
  logic supplies_ok;
  logic wide_ref;
  logic [1:0] ok_ref;

  hp_sync #(.WIDTH(2)) sync_ok (
    .clk   (ref_clk),
    .rst_n (ref_rst_n),
    .d     ({vreg_ok, vbuf_ok}),
    .q     (ok_ref)
  );

  assign supplies_ok = &ok_ref;

  // The ok flags rise with vreg at 79 to 91 % of its level, and vreg, vbuf and vmid settle over the
  // next 10 to 20 us, which moves the ring by 10 to 28 % of its speed. Band search counts the ring, so the
  // sequencer also waits for this count after the flags (the startup bench reads the ring's speed in
  // the first count against its settled speed). It runs on the reference side's reset, not the
  // watchdog's, so a restart after a reference loss does not wait again.
  localparam logic [11:0] SUPPLY_SETTLE_CYCLES = 12'd1500;

  logic [11:0] supply_settle;
  logic        supplies_settled;

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n)                                   supply_settle <= 12'd0;
    else if (!supplies_ok)                            supply_settle <= 12'd0;
    else if (supply_settle != SUPPLY_SETTLE_CYCLES)   supply_settle <= supply_settle + 12'd1;
  end

  assign supplies_settled = supplies_ok && supply_settle == SUPPLY_SETTLE_CYCLES;

  hp_sync sync_wide (
    .clk   (ref_clk),
    .rst_n (sequence_rst_n),
    .d     (wide),
    .q     (wide_ref)
  );

  logic [7:0] fb_count;

  hp_fb_count fb_counter (
    .ref_clk   (ref_clk),
    .fb        (fb),
    .ref_rst_n (ref_rst_n),
    .fb_rst_n  (fb_rst_n),
    .count     (fb_count)
  );

  // registers
  logic       n_written;
  logic       band_override;
  logic [2:0] band_value;
  logic       trim_override;
  logic [5:0] trim_i_value;
  logic [5:0] trim_q_value;
  logic       half_override;
  logic [7:0] dtrim_i_value;
  logic [7:0] dtrim_q_value;
  logic [2:0] cal_status;
  logic [2:0] sequence_state;
  logic [7:0] band_count;
  logic       band_busy;
  logic       trim_busy;
  logic       half_i_busy;
  logic       half_q_busy;

  hp_regs regs (
    .clk            (ref_clk),
    .rst_n          (ref_rst_n),
    .addr           (addr),
    .wdata          (wdata),
    .write          (write),
    .rdata          (rdata),
    .n              (n),
    .n_written      (n_written),
    .band_override  (band_override),
    .band_value     (band_value),
    .trim_override  (trim_override),
    .trim_i_value   (trim_i_value),
    .trim_q_value   (trim_q_value),
    .half_override  (half_override),
    .dtrim_i_value  (dtrim_i_value),
    .dtrim_q_value  (dtrim_q_value),
    .bad_write      (bad_write),
    .locked         (locked),
    .cal_fail       (cal_fail),
    .busy           (band_busy | half_i_busy | half_q_busy | trim_busy),
    .sequence_state (sequence_state),
    .band           (band),
    .trim_i         (trim_i),
    .trim_q         (trim_q),
    .dtrim_i        (dtrim_i),
    .dtrim_q        (dtrim_q),
    .cal_status     (cal_status),
    .band_count     (band_count)
  );

  // sequence
  logic align_next;
  logic band_start;
  logic band_done;
  logic half_i_start;
  logic half_i_done;
  logic half_q_start;
  logic half_q_done;
  logic trim_start;
  logic trim_done;
  logic detect_clear;
  logic phase_ok;
  logic loss;

  // The half-period codes are a time offset of each buffer pair at the frequency in use, so once both
  // searches have finished they are kept through a loss of lock or a reference loss (which resets the
  // sequence) and searched again only after a reset or a write of N.
  logic half_kept;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n)
      half_kept <= 1'b0;
    else if (n_written)
      half_kept <= 1'b0;
    else if (half_q_done)
      half_kept <= 1'b1;

  hp_sequencer sequencer (
    .clk           (ref_clk),
    .rst_n         (sequence_rst_n),
    .supplies_ok   (supplies_ok),
    .supplies_settled (supplies_settled),
    .n_written     (n_written),
    .band_override (band_override),
    .half_override (half_override),
    .trim_override (trim_override),
    .band_done     (band_done),
    .half_i_done   (half_i_done),
    .half_q_done   (half_q_done),
    .trim_done     (trim_done),
    .phase_ok      (phase_ok),
    .loss          (loss),
    .half_kept     (half_kept),
    .state         (sequence_state),
    .align_next    (align_next),
    .band_start    (band_start),
    .half_i_start  (half_i_start),
    .half_q_start  (half_q_start),
    .trim_start    (trim_start),
    .mode          (mode),
    .detect_clear  (detect_clear),
    .hold          (hold),
    .en            (en),
    .locked        (locked)
  );

  // The divider runs from the first cycle with both supplies up and is reset only for one cycle
  // before the loop closes, so fb keeps clocking the watchdog through a restart.
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) div_rst_n <= 1'b0;
    else            div_rst_n <= supplies_ok & ~align_next;
  end

  hp_lock_detect lock_detect (
    .clk      (ref_clk),
    .rst_n    (sequence_rst_n),
    .clear    (detect_clear),
    .wide     (wide_ref),
    .phase_ok (phase_ok),
    .loss     (loss)
  );

  // band
  logic [2:0] band_found;

  hp_band_search band_search (
    .clk        (ref_clk),
    .rst_n      (sequence_rst_n),
    .start      (band_start),
    .stop       (band_override),
    .fb_count   (fb_count),
    .band       (band_found),
    .count_kept (band_count),
    .busy       (band_busy),
    .done       (band_done)
  );

  assign band = band_override ? band_value : band_found;

  // trims: the I pair's half period, the Q pair's, then the I/Q phase
  // Each search is enabled only in its own sequencer state and keeps its own code, so a search stopped
  // by a loss of lock leaves the others as they were.
  localparam logic [2:0] HALF_I = 3'd6;
  localparam logic [2:0] HALF_Q = 3'd7;
  localparam logic [2:0] TRIM   = 3'd4;

  logic [7:0] sar_dtrim_i;
  logic [7:0] sar_dtrim_q;
  logic [6:0] sar_iq;
  logic [2:0] swaps;
  logic [2:0] strobes;

  hp_trim_sar #(.BITS(8)) half_i_sar (
    .clk      (ref_clk),
    .rst_n    (ref_rst_n),
    .enable   (sequence_state == HALF_I),
    .start    (half_i_start),
    .dec      (dec),
    .swap     (swaps[1]),
    .strobe   (strobes[1]),
    .code     (sar_dtrim_i),
    .busy     (half_i_busy),
    .done     (half_i_done),
    .cal_fail (cal_status[1])
  );

  hp_trim_sar #(.BITS(8)) half_q_sar (
    .clk      (ref_clk),
    .rst_n    (ref_rst_n),
    .enable   (sequence_state == HALF_Q),
    .start    (half_q_start),
    .dec      (dec),
    .swap     (swaps[2]),
    .strobe   (strobes[2]),
    .code     (sar_dtrim_q),
    .busy     (half_q_busy),
    .done     (half_q_done),
    .cal_fail (cal_status[2])
  );

  hp_trim_sar #(.BITS(7)) iq_sar (
    .clk      (ref_clk),
    .rst_n    (ref_rst_n),
    .enable   (sequence_state == TRIM),
    .start    (trim_start),
    .dec      (dec),
    .swap     (swaps[0]),
    .strobe   (strobes[0]),
    .code     (sar_iq),
    .busy     (trim_busy),
    .done     (trim_done),
    .cal_fail (cal_status[0])
  );

  // swap and strobe are registered in each search and low in the idle ones
  assign swap     = |swaps;
  assign strobe   = |strobes;
  assign cal_fail = |cal_status;

  // codes: the signed I/Q code splits over the two banks
  assign dtrim_i = half_override ? dtrim_i_value : sar_dtrim_i;
  assign dtrim_q = half_override ? dtrim_q_value : sar_dtrim_q;
  assign trim_i  = trim_override ? trim_i_value : (sar_iq[6] ? sar_iq[5:0] : 6'd0);
  assign trim_q  = trim_override ? trim_q_value : (sar_iq[6] ? 6'd0 : sar_iq[5:0]);

  // release 1.0 modes
  assign pd     = 1'b0;
  assign bypass = 1'b0;

endmodule
