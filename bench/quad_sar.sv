// Quad testbench wrapper around hp_trim_sar. It carries the search forward on a fast clock at time
// zero, answering the first decisions from a plan, and then hands the SAR to the reference and the
// real detector. The trim pins, swap and strobe always come from the SAR itself.
`timescale 1ns/1fs

module quad_sar (
  input  logic       ref_clk,
  input  logic       dec,
  output logic       swap,
  output logic       strobe,
  output logic [4:0] trim_i,
  output logic [4:0] trim_q,
  output logic       done,
  output logic       cal_fail,
  output logic       live
);

  // plan, one "key value" a line in quad_plan.txt:
  //   hold 1                    SAR held in reset (code 0) until the first preview
  //   preview_time, _code       restart at that time (ns) and take one step to +16 or -16, then stop
  //   planned1, null1           decisions of search 1 answered from a null (in codes) before the rest
  //   listed                    decisions of search 1 given in order after the planned ones
  //   planned2, null2           the same for search 2, which starts once search 1 is used up
  //   late_dec                  dec level that says Q lags I by more than 90 deg with swap low
  integer hold, previews, planned1, listed, planned2, late_dec;
  real    null1, null2;
  real    preview_time [0:3];
  integer preview_code [0:3];
  integer listed_dec [0:15];
  integer log_file;

  logic fast, forward, sar_clk, sar_rst_n, start, sar_dec, busy;
  integer strobes1, strobes2, fast_cycles;
  logic signed [6:0] code, code_at_strobe;

  hp_trim_sar sar (
    .clk(sar_clk), .rst_n(sar_rst_n), .start(start), .dec(sar_dec),
    .swap(swap), .strobe(strobe), .trim_i(trim_i), .trim_q(trim_q),
    .busy(busy), .done(done), .cal_fail(cal_fail)
  );

  assign code = $signed({2'b00, trim_q}) - $signed({2'b00, trim_i});
  assign sar_clk = live ? ref_clk : (fast & forward);

  // answers before the hand-over, fixed at each strobe from the trial code then applied
  // A planned answer says late when the trial code lies above the planned null. The second search
  // reads the detector exchanged, so its answer is inverted as the real detector's would be.
  logic answer;
  assign sar_dec = live ? dec : answer;

  function automatic logic planned_answer(input integer count1);
    logic late;
    if (!swap && count1 > planned1 && count1 <= planned1 + listed)
      return listed_dec[count1 - planned1 - 1][0];
    late = swap ? (code > null2) : (code > null1);
    return (late ^ swap) ? late_dec[0] : !late_dec[0];
  endfunction

  // plan
  initial begin
    integer plan, count;
    reg [8*16-1:0] key;
    real value;
    hold = 0; previews = 0; planned1 = 0; listed = 0; planned2 = 0; late_dec = 1;
    null1 = 0.0; null2 = 0.0;
    plan = $fopen("quad_plan.txt", "r");
    if (plan == 0)
      $fatal(1, "quad_sar: no quad_plan.txt in the run folder");
    while (!$feof(plan)) begin
      count = $fscanf(plan, "%s %f\n", key, value);
      if (count != 2)
        $fatal(1, "quad_sar: unreadable line in quad_plan.txt");
      if (key == "hold")              hold = int'(value);
      else if (key == "planned1")     planned1 = int'(value);
      else if (key == "planned2")     planned2 = int'(value);
      else if (key == "null1")        null1 = value;
      else if (key == "null2")        null2 = value;
      else if (key == "late_dec")     late_dec = int'(value);
      else if (key == "listed")       begin listed_dec[listed] = int'(value); listed = listed + 1; end
      else if (key == "preview_time") preview_time[previews] = value;
      else if (key == "preview_code") begin preview_code[previews] = int'(value); previews = previews + 1; end
      else $fatal(1, "quad_sar: unknown plan key %0s", key);
    end
    $fclose(plan);
    log_file = $fopen("quad_sar.log", "w");
  end

  // fast clock, 4 ps a cycle, running only while the search is carried forward
  initial fast = 0;
  always begin
    wait (forward);
    while (forward) #0.002 fast = !fast;
    fast = 0;
  end

  // start, previews and hand-over
  initial begin
    live = 0; forward = 0; sar_rst_n = 0; start = 0; answer = 0;
    strobes1 = 0; strobes2 = 0; fast_cycles = 0;
    code_at_strobe = 0;
    #0.01;
    if (previews > 0) begin
      // each preview restarts the SAR and lets it take one step to +16 or -16, then stops its clock
      for (integer index = 0; index < previews; index = index + 1) begin
        #(preview_time[index] - $realtime);
        sar_rst_n = 0;
        strobes1 = 0;
        null1 = preview_code[index] > 0 ? 100.0 : -100.0;
        #0.01 sar_rst_n = 1;
        give_start();
        wait (strobes1 == 1);
        wait (code != 0);
        @(negedge fast) forward = 0;
        $fdisplay(log_file, "preview %0d at %0.4f", code, $realtime);
      end
    end else if (hold == 0) begin
      sar_rst_n = 1;
      #0.01 give_start();
      if (planned1 + listed == 0)
        hand_over();
    end
  end

  task automatic give_start();
    start = 1;
    forward = 1;
    @(posedge fast);
    #0.001 start = 0;
  endtask

  task automatic hand_over();
    @(negedge fast);
    if (ref_clk)
      $fatal(1, "quad_sar: the reference was high at the hand-over");
    forward = 0;
    live = 1;
    $fdisplay(log_file, "live %0d %0d at %0.4f", swap, code, $realtime);
  endtask

  // decisions counted on the strobe; the hand-over follows the code step after the last planned one
  always @(posedge strobe) begin
    code_at_strobe = code;
    if (swap) strobes2 = strobes2 + 1;
    else      strobes1 = strobes1 + 1;
    answer = planned_answer(strobes1);
    if (live)
      $fdisplay(log_file, "strobe %0d %0d %0d dec %0d at %0.4f", swap, swap ? strobes2 : strobes1, code, dec, $realtime);
  end

  always @(posedge fast)
    if (forward && !live && previews == 0) begin
      fast_cycles = fast_cycles + 1;
      if (fast_cycles > 5000)
        $fatal(1, "quad_sar: the planned decisions took over 5000 fast cycles");
      if (!swap && planned1 + listed > 0 && strobes1 == planned1 + listed && code != code_at_strobe)
        hand_over();
      else if (swap && strobes2 == planned2 && (planned2 == 0 || code != code_at_strobe))
        hand_over();
    end

  // the decision held when the next strobe or the swap comes, for a later run to list
  always @(posedge swap)
    if (live) $fdisplay(log_file, "swap dec %0d code %0d at %0.4f", dec, code, $realtime);

  // The kept code is registered on the same edge as done, so it is read 1 ps later.
  always @(posedge done) begin
    logic held;
    held = dec;
    #0.001 $fdisplay(log_file, "done %0d fail %0d dec %0d at %0.4f", code, cal_fail, held, $realtime);
  end

endmodule
