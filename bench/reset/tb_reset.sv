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
  logic [4:0] trim_i, trim_q;

  hp_logic dut (.*);

  // every output bit, rdata at one address at a time
  localparam int BITS = 34;
  logic [BITS-1:0] outputs;
  assign outputs = {rdata, pd, en, div_rst_n, hold, bypass, n, band, trim_i, trim_q, swap, strobe,
                    locked, cal_fail, bad_write};

  logic [BITS-1:0] unknown = '0;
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

    // released, supplies not yet up
    @(negedge ref_clk) rst_n = 1'b1;
    #200 check_all("after reset");

    $display("unknown_outputs = %0d", $countones(unknown));
    $display("checked_bits = %0d", BITS);
    $display("address_sweeps = %0d", checks / 16);
    $finish;
  end

endmodule
