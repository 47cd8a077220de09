// Band search and trim search alone, against their rules, over many cases each
`timescale 1ns/1ps

module tb_units;

  logic clk = 1'b0;
  logic rst_n;
  always #10 clk = ~clk;

  string case_name;
  int checks = 0;
  int failures = 0;

  task automatic check(input string name, input bit ok, input string detail);
    checks++;
    if (!ok) failures++;
    $display("check %s %s %s: %s", case_name, ok ? "pass" : "fail", name, detail);
  endtask

  // band search on a counter that advances by each band's rate
  logic       band_start = 1'b0;
  logic [7:0] fb_count = 8'd0;
  logic [2:0] band;
  logic [7:0] count_kept;
  logic       band_busy, band_done;

  hp_band_search band_search (
    .clk        (clk),
    .rst_n      (rst_n),
    .start      (band_start),
    .stop       (1'b0),
    .fb_count   (fb_count),
    .band       (band),
    .count_kept (count_kept),
    .busy       (band_busy),
    .done       (band_done)
  );

  // fb edges per reference cycle of each band, falling with the band code
  real rate [8];
  real fb_total = 0.0;
  always @(posedge clk) begin
    fb_total = fb_total + rate[band];
    fb_count <= 8'(int'($floor(fb_total)) % 256);
  end

  // trim searches on an ideal detector: dec = 1 when the error plus the read's offset is positive
  // The I/Q search (7 bits) and a half-period search (8 bits) share the detector; one runs at a time.
  logic       trim_start = 1'b0;
  logic       half_start = 1'b0;
  logic       dec = 1'b0;
  logic       trim_swap, trim_strobe, trim_busy, trim_done, trim_fail;
  logic       half_swap, half_strobe, half_busy, half_done, half_fail;
  logic [6:0] trim_code;
  logic [7:0] half_code;
  logic       swap, strobe, trim_done_any, cal_fail;
  real        null_code, offset_codes;
  bit         half_mode = 1'b0;

  hp_trim_sar #(.BITS(7)) trim_sar (
    .clk      (clk),
    .rst_n    (rst_n),
    .enable   (1'b1),
    .start    (trim_start),
    .dec      (dec),
    .swap     (trim_swap),
    .strobe   (trim_strobe),
    .code     (trim_code),
    .busy     (trim_busy),
    .done     (trim_done),
    .cal_fail (trim_fail)
  );

  hp_trim_sar #(.BITS(8)) half_sar (
    .clk      (clk),
    .rst_n    (rst_n),
    .enable   (1'b1),
    .start    (half_start),
    .dec      (dec),
    .swap     (half_swap),
    .strobe   (half_strobe),
    .code     (half_code),
    .busy     (half_busy),
    .done     (half_done),
    .cal_fail (half_fail)
  );

  // a 7-bit I/Q search on a detector that settles as hp_qdet's averages do, through two RC sections
  // of 16 ns in a row
  logic       slow_start = 1'b0;
  logic       slow_dec = 1'b0;
  logic       slow_swap, slow_strobe, slow_busy, slow_done, slow_fail;
  logic [6:0] slow_code;
  bit         slow_mode = 1'b0;

  hp_trim_sar #(.BITS(7)) slow_sar (
    .clk      (clk),
    .rst_n    (rst_n),
    .enable   (1'b1),
    .start    (slow_start),
    .dec      (slow_dec),
    .swap     (slow_swap),
    .strobe   (slow_strobe),
    .code     (slow_code),
    .busy     (slow_busy),
    .done     (slow_done),
    .cal_fail (slow_fail)
  );

  localparam real SECTION_NS = 16.0;
  real section_in = 0.0, section_1 = 0.0, section_2 = 0.0, section_at = 0.0;
  int  slow_applied;

  // both sections advanced exactly over the time the input has held
  task automatic sections_advance();
    real r, decay, d1, d2;
    r = ($realtime - section_at) / SECTION_NS;
    decay = $exp(-r);
    d1 = section_1 - section_in;
    d2 = section_2 - section_in;
    section_1 = section_in + d1 * decay;
    section_2 = section_in + (d2 + d1 * r) * decay;
    section_at = $realtime;
  endtask

  always @(slow_applied or slow_swap or null_code or offset_codes) begin
    real error;
    sections_advance();
    error = slow_applied - null_code;
    section_in = (slow_swap ? -error : error) + offset_codes;
  end

  // the comparator decides on the second section's level at the strobe
  always @(posedge slow_strobe) begin
    bit late_now;
    sections_advance();
    late_now = section_2 > 0.0;
    #2 slow_dec = late_now;
  end

  // the banks as the top drives them: a positive code on trim_q, a negative one on trim_i
  logic [5:0] trim_i, trim_q;
  assign trim_i = trim_code[6] ? trim_code[5:0] : 6'd0;
  assign trim_q = trim_code[6] ? 6'd0 : trim_code[5:0];

  function automatic int signed_code(input logic [7:0] code, input int bits);
    int magnitude;
    magnitude = int'(code & ((1 << (bits - 1)) - 1));
    return code[bits - 1] ? -magnitude : magnitude;
  endfunction

  int applied;
  assign slow_applied = signed_code({1'b0, slow_code}, 7);
  assign applied = slow_mode ? slow_applied : half_mode ? signed_code(half_code, 8)
                                                        : signed_code({1'b0, trim_code}, 7);
  assign swap = slow_mode ? slow_swap : half_mode ? half_swap : trim_swap;
  assign strobe = slow_mode ? slow_strobe : half_mode ? half_strobe : trim_strobe;
  assign trim_done_any = slow_mode ? slow_done : half_mode ? half_done : trim_done;
  assign cal_fail = slow_mode ? slow_fail : half_mode ? half_fail : trim_fail;

  int strobes = 0;
  int waits [$];
  int last_change = 0;
  int cycle = 0;
  int last_applied = 0;
  always @(posedge clk) begin
    cycle++;
    if (applied != last_applied) last_change = cycle;
    last_applied = applied;
  end

  always @(posedge strobe) begin
    real error;
    // the exchange flips the error and keeps the offset
    error = applied - null_code;
    strobes++;
    waits.push_back(cycle - last_change);
    #2 dec = ((swap ? -error : error) + offset_codes) > 0.0;
  end

  // the kept code by the rule: each search keeps the last code at or below its null, clamped to the
  // ends of the range, and the rounded mean of the two is kept
  function automatic int search_result(input real null_at, input int end_code);
    int code;
    code = int'($floor(null_at));
    if (code < -end_code) code = -end_code;
    if (code > end_code) code = end_code;
    return code;
  endfunction

  function automatic int floor_half(input int sum);
    return (sum >= 0) ? sum / 2 : -((-sum + 1) / 2);
  endfunction

  function automatic real magnitude(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  task automatic band_rule();
    int wrong, runs, nearest, cycles;
    real target_gap, gap, start_rate, ratio;
    wrong = 0;
    runs = 0;
    // bands about 8 to 16 % apart, with the target anywhere from below band 7 to above band 0
    for (int spread = 8; spread <= 16; spread += 4) begin
      for (int position = 0; position <= 120; position++) begin
        string detail;
        start_rate = 0.55 + position * 0.01;
        ratio = 1.0 + spread / 100.0;
        for (int b = 7; b >= 0; b--) rate[b] = start_rate * (ratio ** (7 - b)) + 0.0013 * position;
        nearest = 0;
        for (int b = 1; b < 8; b++) begin
          gap = (rate[b] - 1.0) * (rate[b] - 1.0);
          target_gap = (rate[nearest] - 1.0) * (rate[nearest] - 1.0);
          if (gap < target_gap) nearest = b;
        end
        @(negedge clk) band_start = 1'b1;
        @(negedge clk) band_start = 1'b0;
        cycles = 0;
        while (!band_done && cycles < 1000) begin
          @(posedge clk);
          cycles++;
        end
        #1;
        runs++;
        // a count is whole edges, so a band within one count of the nearest is as near as the
        // search can tell
        if (magnitude(rate[band] - 1.0) * 64.0 > magnitude(rate[nearest] - 1.0) * 64.0 + 1.0) begin
          wrong++;
          if (wrong <= 3)
            $display("band_rule: spread %0d %%, band 7 at %0.3f of target: kept %0d (count %0d), nearest %0d",
                     spread, rate[7], band, count_kept, nearest);
        end
        if (cycles >= 1000) wrong++;
      end
    end
    check("nearest_band", wrong == 0, $sformatf("%0d of %0d band searches kept a band other than the nearest",
                                               wrong, runs));
  endtask

  int minimum_wait_iq [8] = '{4, 5, 6, 8, 10, 12, 13, 0};
  int minimum_wait_half [8] = '{2, 4, 6, 8, 9, 11, 13, 15};

  // one search module against its rule: nulls over the whole range and past both ends, offsets of 0,
  // 0.5 and 2.2 codes either way; the null steps by 0.6 codes (7 bits) or 1.3 (8 bits) to keep the run
  // short while the fractions of a code still spread over the whole step
  real null_step;
  task automatic search_rule(input int bits);
    int wrong_code, wrong_fail, wrong_wait, runs, expected, first, second, kept, cycles, end_code, steps;
    bit expected_fail;
    string name;
    half_mode = (bits == 8);
    end_code = (1 << (bits - 1)) - 1;
    null_step = half_mode ? 1.3 : 0.6;
    steps = int'($floor((2.0 * (end_code + 3)) / null_step));
    name = half_mode ? "half_rule" : "trim_rule";
    wrong_code = 0;
    wrong_fail = 0;
    wrong_wait = 0;
    runs = 0;
    for (int offset_index = -2; offset_index <= 2; offset_index++) begin
      for (int step = 0; step <= steps; step++) begin
        null_code = -(end_code + 3) + null_step * step + 0.01;
        offset_codes = (offset_index == 0) ? 0.0 : (offset_index > 0 ? 1.0 : -1.0)
                       * (((offset_index > 0 ? offset_index : -offset_index) == 1) ? 0.5 : 2.2);
        first = search_result(null_code - offset_codes, end_code);
        second = search_result(null_code + offset_codes, end_code);
        expected = floor_half(first + second + 1);
        expected_fail = (first == end_code || first == -end_code || second == end_code || second == -end_code);
        strobes = 0;
        waits.delete();
        @(negedge clk);
        if (half_mode) half_start = 1'b1;
        else trim_start = 1'b1;
        @(negedge clk);
        half_start = 1'b0;
        trim_start = 1'b0;
        cycles = 0;
        while (!trim_done_any && cycles < 2000) begin
          @(posedge clk);
          cycles++;
        end
        #1;
        runs++;
        kept = applied;
        if (kept != expected || strobes != 2 * bits || (!half_mode && trim_i != 0 && trim_q != 0)) begin
          wrong_code++;
          if (wrong_code <= 3)
            $display("%s: null %0.2f, offset %0.2f: kept %0d, expected %0d, %0d strobes", name, null_code,
                     offset_codes, kept, expected, strobes);
        end
        if (cal_fail !== expected_fail) wrong_fail++;
        // cycles from the code change to the strobe, against the settling table
        foreach (waits[k])
          if (waits[k] < (half_mode ? minimum_wait_half[bits - 1 - k % bits]
                                    : minimum_wait_iq[bits - 1 - k % bits])) wrong_wait++;
        if (runs == 1) begin
          string line;
          line = "";
          foreach (waits[k]) line = {line, $sformatf(" %0d", waits[k])};
          $display("%s: cycles from code change to strobe:%s", name, line);
        end
      end
    end
    check("kept_code", wrong_code == 0, $sformatf("%0d of %0d calibrations kept a code other than the rule's",
                                                 wrong_code, runs));
    check("cal_fail_rule", wrong_fail == 0, $sformatf("%0d of %0d calibrations with cal_fail wrong", wrong_fail,
                                                     runs));
    check("settle_waits", wrong_wait == 0, $sformatf("%0d strobes came before their wait", wrong_wait));
  endtask

  int last_kept = 0;

  // One 7-bit calibration on the slow detector from wherever the last one left the code: the null
  // moves first and the detector settles on the code held, as when the error changes between two
  // calibrations. Returns whether the kept code, cal_fail and the waits follow the rule.
  task automatic slow_calibration(input real null_at, input real offset, output bit code_ok,
                                  output bit fail_ok, output int early);
    int first, second, expected, kept, cycles;
    null_code = null_at;
    offset_codes = offset;
    repeat (30) @(posedge clk);
    first = search_result(null_at - offset, 63);
    second = search_result(null_at + offset, 63);
    expected = floor_half(first + second + 1);
    strobes = 0;
    waits.delete();
    @(negedge clk) slow_start = 1'b1;
    @(negedge clk) slow_start = 1'b0;
    cycles = 0;
    while (!slow_done && cycles < 2000) begin
      @(posedge clk);
      cycles++;
    end
    #1;
    kept = slow_applied;
    code_ok = kept == expected && strobes == 14;
    fail_ok = slow_fail === (first == 63 || first == -63 || second == 63 || second == -63);
    early = 0;
    foreach (waits[k]) if (waits[k] < minimum_wait_iq[6 - k % 7]) early++;
    if (!code_ok)
      $display("slow_rule: null %0.2f, offset %0.2f, from code %0d: kept %0d, expected %0d, %0d strobes",
               null_at, offset, last_kept, kept, expected, strobes);
    last_kept = kept;
  endtask

  // Nulls half way between codes and a quarter code either way of the offsets, so that a residue of the
  // sections' settling well under a quarter code cannot move a decision. The far-side starts put the
  // code held before the start beyond the null, seen from code 0, where a first trial strobed before
  // the sections settle reads the old side.
  task automatic slow_rule();
    int runs, wrong_code, wrong_fail, early_strobes, far_runs, far_wrong, early;
    bit code_ok, fail_ok;
    real offsets [3] = '{0.0, 0.25, -0.25};
    slow_mode = 1'b1;
    runs = 0;
    wrong_code = 0;
    wrong_fail = 0;
    early_strobes = 0;
    // nulls swept up, down, then up again
    foreach (offsets[o]) begin
      for (int whole = -67; whole <= 66; whole++) begin
        slow_calibration((o == 1 ? -1 : 1) * (whole + 0.5), offsets[o], code_ok, fail_ok, early);
        runs++;
        wrong_code += !code_ok;
        wrong_fail += !fail_ok;
        early_strobes += early;
      end
    end
    check("kept_code", wrong_code == 0, $sformatf("%0d of %0d calibrations from the last kept code kept a code other than the rule's",
                                                 wrong_code, runs));
    check("cal_fail_rule", wrong_fail == 0, $sformatf("%0d of %0d calibrations with cal_fail wrong", wrong_fail, runs));

    far_runs = 0;
    far_wrong = 0;
    for (int whole = 0; whole <= 35; whole += 5) begin
      for (int side = -1; side <= 1; side += 2) begin
        slow_calibration(side * 70.5, 0.0, code_ok, fail_ok, early);
        early_strobes += early;
        slow_calibration(side * (whole + 0.5), 0.0, code_ok, fail_ok, early);
        early_strobes += early;
        far_runs++;
        far_wrong += !(code_ok && fail_ok);
      end
    end
    check("far_side_start", far_wrong == 0,
          $sformatf("%0d of %0d calibrations started from the range's end beyond the null kept a code other than the rule's",
                    far_wrong, far_runs));
    check("settle_waits", early_strobes == 0, $sformatf("%0d strobes came before their wait", early_strobes));
  endtask

  // lock detector on a scripted wide flag
  logic lock_clear = 1'b1;
  logic wide = 1'b0;
  logic phase_ok, loss;

  hp_lock_detect lock_detect (
    .clk      (clk),
    .rst_n    (rst_n),
    .clear    (lock_clear),
    .wide     (wide),
    .phase_ok (phase_ok),
    .loss     (loss)
  );

  // quiet cycles until phase_ok, and the wide pulses it takes to raise loss
  task automatic lock_rule();
    int quiet, pulses;
    bit early_loss;
    @(negedge clk) lock_clear = 1'b0;
    wide = 1'b0;
    quiet = 0;
    while (!phase_ok && quiet < 200) begin
      @(negedge clk);
      quiet++;
    end
    check("quiet_64", quiet == 64, $sformatf("phase_ok after %0d quiet cycles", quiet));

    // one wide pulse drops phase_ok, and 64 more quiet cycles raise it again
    wide = 1'b1;
    @(negedge clk) wide = 1'b0;
    check("wide_drops", !phase_ok, $sformatf("phase_ok %b one cycle after a wide pulse", phase_ok));

    // three pulses in 16 cycles are tolerated, the fourth raises loss
    repeat (16) @(negedge clk);
    early_loss = 1'b0;
    pulses = 0;
    for (int i = 0; i < 20; i++) begin
      wide = (i % 5 == 0) && (i < 15);
      pulses += wide;
      @(negedge clk);
      if (loss) early_loss = 1'b1;
    end
    wide = 1'b0;
    check("three_in_16", !early_loss && pulses == 3,
          $sformatf("loss %s with %0d wide pulses in 16 cycles", early_loss ? "rose" : "stayed low", pulses));
    repeat (16) @(negedge clk);
    for (int i = 0; i < 16; i++) begin
      wide = (i % 4 == 0);
      @(negedge clk);
    end
    wide = 1'b0;
    check("four_in_16", loss, $sformatf("loss %b with 4 wide pulses in 16 cycles", loss));
    repeat (16) @(negedge clk);
    check("loss_clears", !loss, $sformatf("loss %b 16 quiet cycles later", loss));
  endtask

  // fb counter and watchdog on a fast fb, with the reference stopped and restarted
  logic fb = 1'b0;
  real  fb_half_ns = 2.0;
  logic ref_on = 1'b1;
  logic ref_gated;
  logic lost;
  logic [7:0] fb_count_ref;
  int   fb_edges = 0;

  assign ref_gated = clk & ref_on;
  initial forever #(fb_half_ns) fb = ~fb;
  always @(posedge fb) if (rst_n === 1'b1) fb_edges++;

  hp_fb_count fb_counter (
    .ref_clk   (ref_gated),
    .fb        (fb),
    .ref_rst_n (rst_n),
    .fb_rst_n  (rst_n),
    .count     (fb_count_ref)
  );

  hp_watchdog watchdog (
    .ref_clk   (ref_gated),
    .fb        (fb),
    .ref_rst_n (rst_n),
    .fb_rst_n  (rst_n),
    .lost      (lost)
  );

  // every reading of the count lies within the fb edges of the last three reference cycles
  real fb_rates [4] = '{2.0, 3.1, 7.7, 9.95};

  task automatic count_rule();
    int bad, readings, edges, behind, allowed;
    bad = 0;
    readings = 0;
    foreach (fb_rates[r]) begin
      fb_half_ns = fb_rates[r];
      allowed = int'(60.0 / (2.0 * fb_half_ns)) + 2;
      repeat (8) @(posedge clk);
      for (int i = 0; i < 200; i++) begin
        @(posedge clk);
        edges = fb_edges;
        #1;
        readings++;
        behind = ((edges - int'(fb_count_ref)) % 256 + 256) % 256;
        if (behind > allowed) begin
          bad++;
          if (bad <= 3) $display("count_rule: reading %0d with %0d fb edges so far", fb_count_ref, edges);
        end
      end
    end
    check("gray_readings", bad == 0, $sformatf("%0d of %0d readings behind the count by more than three reference cycles",
                                               bad, readings));
  endtask

  task automatic watchdog_rule();
    real stop_ns, lost_ns, back_ns, release_ns;
    int edges_at_stop, cycles;
    fb_half_ns = 10.0;
    repeat (20) @(posedge clk);
    check("quiet_with_reference", !lost, $sformatf("lost %b with the reference running", lost));

    // the last reference edge, then count fb edges until lost
    @(negedge clk) ref_on = 1'b0;
    stop_ns = $realtime - 10.0;
    edges_at_stop = fb_edges;
    cycles = 0;
    while (!lost && cycles < 2000) begin
      #1;
      cycles++;
    end
    lost_ns = $realtime;
    check("trip_16_fb", lost && fb_edges - edges_at_stop >= 15 && fb_edges - edges_at_stop <= 17,
          $sformatf("lost %0.0f ns after the last reference edge, %0d fb edges later", lost_ns - stop_ns,
                    fb_edges - edges_at_stop));

    // reference back: lost is released on a reference edge
    #95 ref_on = 1'b1;
    back_ns = $realtime;
    cycles = 0;
    while (lost && cycles < 2000) begin
      #1;
      cycles++;
    end
    release_ns = $realtime;
    check("release_on_reference", !lost && release_ns - back_ns <= 160.0,
          $sformatf("lost released %0.0f ns after the reference returned", release_ns - back_ns));
  endtask

  initial begin
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "tb_units: +case=NAME missing");
    for (int b = 0; b < 8; b++) rate[b] = 1.0;
    null_code = 0.0;
    offset_codes = 0.0;
    rst_n = 1'bx;
    #1 rst_n = 1'b0;
    #40 rst_n = 1'b1;
    if (case_name == "band_rule") band_rule();
    else if (case_name == "trim_rule") search_rule(7);
    else if (case_name == "half_rule") search_rule(8);
    else if (case_name == "slow_rule") slow_rule();
    else if (case_name == "lock_rule") lock_rule();
    else if (case_name == "count_rule") count_rule();
    else if (case_name == "watchdog_rule") watchdog_rule();
    else $fatal(1, "tb_units: unknown case %s", case_name);
    $display("case %s done: %0d checks, %0d failures", case_name, checks, failures);
    $finish;
  end

endmodule
