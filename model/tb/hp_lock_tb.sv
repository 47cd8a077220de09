// Cold start of the logic around the model at one N, timed from loop closure to the lock flag.
`timescale 1ns/1fs

module hp_lock_tb;
  import hp_model_pkg::*;

  real vdd, stop_ns, t_closed, t_locked;
  int n_code, report;
  string report_path;
  logic ref_clk, rst_n, write;
  logic [3:0] addr;
  logic [7:0] wdata, rdata;
  logic i_p, q_p, i_n, q_n, locked, cal_fail, bad_write;
  int assert_failures;

  hp_model_top dut (
    .ref_clk, .rst_n, .vdd, .addr, .wdata, .write, .rdata, .i_p, .q_p, .i_n, .q_n, .locked, .cal_fail,
    .bad_write, .assert_failures
  );

  initial begin
    if (!$value$plusargs("n=%d", n_code)) $fatal(1, "tb: +n=N missing");
    if (!$value$plusargs("stop_ns=%f", stop_ns)) $fatal(1, "tb: +stop_ns=T missing");
    if (!$value$plusargs("report=%s", report_path)) $fatal(1, "tb: +report=FILE missing");
    vdd = param("supply_vdd_v");
    t_closed = -1.0;
    t_locked = -1.0;
    ref_clk = 1'b0;
    rst_n = 1'b0;
    write = 1'b0;
    addr = 4'h0;
    wdata = 8'h0;
  end

  initial begin
    #5;
    forever begin
      ref_clk = 1'b1;
      #10 ref_clk = 1'b0;
      #10;
    end
  end

  // reset, then N written on the register port once the logic is out of reset (5 is the reset value)
  initial begin
    #100 rst_n = 1'b1;
    #200;
    if (n_code != 5) begin
      @(negedge ref_clk);
      addr = 4'h0;
      wdata = 8'(n_code);
      write = 1'b1;
      @(negedge ref_clk);
      write = 1'b0;
    end
  end

  // loop closure is the last fall of hold before the lock flag
  always @(negedge dut.hold) if (rst_n && t_locked < 0) t_closed = $realtime;
  always @(posedge locked) if (t_locked < 0) begin
    t_locked = $realtime;
    #2000 finish();
  end

  task automatic finish();
    report = $fopen(report_path, "w");
    $fdisplay(report, "band %0d", dut.logic_core.band);
    $fdisplay(report, "closed_ns %0.3f", t_closed);
    $fdisplay(report, "locked_ns %0.3f", t_locked);
    $fdisplay(report, "cal_fail %0d", cal_fail);
    $fdisplay(report, "assert_failures %0d", assert_failures);
    $fclose(report);
    $finish;
  endtask

  initial begin
    #(stop_ns);
    finish();
  end
endmodule
