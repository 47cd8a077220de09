// Start-up and lock sequence on the reference clock.
// After reset it waits for both regulators, then searches the bands with the loop held (hold = 1,
// vctrl at vmid), realigns the divider and closes the loop. Once 64 cycles in a row pass with no wide
// PFD pulse it runs the quadrature trim and then asserts locked. Four wide pulses in 16 cycles, an
// acquisition timeout or a write of N send it back to band search.
module hp_sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       supplies_ok,
  input  logic       n_written,
  input  logic       band_override,
  input  logic       trim_override,
  input  logic       band_done,
  input  logic       trim_done,
  input  logic       phase_ok,
  input  logic       loss,
  output logic [2:0] state,
  output logic       align_next,
  output logic       band_start,
  output logic       trim_start,
  output logic       detect_clear,
  output logic       hold,
  output logic       en,
  output logic       locked
);

  localparam logic [2:0] WAIT_SUPPLY = 3'd0;
  localparam logic [2:0] BAND        = 3'd1;
  localparam logic [2:0] CLOSE       = 3'd2;
  localparam logic [2:0] ACQUIRE     = 3'd3;
  localparam logic [2:0] TRIM        = 3'd4;
  localparam logic [2:0] LOCKED      = 3'd5;

  // A closed loop that has not shown phase lock after 1024 cycles (20.5 us, beyond the 15 us lock
  // time) is searched again.
  localparam logic [9:0] ACQUIRE_CYCLES = 10'd1023;

  logic [2:0] state_n;
  logic [9:0] timer;
  logic       band_start_n;
  logic       trim_start_n;

  always_comb begin
    state_n      = state;
    band_start_n = 1'b0;
    trim_start_n = 1'b0;

    case (state)
      WAIT_SUPPLY: if (supplies_ok) state_n = BAND;
      BAND:        if (band_override || band_done) state_n = CLOSE;
      CLOSE:       state_n = ACQUIRE;
      ACQUIRE: begin
        if (phase_ok)                  state_n = trim_override ? LOCKED : TRIM;
        else if (timer == ACQUIRE_CYCLES) state_n = BAND;
      end
      TRIM: begin
        if (loss)                           state_n = BAND;
        else if (trim_done || trim_override) state_n = LOCKED;
      end
      LOCKED:  if (loss) state_n = BAND;
      default: state_n = WAIT_SUPPLY;
    endcase

    if (n_written && state != WAIT_SUPPLY) state_n = BAND;

    if (state_n == BAND && (state != BAND || n_written)) band_start_n = ~band_override;
    if (state_n == TRIM && state != TRIM)                trim_start_n = 1'b1;
  end

  assign align_next = (state_n == CLOSE);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= WAIT_SUPPLY;
      timer        <= 10'd0;
      band_start   <= 1'b0;
      trim_start   <= 1'b0;
      detect_clear <= 1'b1;
      hold         <= 1'b1;
      en           <= 1'b0;
      locked       <= 1'b0;
    end else begin
      state        <= state_n;
      timer        <= (state_n == ACQUIRE && state == ACQUIRE) ? timer + 10'd1 : 10'd0;
      band_start   <= band_start_n;
      trim_start   <= trim_start_n;
      detect_clear <= !(state_n == ACQUIRE || state_n == TRIM || state_n == LOCKED);
      hold         <= !(state_n == ACQUIRE || state_n == TRIM || state_n == LOCKED);
      en           <=  (state_n == ACQUIRE || state_n == TRIM || state_n == LOCKED);
      locked       <=  (state_n == LOCKED);
    end
  end

endmodule
