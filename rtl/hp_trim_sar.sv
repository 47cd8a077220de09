// Quadrature trim by successive approximation on the detector's decision.
// A start pulse runs two binary searches of the signed code s (-31 to +31) held as c = s + 32, six
// decisions each: the first with swap = 0, the second with swap = 1 and dec inverted, so the mean of
// the two nulls cancels the detector's offset. The rounded mean (s1 + s2 + 1) >>> 1 is kept, and
// cal_fail is set when either search ends at an end of the range. A start while busy restarts both.
module hp_trim_sar (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       dec,
  output logic       swap,
  output logic       strobe,
  output logic [4:0] trim_i,
  output logic [4:0] trim_q,
  output logic       busy,
  output logic       done,
  output logic       cal_fail
);

  typedef enum logic [1:0] {IDLE, SETTLE, READ} state_t;

  state_t            state;
  logic        [5:0] code;      // s + 32 of the trial or kept code
  logic        [2:0] bit_index;
  logic        [3:0] wait_count;
  logic              second;
  logic signed [5:0] first_code;
  logic              first_end;

  // Settling before each strobe, in reference cycles. The qdet bench settled within 0.1 deg in 8.7
  // cycles after a 3 deg step at ss_hot (release 0.1), about 2.6 cycles per e-fold. A step of 16 codes
  // is up to 3.7 deg at 0.3 GHz and gets 10 cycles; each halving of the step takes about two cycles off.
  // The first trial of a search waits 12, since the code may jump 31 codes back to zero and the swap
  // exchanges the two gates' averages.
  function automatic logic [3:0] settle_cycles(input logic [2:0] next_bit);
    case (next_bit)
      3'd5:    return 4'd12;
      3'd4:    return 4'd10;
      3'd3:    return 4'd8;
      3'd2:    return 4'd6;
      3'd1:    return 4'd5;
      default: return 4'd4;
    endcase
  endfunction

  // decision for the current trial
  // dec = 1 says Q lags I by more than 90 deg, so s (more Q-side capacitance) must come down.
  // The second search reads the detector with its inputs exchanged, which inverts dec.
  logic       late;
  logic [5:0] decided;
  assign late = dec ^ second;
  always_comb begin
    decided = code;
    decided[bit_index] = ~late;
  end

  // search result, clamped to -31 so that trim_i never wraps
  logic signed [5:0] final_s;
  logic              at_end;
  assign final_s = (decided == 6'd0) ? -6'sd31 : $signed(decided - 6'd32);
  assign at_end  = (final_s == 6'sd31) || (final_s == -6'sd31);

  // kept code, rounded mean
  logic signed [6:0] code_sum;
  logic signed [5:0] kept_s;
  assign code_sum = 7'(first_code) + 7'(final_s) + 7'sd1;
  assign kept_s   = 6'(code_sum >>> 1);

  // next state
  state_t      state_n;
  logic  [5:0] code_n;
  logic  [2:0] bit_index_n;
  logic  [3:0] wait_count_n;
  logic        second_n;
  logic        strobe_n;
  logic        done_n;
  logic        cal_fail_n;
  logic signed [5:0] first_code_n;
  logic        first_end_n;

  always_comb begin
    state_n      = state;
    code_n       = code;
    bit_index_n  = bit_index;
    wait_count_n = wait_count;
    second_n     = second;
    strobe_n     = 1'b0;
    done_n       = 1'b0;
    cal_fail_n   = cal_fail;
    first_code_n = first_code;
    first_end_n  = first_end;

    if (start) begin
      state_n      = SETTLE;
      code_n       = 6'd32;
      bit_index_n  = 3'd5;
      wait_count_n = settle_cycles(3'd5);
      second_n     = 1'b0;
      cal_fail_n   = 1'b0;
    end else begin
      case (state)
        SETTLE: begin
          if (wait_count == 4'd0) begin
            strobe_n = 1'b1;
            state_n  = READ;
          end else begin
            wait_count_n = wait_count - 4'd1;
          end
        end

        // dec is read one cycle after the strobe rose; it changes only just after that rise
        READ: begin
          if (bit_index != 3'd0) begin
            code_n                  = decided;
            code_n[bit_index - 3'd1] = 1'b1;
            bit_index_n             = bit_index - 3'd1;
            wait_count_n            = settle_cycles(bit_index - 3'd1);
            state_n                 = SETTLE;
          end else if (!second) begin
            first_code_n = final_s;
            first_end_n  = at_end;
            second_n     = 1'b1;
            code_n       = 6'd32;
            bit_index_n  = 3'd5;
            wait_count_n = settle_cycles(3'd5);
            state_n      = SETTLE;
          end else begin
            second_n   = 1'b0;
            code_n     = 6'(kept_s) + 6'd32;
            cal_fail_n = first_end || at_end;
            done_n     = 1'b1;
            state_n    = IDLE;
          end
        end

        default: state_n = IDLE;
      endcase
    end
  end

  // trim banks from the signed code; registered so the switches see one clean edge
  logic signed [5:0] applied_n;
  assign applied_n = $signed(code_n - 6'd32);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= IDLE;
      code       <= 6'd32;
      bit_index  <= 3'd5;
      wait_count <= 4'd0;
      second     <= 1'b0;
      strobe     <= 1'b0;
      done       <= 1'b0;
      cal_fail   <= 1'b0;
      first_code <= 6'sd0;
      first_end  <= 1'b0;
      trim_i     <= 5'd0;
      trim_q     <= 5'd0;
    end else begin
      state      <= state_n;
      code       <= code_n;
      bit_index  <= bit_index_n;
      wait_count <= wait_count_n;
      second     <= second_n;
      strobe     <= strobe_n;
      done       <= done_n;
      cal_fail   <= cal_fail_n;
      first_code <= first_code_n;
      first_end  <= first_end_n;
      trim_q     <= (applied_n >= 0) ? applied_n[4:0] : 5'd0;
      trim_i     <= (applied_n < 0) ? 5'(-applied_n) : 5'd0;
    end
  end

  assign swap = second;
  assign busy = (state != IDLE);

endmodule
