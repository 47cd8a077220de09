// hp_logic outputs after reset, with no x or z on any bit
`timescale 1ns/1ps

module tb_reset;

  logic       ref_clk = 1'b0;
  logic       fb = 1'b0;
  logic       rst_n;
  logic       wide = 1'b0;
  logic       dec = 1'b0;
  logic       vreg_ok = 1'b0;
  logic       vbuf_ok = 1'b0;
  logic [3:0] addr = 4'h0;
  logic [7:0] wdata = 8'h00;
  logic       write = 1'b0;

  logic [7:0] rdata;
  logic       pd, en, div_rst_n, hold, bypass, swap, strobe, locked, cal_fail, bad_write;
  logic [2:0] n, band;
  logic [5:0] trim_i, trim_q;
  logic [7:0] dtrim_i, dtrim_q;
  logic [1:0] mode;

  hp_logic dut (.*);

  // every output bit, rdata at one address at a time
  localparam int BITS = 54;
  logic [BITS-1:0] outputs;
  assign outputs = {rdata, pd, en, div_rst_n, hold, bypass, n, band, trim_i, trim_q, dtrim_i, dtrim_q, mode,
                    swap, strobe, locked, cal_fail, bad_write};

  // A second copy holds rst_n low from its declaration, so its reset comes with no edge, and its fb
  // toggles only while its divider is out of reset, as the divider's does. Its supplies come up
  // after the release, so the fb side must be known before fb first moves.
  logic       zero_rst_n = 1'b0;
  logic       zero_fb = 1'b0;
  logic       zero_ok = 1'b0;
  logic [3:0] zero_addr = 4'h0;
  logic [7:0] zero_rdata;
  logic       zero_pd, zero_en, zero_div_rst_n, zero_hold, zero_bypass, zero_swap, zero_strobe, zero_locked;
  logic       zero_cal_fail, zero_bad_write;
  logic [2:0] zero_n, zero_band;
  logic [5:0] zero_trim_i, zero_trim_q;
  logic [7:0] zero_dtrim_i, zero_dtrim_q;
  logic [1:0] zero_mode;

  hp_logic zero_dut (
    .ref_clk (ref_clk), .rst_n (zero_rst_n), .fb (zero_fb), .wide (wide), .dec (dec), .vreg_ok (zero_ok),
    .vbuf_ok (zero_ok), .addr (zero_addr), .wdata (wdata), .write (write), .rdata (zero_rdata),
    .pd (zero_pd), .en (zero_en), .div_rst_n (zero_div_rst_n), .hold (zero_hold), .bypass (zero_bypass),
    .n (zero_n), .band (zero_band), .trim_i (zero_trim_i), .trim_q (zero_trim_q), .dtrim_i (zero_dtrim_i),
    .dtrim_q (zero_dtrim_q), .mode (zero_mode), .swap (zero_swap), .strobe (zero_strobe),
    .locked (zero_locked), .cal_fail (zero_cal_fail), .bad_write (zero_bad_write)
  );

  logic [BITS-1:0] zero_outputs;
  assign zero_outputs = {zero_rdata, zero_pd, zero_en, zero_div_rst_n, zero_hold, zero_bypass, zero_n,
                         zero_band, zero_trim_i, zero_trim_q, zero_dtrim_i, zero_dtrim_q, zero_mode, zero_swap,
                         zero_strobe, zero_locked, zero_cal_fail, zero_bad_write};

  logic [BITS-1:0] unknown = '0;
  logic [BITS-1:0] zero_unknown = '0;
  int checks = 0;

  task automatic check_all(input string when);
    for (int a = 0; a < 16; a++) begin
      addr = 4'(a);
      #1;
      for (int b = 0; b < BITS; b++) begin
        if (outputs[b] !== 1'b0 && outputs[b] !== 1'b1) begin
          if (!unknown[b]) $display("reset: output bit %0d is %b %s (addr %0d)", b, outputs[b], when, a);
          unknown[b] = 1'b1;
        end
      end
      checks++;
    end
  endtask

  task automatic check_zero(input string when);
    for (int a = 0; a < 16; a++) begin
      zero_addr = 4'(a);
      #1;
      for (int b = 0; b < BITS; b++) begin
        if (zero_outputs[b] !== 1'b0 && zero_outputs[b] !== 1'b1) begin
          if (!zero_unknown[b])
            $display("reset: output bit %0d is %b %s, rst_n low from time zero (addr %0d)", b, zero_outputs[b],
                     when, a);
          zero_unknown[b] = 1'b1;
        end
      end
    end
  endtask

  // the fb side of the copy held from time zero: its count and watchdog must be known
  int zero_fb_unknown = 0;

  task automatic check_zero_fb(input string when);
    if ($isunknown({zero_dut.fb_count, zero_dut.fb_rst_n, zero_dut.watchdog.trip, zero_dut.watchdog.silent,
                    zero_dut.lost})) begin
      $display("reset: fb side unknown %s, rst_n low from time zero: count %b, fb reset %b, trip %b, lost %b",
               when, zero_dut.fb_count, zero_dut.fb_rst_n, zero_dut.watchdog.trip, zero_dut.lost);
      zero_fb_unknown++;
    end
  endtask

  initial forever begin
    @(posedge zero_div_rst_n);
    while (zero_div_rst_n === 1'b1) #2.5 zero_fb = ~zero_fb;
  end

  initial begin
    // power-up state unknown, then reset asserted with no clock
    #1 rst_n = 1'b0;
    #4 check_all("in reset, no clock yet");

    // in reset, clocks running
    fork
      forever #10 ref_clk = ~ref_clk;
      forever #2 fb = ~fb;
    join_none
    #200 check_all("in reset, clocks running");
    check_zero("in reset, reference running");

    // released, supplies not yet up
    @(negedge ref_clk) begin
      rst_n = 1'b1;
      zero_rst_n = 1'b1;
    end
    #200 check_all("after reset");
    check_zero("after reset");

    // the copy's supplies up: the divider runs and fb moves
    zero_ok = 1'b1;
    #400 check_zero("with fb running");
    check_zero_fb("with fb running");

    $display("unknown_outputs = %0d", $countones(unknown) + $countones(zero_unknown) + zero_fb_unknown);
    $display("checked_bits = %0d", BITS);
    $display("address_sweeps = %0d", checks / 16);
    $finish;
  end

endmodule
