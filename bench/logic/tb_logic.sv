// Self-checking logic bench: hp_logic closed around the real-number model, one case a run
`timescale 1ns/1fs

module tb_logic;
  import hp_model_pkg::*;

  // reference: 50 MHz while ref_on, stopped low otherwise
  logic ref_clk = 1'b0;
  logic ref_on = 1'b1;

  initial forever begin
    if (ref_on) begin
      ref_clk = 1'b1;
      #10 ref_clk = 1'b0;
      #10;
    end else begin
      #10;
    end
  end

  // device: the logic inside the model's top
  // rst_n starts low from its declaration, with no edge; the cases other than reset_zero still take
  // it through x to 0 as before.
  logic       rst_n = 1'b0;
  real        vdd;
  logic [3:0] addr = 4'h0;
  logic [7:0] wdata = 8'h00;
  logic       write = 1'b0;
  logic [7:0] rdata;
  logic       i_p, q_p, i_n, q_n, locked, cal_fail, bad_write;
  int         assert_failures;

  hp_model_top dut (.*);

  // case bookkeeping
  real   disturbed_at_ns = -1.0;
  int    disturbed_failures = 0;

  task automatic disturb();
    disturbed_at_ns = $realtime;
    disturbed_failures = assert_failures;
  endtask

  string case_name;
  int    n_start;
  int    checks = 0;
  int    failures = 0;

  task automatic check(input string name, input bit ok, input string detail);
    checks++;
    if (!ok) failures++;
    $display("check %s %s %s: %s", case_name, ok ? "pass" : "fail", name, detail);
  endtask

  // register port, one write on the reference
  task automatic write_reg(input logic [3:0] address, input logic [7:0] data);
    @(negedge ref_clk);
    addr  = address;
    wdata = data;
    write = 1'b1;
    @(negedge ref_clk);
    write = 1'b0;
    addr  = 4'h0;
  endtask

  task automatic read_reg(input logic [3:0] address, output logic [7:0] data);
    @(negedge ref_clk);
    addr = address;
    #1 data = rdata;
    addr = 4'h0;
  endtask

  // polling in 10 ns steps, bounded by count
  task automatic wait_locked(input real max_ns, output bit seen, output real at_ns);
    int steps;
    steps = int'(max_ns / 10.0);
    seen = 1'b0;
    at_ns = -1.0;
    for (int i = 0; i < steps; i++) begin
      if (locked === 1'b1) begin
        seen = 1'b1;
        at_ns = $realtime;
        return;
      end
      #10;
    end
  endtask

  task automatic wait_unlocked(input real max_ns, output bit seen, output real at_ns);
    int steps;
    steps = int'(max_ns / 10.0);
    seen = 1'b0;
    at_ns = -1.0;
    for (int i = 0; i < steps; i++) begin
      if (locked !== 1'b1) begin
        seen = 1'b1;
        at_ns = $realtime;
        return;
      end
      #10;
    end
  endtask

  // I+ rising edges over a window
  int edge_count = 0;
  always @(posedge i_p) edge_count++;

  task automatic output_mhz(input real window_ns, output real mhz);
    int first;
    first = edge_count;
    #(window_ns);
    mhz = 1e3 * (edge_count - first) / window_ns;
  endtask

  // the sequencer's band search, counted from its start pulses
  int band_searches = 0;
  always @(posedge ref_clk) if (dut.logic_core.band_start === 1'b1) band_searches++;

  // end of the last band search: the sequencer leaves BAND; and the band that the first search kept
  real band_end_ns = -1.0;
  int first_band = -1;
  always @(dut.logic_core.sequence_state) if (dut.logic_core.sequence_state == 3'd2) begin
    band_end_ns = $realtime;
    if (first_band < 0) first_band = dut.logic_core.band;
  end

  // locked must hold once up: counted falls
  int locked_falls = 0;
  logic locked_last = 1'b0;
  always @(locked) begin
    if (locked_last === 1'b1 && locked !== 1'b1) locked_falls++;
    locked_last = locked;
  end

  // trim step of the model at the present N
  function automatic real step_deg();
    return param("poly_trim_deg_per_code_hz") * 50e6 * real'(dut.logic_core.n);
  endfunction

  function automatic int trim_code();
    return int'(dut.logic_core.trim_q) - int'(dut.logic_core.trim_i);
  endfunction

  // the band whose frequency at vmid is nearest target, from the model's parameters
  function automatic real band_hz(input int band);
    return param("knob_ring_fscale") * param($sformatf("ring_f_b%0d_hz", band));
  endfunction

  function automatic int expected_count(input int band, input int n);
    return int'(64.0 * band_hz(band) / (50e6 * n) - 0.5);
  endfunction

  function automatic int nearest_band(input int n);
    int best;
    best = 0;
    for (int b = 1; b < 8; b++) begin
      real gap, best_gap;
      gap = band_hz(b) - 50e6 * n;
      best_gap = band_hz(best) - 50e6 * n;
      if (gap * gap < best_gap * best_gap) best = b;
    end
    return best;
  endfunction

  function automatic int slowest_band();
    int slowest;
    slowest = 0;
    for (int b = 1; b < 8; b++) if (band_hz(b) < band_hz(slowest)) slowest = b;
    return slowest;
  endfunction

  // the model's regulators raise their ok flags at reg_ok_delay_s, and the sequencer then waits for
  // them to settle; the cases' time limits count from the end of that wait
  function automatic real startup_ns();
    return 1e9 * param("reg_ok_delay_s") + 20.0 * (real'(dut.logic_core.SUPPLY_SETTLE_CYCLES) + 4.0);
  endfunction

  // start-up: reset, N written before the supplies come up
  task automatic cold_start(input int n);
    vdd = param("supply_vdd_v");
    rst_n = 1'bx;
    #1 rst_n = 1'b0;
    #50 rst_n = 1'b1;

    // The registers leave reset on the second reference edge after rst_n rises.
    repeat (3) @(posedge ref_clk);
    if (n != 5) write_reg(4'h0, 8'(n));
  endtask

  task automatic lock_or_fail(input real max_ns, output bit seen, output real at_ns);
    wait_locked(max_ns, seen, at_ns);
    check("lock", seen, $sformatf("locked at %0.2f us (limit %0.1f us)", at_ns / 1e3, max_ns / 1e3));
  endtask

  // cases

  // cold start to locked, with the band nearest target and the output at N x 50 MHz
  task automatic case_cold(input int n);
    bit seen;
    real at_ns, mhz;
    logic [7:0] count;
    int nearest;
    cold_start(n);
    lock_or_fail(startup_ns() + 60e3, seen, at_ns);
    if (!seen) return;
    check("lock_time", at_ns - band_end_ns <= 15e3,
          $sformatf("locked %0.2f us after band search ended (15 us allowed)", (at_ns - band_end_ns) / 1e3));
    read_reg(4'hC, count);
    nearest = nearest_band(n);
    // the supplies' rise is over before the first count, so the first search already keeps this band
    check("first_search", first_band == nearest && band_searches == 1,
          $sformatf("the first band search kept band %0d, the model's nearest at vmid band %0d; %0d searches",
                    first_band, nearest, band_searches));
    check("band_nearest", dut.logic_core.band == nearest && count >= expected_count(nearest, n) - 2
                          && count <= expected_count(nearest, n) + 2,
          $sformatf("band %0d kept with count %0d; the model's nearest at vmid is band %0d, count %0d",
                    dut.logic_core.band, count, nearest, expected_count(nearest, n)));
    output_mhz(2000.0, mhz);
    check("frequency", mhz > 50.0 * n - 1.0 && mhz < 50.0 * n + 1.0,
          $sformatf("I+ at %0.1f MHz over 2 us, %0d expected", mhz, 50 * n));
    #3000;
    check("stays_locked", locked === 1'b1 && locked_falls == 0 && assert_failures == 0,
          $sformatf("locked %b, %0d falls, %0d model assertion failures over 5 us", locked, locked_falls,
                    assert_failures));
  endtask

  // writes of N outside 4 to 6 are refused and nothing else moves
  task automatic case_bad_write();
    bit seen;
    real at_ns;
    logic [7:0] value;
    logic [2:0] band_before;
    logic [5:0] ti_before, tq_before;
    logic [2:0] state_before;
    int searches_before;
    cold_start(5);
    lock_or_fail(startup_ns() + 60e3, seen, at_ns);
    if (!seen) return;
    for (int k = 0; k < 2; k++) begin
      int bad_n;
      bad_n = (k == 0) ? 3 : 7;
      band_before = dut.logic_core.band;
      ti_before = dut.logic_core.trim_i;
      tq_before = dut.logic_core.trim_q;
      state_before = dut.logic_core.sequence_state;
      searches_before = band_searches;
      write_reg(4'h0, 8'(bad_n));
      repeat (20) @(posedge ref_clk);
      read_reg(4'h0, value);
      check($sformatf("refused_n%0d", bad_n),
            bad_write === 1'b1 && value == 8'd5 && dut.logic_core.n == 3'd5 && locked === 1'b1
            && dut.logic_core.band == band_before && dut.logic_core.trim_i == ti_before
            && dut.logic_core.trim_q == tq_before && dut.logic_core.sequence_state == state_before
            && band_searches == searches_before && locked_falls == 0,
            $sformatf("bad_write %b, N reads %0d, locked %b, band %0d->%0d, trim %0d/%0d->%0d/%0d, %0d new searches",
                      bad_write, value, locked, band_before, dut.logic_core.band, ti_before, tq_before,
                      dut.logic_core.trim_i, dut.logic_core.trim_q, band_searches - searches_before));
      write_reg(4'h8, 8'h04);
      check($sformatf("cleared_n%0d", bad_n), bad_write === 1'b0, $sformatf("bad_write %b after clearing", bad_write));
    end
  endtask

  // trim at the end of its range: clamped code and cal_fail, never a wrapped code
  task automatic case_trim_end(input bit i_side);
    bit seen;
    real at_ns;
    cold_start(n_start);
    lock_or_fail(startup_ns() + 60e3, seen, at_ns);
    if (!seen) return;
    check(i_side ? "trim_i_63" : "trim_q_63",
          i_side ? (dut.logic_core.trim_i == 6'd63 && dut.logic_core.trim_q == 6'd0)
                 : (dut.logic_core.trim_q == 6'd63 && dut.logic_core.trim_i == 6'd0),
          $sformatf("static error %0.2f deg, reach %0.2f deg: trim_i %0d, trim_q %0d, error left %0.2f deg",
                    param("poly_iq_error_deg"), 63 * step_deg(), dut.logic_core.trim_i, dut.logic_core.trim_q,
                    dut.analog.iq_error_deg));
    check("cal_fail", cal_fail === 1'b1, $sformatf("cal_fail %b", cal_fail));
  endtask

  // an error beyond reach once the detector's offset is added: cal_fail
  task automatic case_offset_fail();
    bit seen;
    real at_ns;
    cold_start(n_start);
    lock_or_fail(startup_ns() + 60e3, seen, at_ns);
    if (!seen) return;
    check("cal_fail", cal_fail === 1'b1,
          $sformatf("static error %0.2f deg, offset %0.2f deg, reach %0.2f deg: cal_fail %b, code %0d, error left %0.2f deg",
                    param("poly_iq_error_deg"), param("qdet_offset_deg"), 63 * step_deg(), cal_fail, trim_code(),
                    dut.analog.iq_error_deg));
  endtask

  // error left after trim within a limit, in degrees
  task automatic case_residual(input real limit_deg, input string name);
    bit seen;
    real at_ns, error;
    cold_start(n_start);
    lock_or_fail(startup_ns() + 60e3, seen, at_ns);
    if (!seen) return;
    error = dut.analog.iq_error_deg;
    check(name, error <= limit_deg && error >= -limit_deg,
          $sformatf("code %0d, error left %0.3f deg (%0.2f steps of %0.3f deg), limit %0.3f deg, cal_fail %b",
                    trim_code(), error, error / step_deg(), step_deg(), limit_deg, cal_fail));
  endtask

  // a loop that cannot reach its target never reports lock
  task automatic case_never_locks(input real run_ns);
    bit seen;
    real at_ns;
    cold_start(n_start);
    wait_locked(startup_ns() + run_ns, seen, at_ns);
    check("never_locked", !seen,
          $sformatf("locked %s over %0.0f us, %0d band searches, vctrl %0.2f V", seen ? "rose" : "never rose",
                    run_ns / 1e3, band_searches, dut.vctrl));
  endtask

  // a locked loop pushed out of reach drops locked
  task automatic case_push_out(input real fraction);
    bit seen;
    real at_ns, push_ns;
    cold_start(n_start);
    lock_or_fail(startup_ns() + 60e3, seen, at_ns);
    if (!seen) return;
    #2000;
    push_ns = $realtime;
    disturb();
    dut.cap_ring(fraction * 50e6 * n_start);
    wait_unlocked(10e3, seen, at_ns);
    check("unlocked_5us", seen && at_ns - push_ns <= 5e3,
          $sformatf("locked fell %0.2f us after the ring was capped %0.0f %% short", (at_ns - push_ns) / 1e3,
                    100.0 * (1.0 - fraction)));
  endtask

  // reference stopped for 2 us and returned
  task automatic case_reference_loss(input int band_override);
    bit seen;
    real at_ns, stop_ns, back_ns, vctrl_locked, mhz;
    int edges_before;
    cold_start(n_start);
    if (band_override >= 0) begin
      write_reg(4'h1, 8'(band_override));
      write_reg(4'h4, 8'h01);
    end
    lock_or_fail(startup_ns() + 60e3, seen, at_ns);
    if (!seen) return;
    #3000;
    vctrl_locked = dut.vctrl;

    @(negedge ref_clk) ref_on = 1'b0;
    disturb();
    stop_ns = $realtime - 10.0;
    edges_before = edge_count;
    wait_unlocked(2000, seen, at_ns);
    check("unlocked_0p5us", seen && at_ns - stop_ns <= 500.0,
          $sformatf("locked fell %0.0f ns after the last reference edge, vctrl %0.2f V at lock (vmid %0.2f V)",
                    at_ns - stop_ns, vctrl_locked, param("bias_vmid_v")));
    check("hold_0p5us", dut.logic_core.hold === 1'b1 && dut.logic_core.en === 1'b0,
          $sformatf("hold %b, en %b", dut.logic_core.hold, dut.logic_core.en));
    #(stop_ns + 2000.0 - $realtime);
    check("outputs_toggle", edge_count - edges_before >= 150,
          $sformatf("%0d I+ edges in the 2 us without reference", edge_count - edges_before));

    ref_on = 1'b1;
    back_ns = $realtime;
    wait_locked(20e3, seen, at_ns);
    check("relock_15us", seen && at_ns - back_ns <= 15e3 && (dut.vctrl - vctrl_locked) < 0.05
                         && (vctrl_locked - dut.vctrl) < 0.05,
          $sformatf("locked %0.2f us after the reference returned, vctrl %0.3f V against %0.3f V before",
                    (at_ns - back_ns) / 1e3, dut.vctrl, vctrl_locked));
    output_mhz(1000.0, mhz);
    check("frequency_after", mhz > 50.0 * n_start - 2.0 && mhz < 50.0 * n_start + 2.0,
          $sformatf("I+ at %0.1f MHz over 1 us", mhz));
  endtask

  // N written while locked: band search again and lock at the new N
  task automatic case_write_n(input int n_next);
    bit seen;
    real at_ns, write_ns, mhz;
    int searches_before;
    cold_start(n_start);
    lock_or_fail(startup_ns() + 60e3, seen, at_ns);
    if (!seen) return;
    #1000;
    searches_before = band_searches;
    write_ns = $realtime;
    disturb();
    write_reg(4'h0, 8'(n_next));
    repeat (3) @(posedge ref_clk);
    #1;
    check("search_again", band_searches == searches_before + 1 && dut.logic_core.hold === 1'b1
                          && locked === 1'b0,
          $sformatf("%0d band searches started, hold %b, locked %b three cycles after the write",
                    band_searches - searches_before, dut.logic_core.hold, locked));
    wait_locked(60e3, seen, at_ns);
    output_mhz(2000.0, mhz);
    check("relock", seen && mhz > 50.0 * n_next - 1.0 && mhz < 50.0 * n_next + 1.0,
          $sformatf("locked %0.2f us after the write, I+ at %0.1f MHz, band %0d", (at_ns - write_ns) / 1e3,
                    mhz, dut.logic_core.band));
  endtask

  // a closed loop that never shows phase lock is searched again after the acquisition time
  task automatic case_timeout();
    real closed_ns, again_ns;
    int steps;
    cold_start(n_start);
    steps = 0;
    while (dut.logic_core.en !== 1'b1 && steps < 10000) begin
      #10;
      steps++;
    end
    closed_ns = $realtime;
    steps = 0;
    while (dut.logic_core.en === 1'b1 && steps < 10000) begin
      #10;
      steps++;
    end
    again_ns = $realtime;
    check("timeout_restart",
          dut.logic_core.hold === 1'b1 && again_ns - closed_ns >= 1024 * 20.0 - 40.0
          && again_ns - closed_ns <= 1024 * 20.0 + 40.0 && locked_falls == 0,
          $sformatf("loop closed at %0.2f us and held again %0.0f cycles later, %0d band searches",
                    closed_ns / 1e3, (again_ns - closed_ns) / 20.0, band_searches));
  endtask

  // handshake monitors
  // A band search must never run while the sequencer closes the loop, and the band must not move
  // between loop closure and lock.
  int  close_while_searching = 0;
  int  band_moves_closed = 0;
  int  band_dones = 0;
  logic [2:0] band_closed;
  always @(posedge ref_clk) begin
    if (dut.logic_core.sequence_state == 3'd2 && dut.logic_core.band_busy === 1'b1) close_while_searching++;
    if (dut.logic_core.band_done === 1'b1) band_dones++;
  end
  always @(dut.logic_core.band) if (dut.logic_core.en === 1'b1) band_moves_closed++;

  // the detector's modes in the order they came
  string modes_seen = "";
  always @(dut.logic_core.mode) modes_seen = {modes_seen, $sformatf(" %b", dut.logic_core.mode)};

  int half_i_starts = 0;
  always @(posedge ref_clk) if (dut.logic_core.half_i_start === 1'b1) half_i_starts++;

  function automatic int sign_magnitude(input logic [7:0] code);
    return code[7] ? -int'(code[6:0]) : int'(code[6:0]);
  endfunction

  function automatic real spacing_step_deg();
    return 360.0 * 50e6 * real'(dut.logic_core.n) * param("obuf_dtrim_step_s");
  endfunction

  task automatic read_cal_status(output logic [7:0] value);
    read_reg(4'hF, value);
  endtask

  // both pairs trimmed to within a step, in the order I pair, Q pair, I/Q
  task automatic case_half_ok();
    bit seen;
    real at_ns, step;
    logic [7:0] status;
    cold_start(n_start);
    lock_or_fail(startup_ns() + 60e3, seen, at_ns);
    if (!seen) return;
    step = spacing_step_deg();
    read_cal_status(status);
    check("modes_in_order", modes_seen == " 00 01 10 00", $sformatf("detector modes after reset:%s", modes_seen));
    check("spacing_1step",
          dut.analog.i_spacing_deg <= step && dut.analog.i_spacing_deg >= -step
          && dut.analog.q_spacing_deg <= step && dut.analog.q_spacing_deg >= -step && status == 8'd0,
          $sformatf("dtrim_i %0d, dtrim_q %0d: spacing left %0.3f and %0.3f deg, step %0.3f deg, CAL_STATUS %b",
                    sign_magnitude(dut.logic_core.dtrim_i), sign_magnitude(dut.logic_core.dtrim_q),
                    dut.analog.i_spacing_deg, dut.analog.q_spacing_deg, step, status[2:0]));
  endtask

  // a pair spacing past the half-period trim's reach: clamped code, cal_fail, and which search it was
  task automatic case_half_range(input bit q_pair);
    bit seen;
    real at_ns;
    logic [7:0] status, code, other;
    cold_start(n_start);
    lock_or_fail(startup_ns() + 60e3, seen, at_ns);
    if (!seen) return;
    read_cal_status(status);
    code  = q_pair ? dut.logic_core.dtrim_q : dut.logic_core.dtrim_i;
    other = q_pair ? dut.logic_core.dtrim_i : dut.logic_core.dtrim_q;
    check("clamped", code == (q_pair ? 8'h7F : 8'hFF),
          $sformatf("%s pair offset %0.1f codes: dtrim %0d (0x%h), spacing left %0.2f deg",
                    q_pair ? "Q" : "I", param(q_pair ? "obuf_q_offset_s" : "obuf_i_offset_s")
                    / param("obuf_dtrim_step_s"), sign_magnitude(code), code,
                    q_pair ? dut.analog.q_spacing_deg : dut.analog.i_spacing_deg));
    check("cal_fail", cal_fail === 1'b1 && status == (q_pair ? 8'h04 : 8'h02) && other == 8'h00,
          $sformatf("cal_fail %b, CAL_STATUS %b, the other pair's dtrim %0d", cal_fail, status[2:0],
                    sign_magnitude(other)));
  endtask

  // a detector whose swap does nothing in duty mode: the second search runs to the end, so cal_fail
  task automatic case_swap_stuck();
    bit seen;
    real at_ns;
    logic [7:0] status;
    cold_start(n_start);
    lock_or_fail(startup_ns() + 60e3, seen, at_ns);
    if (!seen) return;
    read_cal_status(status);
    check("cal_fail", cal_fail === 1'b1 && status[1] === 1'b1,
          $sformatf("null at %0.1f codes with swap stuck: dtrim_i %0d, cal_fail %b, CAL_STATUS %b",
                    -param("obuf_i_offset_s") / param("obuf_dtrim_step_s"), sign_magnitude(dut.logic_core.dtrim_i),
                    cal_fail, status[2:0]));
  endtask

  // N written while the I pair's half-period search runs: the search stops and all starts again at the new N
  task automatic case_write_n_half(input int n_next);
    bit seen;
    real at_ns, write_ns, mhz, step;
    int steps, searches_before, strobes_after;
    logic [7:0] status;
    cold_start(n_start);
    steps = 0;
    while (dut.logic_core.mode !== 2'b01 && steps < int'((startup_ns() + 60e3) / 10.0)) begin
      #10;
      steps++;
    end
    repeat (40) @(posedge ref_clk);
    searches_before = band_searches;
    write_ns = $realtime;
    disturb();
    write_reg(4'h0, 8'(n_next));
    repeat (3) @(posedge ref_clk);
    #1;
    check("search_stopped",
          dut.logic_core.half_i_busy === 1'b0 && dut.logic_core.mode == 2'b00 && dut.logic_core.swap === 1'b0
          && dut.logic_core.hold === 1'b1 && band_searches == searches_before + 1,
          $sformatf("three cycles after the write: half search busy %b, mode %b, swap %b, hold %b, %0d band searches",
                    dut.logic_core.half_i_busy, dut.logic_core.mode, dut.logic_core.swap, dut.logic_core.hold,
                    band_searches - searches_before));
    strobes_after = 0;
    fork
      begin : count_strobes
        forever @(posedge dut.logic_core.strobe) if (dut.logic_core.en !== 1'b1) strobes_after++;
      end
    join_none
    wait_locked(60e3, seen, at_ns);
    disable count_strobes;
    output_mhz(2000.0, mhz);
    step = spacing_step_deg();
    read_cal_status(status);
    check("relock", seen && mhz > 50.0 * n_next - 1.0 && mhz < 50.0 * n_next + 1.0 && half_i_starts == 2
                    && strobes_after == 0,
          $sformatf("locked %0.2f us after the write, I+ at %0.1f MHz, %0d I pair searches started, %0d strobes with the loop open",
                    (at_ns - write_ns) / 1e3, mhz, half_i_starts, strobes_after));
    check("spacing_1step",
          dut.analog.i_spacing_deg <= step && dut.analog.i_spacing_deg >= -step && status == 8'd0,
          $sformatf("I spacing left %0.3f deg, step %0.3f deg, CAL_STATUS %b", dut.analog.i_spacing_deg, step,
                    status[2:0]));
  endtask

  // N written so that its restart meets the last count cycle of band search
  task automatic case_write_n_last(input int n_next);
    bit seen, met;
    real at_ns, write_ns, mhz;
    int steps, dones_before;
    cold_start(n_start);
    // COUNT is state 2 and CHOOSE step 5 of hp_band_search; window 2 is two edges before its done
    steps = 0;
    while (!(dut.logic_core.band_search.state == 2 && dut.logic_core.band_search.window == 7'd2
             && dut.logic_core.band_search.step_next == 5) && steps < 20000) begin
      @(posedge ref_clk);
      #1;
      steps++;
    end
    write_ns = $realtime;
    dones_before = band_dones;
    disturb();
    write_reg(4'h0, 8'(n_next));
    met = 1'b0;
    repeat (4) begin
      @(posedge ref_clk);
      #1;
      if (dut.logic_core.band_start === 1'b1 && dut.logic_core.band_done === 1'b1) met = 1'b1;
    end
    check("write_in_last_count", met,
          $sformatf("the new search's start %s the old search's done", met ? "came with" : "missed"));
    wait_locked(60e3, seen, at_ns);
    output_mhz(2000.0, mhz);
    check("closed_after_own_done", close_while_searching == 0 && band_moves_closed == 0,
          $sformatf("%0d cycles in CLOSE with a band search running, %0d band changes with the loop closed",
                    close_while_searching, band_moves_closed));
    check("relock", seen && mhz > 50.0 * n_next - 1.0 && mhz < 50.0 * n_next + 1.0
                    && dut.logic_core.band == nearest_band(n_next),
          $sformatf("locked %0.2f us after the write, I+ at %0.1f MHz, band %0d (nearest %0d)",
                    (at_ns - write_ns) / 1e3, mhz, dut.logic_core.band, nearest_band(n_next)));
  endtask

  // the band override cleared on the edge where an acquisition timeout returns to BAND
  task automatic case_override_timeout(input int slow_band);
    bit seen, met;
    real at_ns, clear_ns, left_ns, mhz;
    int steps, searches_before;
    cold_start(n_start);
    write_reg(4'h1, 8'(slow_band));
    write_reg(4'h4, 8'h01);
    steps = 0;
    while (dut.logic_core.sequencer.timer != 10'd1023 && steps < 10000) begin
      @(posedge ref_clk);
      #1;
      steps++;
    end
    searches_before = band_searches;
    clear_ns = $realtime;
    disturb();
    write_reg(4'h4, 8'h00);
    #1;
    met = dut.logic_core.sequence_state == 3'd1 && dut.logic_core.band_override === 1'b0;
    check("cleared_on_timeout", met && steps < 10000,
          $sformatf("override cleared at %0.2f us, state %0d, band search %s", clear_ns / 1e3,
                    dut.logic_core.sequence_state, dut.logic_core.band_busy ? "running" : "idle"));
    steps = 0;
    while (dut.logic_core.hold === 1'b1 && steps < 1500) begin
      #10;
      steps++;
    end
    left_ns = $realtime;
    check("search_and_close", band_searches == searches_before + 1 && dut.logic_core.hold === 1'b0,
          $sformatf("%0d band searches after the clear, loop closed again %0.2f us after it",
                    band_searches - searches_before, (left_ns - clear_ns) / 1e3));
    wait_locked(30e3, seen, at_ns);
    output_mhz(2000.0, mhz);
    check("relock", seen && mhz > 50.0 * n_start - 1.0 && mhz < 50.0 * n_start + 1.0,
          $sformatf("locked %0.2f us after the clear, I+ at %0.1f MHz, band %0d", (at_ns - clear_ns) / 1e3, mhz,
                    dut.logic_core.band));
  endtask

  // the band override set while a band search counts: the search stops and counts nothing more
  task automatic case_override_search(input int band_set);
    bit seen;
    real at_ns, mhz;
    int steps, dones_before;
    logic [7:0] count_before;
    cold_start(n_start);
    write_reg(4'h1, 8'(band_set));
    // BIT1 is the search's second band
    steps = 0;
    while (!(dut.logic_core.band_search.step == 1 && dut.logic_core.band_search.state == 2) && steps < 20000) begin
      @(posedge ref_clk);
      #1;
      steps++;
    end
    repeat (20) @(posedge ref_clk);
    dones_before = band_dones;
    count_before = dut.logic_core.band_count;
    write_reg(4'h4, 8'h01);
    repeat (2) @(posedge ref_clk);
    #1;
    check("search_stopped", dut.logic_core.band_busy === 1'b0 && dut.logic_core.band == 3'(band_set),
          $sformatf("band search %s two cycles after the override, band %0d",
                    dut.logic_core.band_busy ? "still running" : "stopped", dut.logic_core.band));
    wait_locked(30e3, seen, at_ns);
    output_mhz(2000.0, mhz);
    check("nothing_counted", band_dones == dones_before && dut.logic_core.band_count == count_before
                             && dut.logic_core.band_search.band == dut.logic_core.band_search.band_kept,
          $sformatf("%0d band search dones after the override, COUNT_NOW %0d against %0d, search band %0d, kept %0d",
                    band_dones - dones_before, dut.logic_core.band_count, count_before,
                    dut.logic_core.band_search.band, dut.logic_core.band_search.band_kept));
    check("lock_on_override", seen && mhz > 50.0 * n_start - 1.0 && mhz < 50.0 * n_start + 1.0,
          $sformatf("locked at %0.2f us on band %0d, I+ at %0.1f MHz", at_ns / 1e3, dut.logic_core.band, mhz));
  endtask

  // rst_n low from time zero with no edge: the fb side must still reset, and the model's check after
  // reset must stay quiet
  task automatic case_reset_zero();
    bit seen;
    real at_ns;
    #50 rst_n = 1'b1;
    lock_or_fail(startup_ns() + 60e3, seen, at_ns);
    check("fb_count_known", !$isunknown(dut.logic_core.fb_count),
          $sformatf("fb count %b at lock", dut.logic_core.fb_count));
    #(1e9 * param("assert_lock_after_reset_s") + 1000.0 - $realtime);
    check("checked_after_reset_check", $realtime >= 1e9 * param("assert_lock_after_reset_s") + 50.0
                                       && assert_failures == 0,
          $sformatf("%0d model assertion failures at %0.1f us, the after-reset check included", assert_failures,
                    $realtime / 1e3));
  endtask

  initial begin
    real limit;
    int far_band;
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "tb_logic: +case=NAME missing");
    if (!$value$plusargs("n=%d", n_start)) n_start = 5;
    if (!$value$plusargs("limit_deg=%f", limit)) limit = 0.0;
    vdd = param("supply_vdd_v");

    if (case_name == "cold_n4") case_cold(4);
    else if (case_name == "cold_n5") case_cold(5);
    else if (case_name == "cold_n6") case_cold(6);
    else if (case_name == "bad_write") case_bad_write();
    else if (case_name == "trim_i_end") case_trim_end(1'b1);
    else if (case_name == "trim_q_end") case_trim_end(1'b0);
    else if (case_name == "offset_fail") case_offset_fail();
    else if (case_name == "offset_ok") case_residual(0.3, "residual_0p3deg");
    else if (case_name == "slip") case_never_locks(50e3);
    else if (case_name == "push_out") case_push_out(0.98);
    else if (case_name == "loss_near") case_reference_loss(-1);
    else if (case_name == "loss_far") begin
      if (!$value$plusargs("band=%d", far_band)) $fatal(1, "tb_logic: loss_far needs +band=CODE");
      case_reference_loss(far_band);
    end
    else if (case_name == "write_n") case_write_n(6);
    else if (case_name == "timeout") case_timeout();
    else if (case_name == "rounding") case_residual(limit, "residual_1step");
    else if (case_name == "half_ok") case_half_ok();
    else if (case_name == "half_range_i") case_half_range(1'b0);
    else if (case_name == "half_range_q") case_half_range(1'b1);
    else if (case_name == "swap_stuck") case_swap_stuck();
    else if (case_name == "write_n_half") case_write_n_half(6);
    else if (case_name == "write_n_last") case_write_n_last(6);
    else if (case_name == "override_timeout") case_override_timeout(slowest_band());
    else if (case_name == "override_search") case_override_search(nearest_band(n_start));
    else if (case_name == "reset_zero") case_reset_zero();
    else $fatal(1, "tb_logic: unknown case %s", case_name);

    // Where the bench disturbs the loop, locked lags by design, so the model's assertions count up to then.
    if (disturbed_at_ns < 0) disturbed_failures = assert_failures;
    check("model_assertions", disturbed_failures == 0,
          $sformatf("%0d model assertion failures%s", disturbed_failures,
                    disturbed_at_ns < 0 ? "" : $sformatf(" up to the disturbance at %0.2f us", disturbed_at_ns / 1e3)));
    $display("case %s done: %0d checks, %0d failures", case_name, checks, failures);
    $finish;
  end

endmodule
