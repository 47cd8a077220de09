// Register block on the reference clock: 4-bit address, 8-bit data, one write per write pulse.
// A write of N outside 4 to 6 is refused: it sets bad_write and changes nothing else. An accepted
// write of N pulses n_written, which restarts band search. The mode bits of release 1.0 are reserved,
// read as zero and ignore writes. The half-period trims are sign and magnitude, bit 7 set for negative.
module hp_regs (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  input  logic       write,
  output logic [7:0] rdata,

  // controls
  output logic [2:0] n,
  output logic       n_written,
  output logic       band_override,
  output logic [2:0] band_value,
  output logic       trim_override,
  output logic [5:0] trim_i_value,
  output logic [5:0] trim_q_value,
  output logic       half_override,
  output logic [7:0] dtrim_i_value,
  output logic [7:0] dtrim_q_value,
  output logic       bad_write,

  // status
  input  logic       locked,
  input  logic       cal_fail,
  input  logic       busy,
  input  logic [2:0] sequence_state,
  input  logic [2:0] band,
  input  logic [5:0] trim_i,
  input  logic [5:0] trim_q,
  input  logic [7:0] dtrim_i,
  input  logic [7:0] dtrim_q,
  input  logic [2:0] cal_status,
  input  logic [7:0] band_count
);

  localparam logic [3:0] DIVIDE     = 4'h0;
  localparam logic [3:0] BAND_SET   = 4'h1;
  localparam logic [3:0] TRIM_I_SET = 4'h2;
  localparam logic [3:0] TRIM_Q_SET = 4'h3;
  localparam logic [3:0] OVERRIDE   = 4'h4;
  localparam logic [3:0] MODE        = 4'h5;
  localparam logic [3:0] DTRIM_I_SET = 4'h6;
  localparam logic [3:0] DTRIM_Q_SET = 4'h7;
  localparam logic [3:0] STATUS      = 4'h8;
  localparam logic [3:0] BAND_NOW    = 4'h9;
  localparam logic [3:0] TRIM_I_NOW  = 4'hA;
  localparam logic [3:0] TRIM_Q_NOW  = 4'hB;
  localparam logic [3:0] COUNT_NOW   = 4'hC;
  localparam logic [3:0] DTRIM_I_NOW = 4'hD;
  localparam logic [3:0] DTRIM_Q_NOW = 4'hE;
  localparam logic [3:0] CAL_STATUS  = 4'hF;

  logic n_valid;
  assign n_valid = (wdata >= 8'd4) && (wdata <= 8'd6);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      n             <= 3'd5;
      n_written     <= 1'b0;
      band_override <= 1'b0;
      band_value    <= 3'd0;
      trim_override <= 1'b0;
      trim_i_value  <= 6'd0;
      trim_q_value  <= 6'd0;
      half_override <= 1'b0;
      dtrim_i_value <= 8'd0;
      dtrim_q_value <= 8'd0;
      bad_write     <= 1'b0;
    end else begin
      n_written <= 1'b0;
      if (write) begin
        case (addr)
          DIVIDE: begin
            if (n_valid) begin
              n         <= wdata[2:0];
              n_written <= 1'b1;
            end else begin
              bad_write <= 1'b1;
            end
          end
          BAND_SET:    band_value    <= wdata[2:0];
          TRIM_I_SET:  trim_i_value  <= wdata[5:0];
          TRIM_Q_SET:  trim_q_value  <= wdata[5:0];
          DTRIM_I_SET: dtrim_i_value <= wdata;
          DTRIM_Q_SET: dtrim_q_value <= wdata;
          OVERRIDE: begin
            band_override <= wdata[0];
            trim_override <= wdata[1];
            half_override <= wdata[2];
          end
          // bad_write clears on a write of 1 to its status bit
          STATUS:      if (wdata[2]) bad_write <= 1'b0;
          default: ;
        endcase
      end
    end
  end

  always_comb begin
    case (addr)
      DIVIDE:      rdata = {5'd0, n};
      BAND_SET:    rdata = {5'd0, band_value};
      TRIM_I_SET:  rdata = {2'd0, trim_i_value};
      TRIM_Q_SET:  rdata = {2'd0, trim_q_value};
      OVERRIDE:    rdata = {5'd0, half_override, trim_override, band_override};
      MODE:        rdata = 8'd0;
      DTRIM_I_SET: rdata = dtrim_i_value;
      DTRIM_Q_SET: rdata = dtrim_q_value;
      STATUS:      rdata = {1'b0, sequence_state, busy, bad_write, cal_fail, locked};
      BAND_NOW:    rdata = {5'd0, band};
      TRIM_I_NOW:  rdata = {2'd0, trim_i};
      TRIM_Q_NOW:  rdata = {2'd0, trim_q};
      COUNT_NOW:   rdata = band_count;
      DTRIM_I_NOW: rdata = dtrim_i;
      DTRIM_Q_NOW: rdata = dtrim_q;
      CAL_STATUS:  rdata = {5'd0, cal_status};
      default:     rdata = 8'd0;
    endcase
  end

endmodule
