// Reference-loss testbench wrapper around hp_logic. It makes the 50 MHz reference itself, so that it
// can leave out a set number of reference edges once locked has held for a while, and it drives the
// logic's reset and register port from a plan. Every change of the logic's state is logged.
`timescale 1ns/1fs

module refloss_logic (
  input  logic       ref_clk,
  input  logic       fb,
  input  logic       wide,
  input  logic       dec,
  input  logic       vreg_ok,
  input  logic       vbuf_ok,
  output logic       ref_source,
  output logic       pd,
  output logic       en,
  output logic       div_rst_n,
  output logic       hold,
  output logic       bypass,
  output logic [2:0] n,
  output logic [2:0] band,
  output logic [5:0] trim_i,
  output logic [5:0] trim_q,
  output logic [7:0] dtrim_i,
  output logic [7:0] dtrim_q,
  output logic [1:0] mode,
  output logic       swap,
  output logic       strobe,
  output logic       locked,
  output logic       finish
);

  // plan, one "key value" a line in refloss_plan.txt:
  //   reset_ns            rst_n released at this time
  //   first_edge_ns       first rising edge of the reference
  //   band                written to BAND_SET, with the band override set
  //   locked_cycles       reference cycles that locked holds before the edges are left out
  //   gap_cycles          reference edges left out
  //   first_lock_cycles   cycles allowed for the first lock
  //   relock_cycles       cycles allowed for lock after the reference returns
  //   finish_cycles       cycles run after the relock
  real    reset_ns, first_edge_ns;
  integer band_value, locked_cycles, gap_cycles, first_lock_cycles, relock_cycles, finish_cycles;
  integer log_file;

  logic       rst_n;
  logic [3:0] addr;
  logic [7:0] wdata;
  logic       write;
  logic [7:0] rdata;
  logic       cal_fail;
  logic       bad_write;

  hp_logic logic_top (
    .ref_clk   (ref_clk),
    .rst_n     (rst_n),
    .fb        (fb),
    .wide      (wide),
    .dec       (dec),
    .vreg_ok   (vreg_ok),
    .vbuf_ok   (vbuf_ok),
    .addr      (addr),
    .wdata     (wdata),
    .write     (write),
    .rdata     (rdata),
    .pd        (pd),
    .en        (en),
    .div_rst_n (div_rst_n),
    .hold      (hold),
    .bypass    (bypass),
    .n         (n),
    .band      (band),
    .trim_i    (trim_i),
    .trim_q    (trim_q),
    .dtrim_i   (dtrim_i),
    .dtrim_q   (dtrim_q),
    .mode      (mode),
    .swap      (swap),
    .strobe    (strobe),
    .locked    (locked),
    .cal_fail  (cal_fail),
    .bad_write (bad_write)
  );

  // plan
  initial begin
    integer plan, count;
    reg [8*20-1:0] key;
    real value;
    reset_ns = 5.0; first_edge_ns = 10.0; band_value = -1;
    locked_cycles = 10; gap_cycles = 100; first_lock_cycles = 500; relock_cycles = 800; finish_cycles = 4;
    plan = $fopen("refloss_plan.txt", "r");
    if (plan == 0)
      $fatal(1, "refloss_logic: no refloss_plan.txt in the run folder");
    while (!$feof(plan)) begin
      count = $fscanf(plan, "%s %f\n", key, value);
      if (count != 2)
        $fatal(1, "refloss_logic: unreadable line in refloss_plan.txt");
      if (key == "reset_ns")               reset_ns = value;
      else if (key == "first_edge_ns")     first_edge_ns = value;
      else if (key == "band")              band_value = int'(value);
      else if (key == "locked_cycles")     locked_cycles = int'(value);
      else if (key == "gap_cycles")        gap_cycles = int'(value);
      else if (key == "first_lock_cycles") first_lock_cycles = int'(value);
      else if (key == "relock_cycles")     relock_cycles = int'(value);
      else if (key == "finish_cycles")     finish_cycles = int'(value);
      else $fatal(1, "refloss_logic: unknown plan key %0s", key);
    end
    $fclose(plan);
    if (band_value < 0 || band_value > 7)
      $fatal(1, "refloss_logic: the plan sets no band from 0 to 7");
    log_file = $fopen("refloss.log", "w");
  end

  // reset and the band override
  // BAND_SET and OVERRIDE are written on the first two edges after the reference domain leaves reset,
  // which is before the sequencer leaves WAIT_SUPPLY, so band search never starts.
  initial begin
    rst_n = 0; addr = 4'h0; wdata = 8'd0; write = 0;
    #(reset_ns) rst_n = 1;
    wait (logic_top.ref_rst_n);
    @(negedge ref_clk) begin addr = 4'h1; wdata = 8'(band_value); write = 1; end
    @(negedge ref_clk) begin addr = 4'h4; wdata = 8'h01; end
    @(negedge ref_clk) begin addr = 4'h0; wdata = 8'd0; write = 0; end
  end

  // reference and the run's phases
  // The edges keep one grid through the gap, so the reference returns in phase with the edges before it.
  integer cycle, stop_cycle, return_cycle, deadline;
  logic   first_locked, relocked;

  initial begin
    ref_source = 0; finish = 0; cycle = 0;
    first_locked = 0; relocked = 0;
    stop_cycle = -1; return_cycle = -1; deadline = first_lock_cycles;
    #(first_edge_ns);
    forever begin
      if (stop_cycle >= 0 && cycle == stop_cycle)
        $fdisplay(log_file, "reference stop at %0.4f", $realtime);
      if (cycle == return_cycle)
        $fdisplay(log_file, "reference return at %0.4f", $realtime);
      if (stop_cycle < 0 || cycle < stop_cycle || cycle >= return_cycle)
        ref_source = 1;
      #10 ref_source = 0;
      #10 cycle = cycle + 1;
      $fflush(log_file);

      if (!first_locked && locked) begin
        first_locked = 1;
        stop_cycle   = cycle + locked_cycles;
        return_cycle = stop_cycle + gap_cycles;
        deadline     = return_cycle + relock_cycles;
      end
      if (first_locked && !relocked && cycle > return_cycle && locked) begin
        relocked = 1;
        deadline = cycle + finish_cycles;
      end
      if (cycle == deadline && !finish) begin
        if (!first_locked)  $fdisplay(log_file, "no first lock in %0d cycles at %0.4f", first_lock_cycles, $realtime);
        else if (!relocked) $fdisplay(log_file, "no relock in %0d cycles at %0.4f", relock_cycles, $realtime);
        $fdisplay(log_file, "finish at %0.4f", $realtime);
        $fflush(log_file);
        finish = 1;
      end
    end
  end

  // log
  always @(locked)                    $fdisplay(log_file, "locked %0d at %0.4f", locked, $realtime);
  always @(hold)                      $fdisplay(log_file, "hold %0d at %0.4f", hold, $realtime);
  always @(en)                        $fdisplay(log_file, "en %0d at %0.4f", en, $realtime);
  always @(logic_top.lost)            $fdisplay(log_file, "lost %0d at %0.4f", logic_top.lost, $realtime);
  always @(logic_top.sequence_state)  $fdisplay(log_file, "state %0d at %0.4f", logic_top.sequence_state, $realtime);
  always @(band)                      $fdisplay(log_file, "band %0d at %0.4f", band, $realtime);
  always @(trim_i or trim_q)          $fdisplay(log_file, "trim %0d %0d at %0.4f", trim_i, trim_q, $realtime);
  always @(dtrim_i or dtrim_q)        $fdisplay(log_file, "dtrim %0d %0d at %0.4f", dtrim_i, dtrim_q, $realtime);
  always @(mode)                      $fdisplay(log_file, "mode %0d at %0.4f", mode, $realtime);
  always @(cal_fail)                  $fdisplay(log_file, "cal_fail %0d at %0.4f", cal_fail, $realtime);

endmodule
