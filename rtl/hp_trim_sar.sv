// Signed trim search by successive approximation on the detector's decision, for the I/Q trim
// (BITS = 7, sign and six bank bits) and for a half-period trim (BITS = 8). A start runs two binary
// searches of the signed code s, held as c = s + 2^(BITS-1): the first with swap = 0, the second with
// swap = 1 and dec inverted, so that the detector's offset cancels in the rounded mean
// (s1 + s2 + 1) >>> 1, which is kept. cal_fail is set when either search ends at an end of the range.
// A start while busy restarts both searches, and dropping enable stops a search where it stands.
module hp_trim_sar #(
  parameter int BITS = 7
) (
  input  logic            clk,
  input  logic            rst_n,
  input  logic            enable,
  input  logic            start,
  input  logic            dec,
  output logic            swap,
  output logic            strobe,
  output logic [BITS-1:0] code,
  output logic            busy,
  output logic            done,
  output logic            cal_fail
);

  // Reference cycles from a code change to its strobe, five bits an entry, entry k before the
  // decision on bit k (the top entry is the first trial of a search). Each width has its own table,
  // set from the detector's settling after that bit's move (logic page, Wait tables). A width without one
  // must not elaborate, since an unused entry of 0 would strobe 20 ns after a code jump.
  function automatic logic [39:0] wait_table(input int bits);
    case (bits)
      7:       return {5'd0, 5'd13, 5'd12, 5'd10, 5'd8, 5'd6, 5'd5, 5'd4};
      8:       return {5'd15, 5'd13, 5'd11, 5'd9, 5'd8, 5'd6, 5'd4, 5'd2};
      default: return '0;
    endcase
  endfunction

  localparam logic [39:0] WAITS = wait_table(BITS);

  if (BITS != 7 && BITS != 8) begin : no_wait_table
    $fatal(1, "hp_trim_sar: BITS has no wait table; only 7 and 8 have one");
  end

  localparam int TOP = BITS - 1;
  localparam logic [BITS-1:0] MIDDLE = 1 << TOP;
  localparam logic signed [BITS-1:0] END = (1 << TOP) - 1;

  typedef enum logic [1:0] {IDLE, SETTLE, READ} state_t;

  state_t                   state;
  logic [BITS-1:0]          trial;
  logic [2:0]               bit_index;
  logic [4:0]               wait_count;
  logic                     second;
  logic signed [BITS-1:0]   first_code;
  logic                     first_end;

  function automatic logic [4:0] settle_cycles(input logic [2:0] next_bit);
    return WAITS[5 * next_bit +: 5];
  endfunction

  // decision on the bit under test
  // dec = 1 says the error is positive, so s must come down. The second search reads the detector
  // with its inputs exchanged, which inverts dec.
  logic            late;
  logic [BITS-1:0] decided;
  assign late = dec ^ second;
  always_comb begin
    decided = trial;
    decided[bit_index] = ~late;
  end

  // search result, clamped so that the magnitude never wraps
  logic signed [BITS-1:0] final_s;
  logic                   at_end;
  assign final_s = (decided == '0) ? -END : $signed(decided - MIDDLE);
  assign at_end  = (final_s == END) || (final_s == -END);

  // kept code, rounded mean
  logic signed [BITS:0]   code_sum;
  logic signed [BITS-1:0] kept_s;
  assign code_sum = (BITS + 1)'(first_code) + (BITS + 1)'(final_s) + (BITS + 1)'(1);
  assign kept_s   = BITS'(code_sum >>> 1);

  state_t                 state_n;
  logic [BITS-1:0]        trial_n;
  logic [2:0]             bit_index_n;
  logic [4:0]             wait_count_n;
  logic                   second_n;
  logic                   strobe_n;
  logic                   done_n;
  logic                   cal_fail_n;
  logic signed [BITS-1:0] first_code_n;
  logic                   first_end_n;

  always_comb begin
    state_n      = state;
    trial_n      = trial;
    bit_index_n  = bit_index;
    wait_count_n = wait_count;
    second_n     = second;
    strobe_n     = 1'b0;
    done_n       = 1'b0;
    cal_fail_n   = cal_fail;
    first_code_n = first_code;
    first_end_n  = first_end;

    if (!enable) begin
      state_n  = IDLE;
      second_n = 1'b0;
    end else if (start) begin
      state_n      = SETTLE;
      trial_n      = MIDDLE;
      bit_index_n  = 3'(TOP);
      wait_count_n = settle_cycles(3'(TOP));
      second_n     = 1'b0;
      cal_fail_n   = 1'b0;
    end else begin
      case (state)
        SETTLE: begin
          if (wait_count == 5'd0) begin
            strobe_n = 1'b1;
            state_n  = READ;
          end else begin
            wait_count_n = wait_count - 5'd1;
          end
        end

        // dec is read one cycle after the strobe rose; it changes only just after that rise
        READ: begin
          if (bit_index != 3'd0) begin
            trial_n                  = decided;
            trial_n[bit_index - 3'd1] = 1'b1;
            bit_index_n              = bit_index - 3'd1;
            wait_count_n             = settle_cycles(bit_index - 3'd1);
            state_n                  = SETTLE;
          end else if (!second) begin
            first_code_n = final_s;
            first_end_n  = at_end;
            second_n     = 1'b1;
            trial_n      = MIDDLE;
            bit_index_n  = 3'(TOP);
            wait_count_n = settle_cycles(3'(TOP));
            state_n      = SETTLE;
          end else begin
            second_n   = 1'b0;
            trial_n    = BITS'(kept_s) + MIDDLE;
            cal_fail_n = first_end || at_end;
            done_n     = 1'b1;
            state_n    = IDLE;
          end
        end

        default: state_n = IDLE;
      endcase
    end
  end

  // sign-magnitude code, registered so the switches see one clean edge
  logic signed [BITS-1:0] applied_n;
  assign applied_n = $signed(trial_n - MIDDLE);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= IDLE;
      trial      <= MIDDLE;
      bit_index  <= 3'(TOP);
      wait_count <= 5'd0;
      second     <= 1'b0;
      strobe     <= 1'b0;
      done       <= 1'b0;
      cal_fail   <= 1'b0;
      first_code <= '0;
      first_end  <= 1'b0;
      code       <= '0;
    end else begin
      state      <= state_n;
      trial      <= trial_n;
      bit_index  <= bit_index_n;
      wait_count <= wait_count_n;
      second     <= second_n;
      strobe     <= strobe_n;
      done       <= done_n;
      cal_fail   <= cal_fail_n;
      first_code <= first_code_n;
      first_end  <= first_end_n;
      code       <= (applied_n < 0) ? {1'b1, TOP'(-applied_n)} : {1'b0, TOP'(applied_n)};
    end
  end

  assign swap = second;
  assign busy = (state != IDLE);

endmodule
