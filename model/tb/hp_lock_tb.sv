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

  // the trim searches after the last loop closure: a search is a run of strobes in one mode and swap
  // state
  int searches, strobes[4];
  logic [2:0] last_search;
  initial begin
    searches = 0;
    strobes = '{0, 0, 0, 0};
    last_search = 3'bxxx;
  end

  // loop closure is the last fall of hold before the lock flag
  always @(negedge dut.hold) if (rst_n && t_locked < 0) begin
    t_closed = $realtime;
    searches = 0;
    strobes = '{0, 0, 0, 0};
    last_search = 3'bxxx;
  end
  always @(posedge dut.strobe) if (t_closed >= 0 && t_locked < 0) begin
    if ({dut.mode, dut.swap} !== last_search) searches++;
    last_search = {dut.mode, dut.swap};
    strobes[dut.mode]++;
  end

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
    $fdisplay(report, "searches %0d", searches);
    $fdisplay(report, "strobes_iq %0d", strobes[0]);
    $fdisplay(report, "strobes_i %0d", strobes[1]);
    $fdisplay(report, "strobes_q %0d", strobes[2]);
    $fdisplay(report, "dtrim_i %0d", dut.dtrim_i[7] ? -int'(dut.dtrim_i[6:0]) : int'(dut.dtrim_i[6:0]));
    $fdisplay(report, "dtrim_q %0d", dut.dtrim_q[7] ? -int'(dut.dtrim_q[6:0]) : int'(dut.dtrim_q[6:0]));
    $fclose(report);
    $finish;
  endtask

  initial begin
    #(stop_ns);
    finish();
  end
endmodule
