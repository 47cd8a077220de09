// Start-up and lock sequence on the reference clock.
// After reset it waits for both regulators to be up and settled, then searches the bands with the loop
// held (hold = 1, vctrl at vmid), realigns the divider and closes the loop. With the band override
// there is no count to protect, so the flags alone let it go on. Once 64 cycles in a row pass with no
// wide PFD pulse it trims the I pair's half period, then the Q pair's, then the I/Q phase, and asserts
// locked. Four wide pulses in 16 cycles, an acquisition timeout or a write of N send it back to band
// search, which it leaves only on the done of a search that it started itself. With half_kept the
// half-period searches are left out, as after a loss of lock.
module hp_sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       supplies_ok,
  input  logic       supplies_settled,
  input  logic       n_written,
  input  logic       band_override,
  input  logic       half_override,
  input  logic       trim_override,
  input  logic       band_done,
  input  logic       half_i_done,
  input  logic       half_q_done,
  input  logic       trim_done,
  input  logic       phase_ok,
  input  logic       loss,
  input  logic       half_kept,
  output logic [2:0] state,
  output logic       align_next,
  output logic       band_start,
  output logic       half_i_start,
  output logic       half_q_start,
  output logic       trim_start,
  output logic [1:0] mode,
  output logic       detect_clear,
  output logic       hold,
  output logic       en,
  output logic       locked
);

  // The first six keep the numbers that STATUS has always read.
  localparam logic [2:0] WAIT_SUPPLY = 3'd0;
  localparam logic [2:0] BAND        = 3'd1;
  localparam logic [2:0] CLOSE       = 3'd2;
  localparam logic [2:0] ACQUIRE     = 3'd3;
  localparam logic [2:0] TRIM        = 3'd4;
  localparam logic [2:0] LOCKED      = 3'd5;
  localparam logic [2:0] HALF_I      = 3'd6;
  localparam logic [2:0] HALF_Q      = 3'd7;

  // A closed loop that has not shown phase lock after 1024 cycles (20.5 us, beyond the 15 us lock
  // time) is searched again.
  localparam logic [9:0] ACQUIRE_CYCLES = 10'd1023;

  logic [2:0] state_n;
  logic [9:0] timer;
  logic       restart;
  logic       band_owned;
  logic       band_owned_n;
  logic       band_start_n;
  logic       half_i_start_n;
  logic       half_q_start_n;
  logic       trim_start_n;
  logic       closed_n;

  // the trims that the overrides leave
  logic [2:0] iq_or_locked;
  logic [2:0] first_trim;
  assign iq_or_locked = trim_override ? LOCKED : TRIM;
  assign first_trim   = (half_override || half_kept) ? iq_or_locked : HALF_I;

  assign restart = n_written && state != WAIT_SUPPLY;

  always_comb begin
    state_n = state;

    case (state)
      WAIT_SUPPLY: if (supplies_ok && (supplies_settled || band_override)) state_n = BAND;
      BAND:        if (band_override || (band_owned && band_done)) state_n = CLOSE;
      CLOSE:       state_n = ACQUIRE;
      ACQUIRE: begin
        if (phase_ok)                     state_n = first_trim;
        else if (timer == ACQUIRE_CYCLES) state_n = BAND;
      end
      HALF_I: begin
        if (loss)                             state_n = BAND;
        else if (half_override)               state_n = iq_or_locked;
        else if (half_i_done)                 state_n = HALF_Q;
      end
      HALF_Q: begin
        if (loss)                             state_n = BAND;
        else if (half_q_done || half_override) state_n = iq_or_locked;
      end
      TRIM: begin
        if (loss)                            state_n = BAND;
        else if (trim_done || trim_override) state_n = LOCKED;
      end
      LOCKED:  if (loss) state_n = BAND;
      default: state_n = WAIT_SUPPLY;
    endcase

    if (restart) state_n = BAND;
  end

  // band search handshake
  // A search is started whenever BAND has none of its own running and no override, and a write of N
  // starts a fresh one. A done that comes before the search it belongs to was started is not ours:
  // band_owned rises only once the start has gone out, so such a done is never taken.
  always_comb begin
    band_start_n = (state_n == BAND) && !band_override && (restart || (!band_owned && !band_start));
    band_owned_n = (state_n == BAND) && !band_override && !restart && (band_owned || band_start);
  end

  always_comb begin
    half_i_start_n = (state_n == HALF_I) && (state != HALF_I);
    half_q_start_n = (state_n == HALF_Q) && (state != HALF_Q);
    trim_start_n   = (state_n == TRIM) && (state != TRIM);
    closed_n       = (state_n == ACQUIRE || state_n == HALF_I || state_n == HALF_Q || state_n == TRIM
                      || state_n == LOCKED);
  end

  assign align_next = (state_n == CLOSE);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= WAIT_SUPPLY;
      timer        <= 10'd0;
      band_owned   <= 1'b0;
      band_start   <= 1'b0;
      half_i_start <= 1'b0;
      half_q_start <= 1'b0;
      trim_start   <= 1'b0;
      mode         <= 2'b00;
      detect_clear <= 1'b1;
      hold         <= 1'b1;
      en           <= 1'b0;
      locked       <= 1'b0;
    end else begin
      state        <= state_n;
      timer        <= (state_n == ACQUIRE && state == ACQUIRE) ? timer + 10'd1 : 10'd0;
      band_owned   <= band_owned_n;
      band_start   <= band_start_n;
      half_i_start <= half_i_start_n;
      half_q_start <= half_q_start_n;
      trim_start   <= trim_start_n;
      mode         <= (state_n == HALF_I) ? 2'b01 : (state_n == HALF_Q) ? 2'b10 : 2'b00;
      detect_clear <= !closed_n;
      hold         <= !closed_n;
      en           <=  closed_n;
      locked       <=  (state_n == LOCKED);
    end
  end

endmodule
