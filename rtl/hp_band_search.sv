// Band search with the loop held, vctrl at vmid.
// For each band tried, fb is counted over 64 reference cycles, and a count of 64 means the ring runs
// on target. A binary search over the three band bits keeps each bit when the count is 64 or more,
// since a higher band code switches more capacitance in and slows the ring. It ends at the slowest band
// still at or above target; that band and the next slower one are counted if not counted already, and
// the one whose count is nearest 64 is kept (the faster one on a tie). stop ends a search at once with
// no done and puts back the band that the last finished search kept.
module hp_band_search (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       stop,
  input  logic [7:0] fb_count,
  output logic [2:0] band,
  output logic [7:0] count_kept,
  output logic       busy,
  output logic       done
);

  localparam logic [7:0] TARGET = 8'd64;

  // The first band waits 1.28 us for vctrl to settle at vmid. The hold switch pulls vctrl itself at
  // once, but C1 comes back through R1 with a time constant near 0.36 us and the switch's resistance
  // leaves part of its charge on vctrl. Later bands wait only for the ring and the count's two flops.
  localparam logic [6:0] SETTLE_FIRST = 7'd64;
  localparam logic [6:0] SETTLE_NEXT  = 7'd4;

  typedef enum logic [1:0] {IDLE, SETTLE, COUNT} state_t;

  // steps: three search bits, then the two neighbours, then the choice
  typedef enum logic [2:0] {BIT2, BIT1, BIT0, CHECK_FAST, CHECK_SLOW, CHOOSE} step_t;

  state_t     state;
  step_t      step;
  logic [2:0] prefix;
  logic [6:0] settle;
  logic [6:0] window;
  logic [7:0] first_reading;
  logic [7:0] counts   [8];
  logic [7:0] counted;
  logic [2:0] band_kept;

  logic [7:0] count_now;
  assign count_now = fb_count - first_reading;

  function automatic logic [7:0] distance(input logic [7:0] count);
    return (count >= TARGET) ? count - TARGET : TARGET - count;
  endfunction

  // the band under test at each step
  logic [2:0] trial;
  logic [2:0] fast_band;
  logic [2:0] slow_band;
  assign fast_band = prefix;
  assign slow_band = prefix + 3'd1;

  always_comb begin
    case (step)
      BIT2:       trial = 3'b100;
      BIT1:       trial = {prefix[2], 2'b10};
      BIT0:       trial = {prefix[2:1], 1'b1};
      CHECK_FAST: trial = fast_band;
      default:    trial = slow_band;
    endcase
  end

  // next step once a count is in
  function automatic step_t after(input step_t current, input logic [2:0] kept, input logic [7:0] done_mask);
    step_t next;
    next = current;
    if (current == BIT2)      next = BIT1;
    else if (current == BIT1) next = BIT0;
    else                      next = CHECK_FAST;
    if (next == CHECK_FAST && done_mask[kept]) next = CHECK_SLOW;
    if (next == CHECK_SLOW && (kept == 3'd7 || done_mask[kept + 3'd1])) next = CHOOSE;
    return next;
  endfunction

  logic [2:0] prefix_next;
  logic [7:0] counted_next;
  step_t      step_next;

  always_comb begin
    prefix_next = prefix;
    if (step == BIT2 || step == BIT1 || step == BIT0) begin
      if (count_now >= TARGET) prefix_next = trial;
      else                     prefix_next = trial & ~(3'b100 >> step);
    end
    counted_next = counted | (8'd1 << trial);
    step_next = after(step, prefix_next, counted_next);
  end

  // the two neighbours at the end, the one counted in this window taken from count_now
  logic [7:0] fast_count;
  logic [7:0] slow_count;
  assign fast_count = (trial == prefix_next) ? count_now : counts[prefix_next];
  assign slow_count = (trial == prefix_next + 3'd1) ? count_now : counts[prefix_next + 3'd1];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= IDLE;
      step          <= BIT2;
      prefix        <= 3'd0;
      settle        <= 7'd0;
      window        <= 7'd0;
      first_reading <= 8'd0;
      counted       <= 8'd0;
      for (int i = 0; i < 8; i++) counts[i] <= 8'd0;
      band          <= 3'b100;
      band_kept     <= 3'b100;
      count_kept    <= 8'd0;
      done          <= 1'b0;
    end else begin
      done <= 1'b0;

      if (stop) begin
        state <= IDLE;
        band  <= band_kept;
      end else if (start) begin
        state   <= SETTLE;
        step    <= BIT2;
        prefix  <= 3'd0;
        settle  <= SETTLE_FIRST;
        counted <= 8'd0;
        band    <= 3'b100;
      end else begin
        case (state)
          IDLE: ;

          SETTLE: begin
            if (settle == 7'd0) begin
              first_reading <= fb_count;
              window        <= 7'd64;
              state         <= COUNT;
            end else begin
              settle <= settle - 7'd1;
            end
          end

          COUNT: begin
            if (window != 7'd1) begin
              window <= window - 7'd1;
            end else begin
              counts[trial] <= count_now;
              counted       <= counted_next;
              prefix        <= prefix_next;
              step          <= step_next;

              if (step_next == CHOOSE) begin
                if (prefix_next != 3'd7 && distance(slow_count) < distance(fast_count)) begin
                  band       <= prefix_next + 3'd1;
                  band_kept  <= prefix_next + 3'd1;
                  count_kept <= slow_count;
                end else begin
                  band       <= prefix_next;
                  band_kept  <= prefix_next;
                  count_kept <= fast_count;
                end
                done  <= 1'b1;
                state <= IDLE;
              end else begin
                case (step_next)
                  BIT1:       band <= {prefix_next[2], 2'b10};
                  BIT0:       band <= {prefix_next[2:1], 1'b1};
                  CHECK_FAST: band <= prefix_next;
                  default:    band <= prefix_next + 3'd1;
                endcase
                settle <= SETTLE_NEXT;
                state  <= SETTLE;
              end
            end
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

  assign busy = (state != IDLE);

endmodule
