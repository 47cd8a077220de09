// The real logic closed around the analog model, with assertions on lock and phase order.
// While `locked` is high, every reference edge must have a feedback edge within lock_window_s, and the
// rising edges must come as I+, Q+, I-, Q- at quarter periods, each within phase_tolerance_deg. A run
// still without lock, or with an unknown fb count, lock_after_reset_s after rst_n rises is flagged too.
// assert_failures counts the misses, and each miss is reported with $error.
`timescale 1ns/1fs

module hp_model_top (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  real        vdd,
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  input  logic       write,
  output logic [7:0] rdata,
  output logic       i_p,
  output logic       q_p,
  output logic       i_n,
  output logic       q_n,
  output logic       locked,
  output logic       cal_fail,
  output logic       bad_write,
  output int         assert_failures
);
  import hp_model_pkg::*;

  logic pd, en, div_rst_n, hold, bypass, swap, strobe;
  logic fb, up, dn, wide, dec, vreg_ok, vbuf_ok;
  logic [2:0] n, band;
  logic [5:0] trim_i, trim_q;
  logic [7:0] dtrim_i, dtrim_q;
  logic [1:0] mode;
  real vctrl;

  hp_logic logic_core (
    .ref_clk, .rst_n, .fb, .wide, .dec, .vreg_ok, .vbuf_ok, .addr, .wdata, .write, .rdata,
    .pd, .en, .div_rst_n, .hold, .bypass, .n, .band, .trim_i, .trim_q, .dtrim_i, .dtrim_q, .mode,
    .swap, .strobe, .locked, .cal_fail, .bad_write
  );

  hp_analog_model analog (
    .vdd, .pd, .en, .rst_n(div_rst_n), .hold, .bypass, .ref_clk, .n, .band, .trim_i, .trim_q,
    .dtrim_i, .dtrim_q, .mode, .swap, .strobe, .i_p, .q_p, .i_n, .q_n, .fb, .up, .dn, .wide, .dec, .vreg_ok,
    .vbuf_ok, .vctrl
  );

  real lock_window, tolerance, lock_after_reset;
  real t_ref, t_fb, t_i, period;
  logic ref_check;
  int next_phase;

  initial begin
    lock_window = param("assert_lock_window_s") * 1e9;
    tolerance   = param("assert_phase_tolerance_deg");
    lock_after_reset = param("assert_lock_after_reset_s") * 1e9;
    assert_failures = 0;
    t_ref = -1e9;
    t_fb = -1e9;
    t_i = -1e9;
    period = 0.0;
    next_phase = 0;
    ref_check = 1'b0;
  end

  // run-time knob: cap every band at hz (0 lifts the cap), to push a locked loop out of reach
  task automatic cap_ring(input real hz);
    analog.ring.f_cap = hz;
  endtask

  // lock and a known fb count some time after reset, which also catches a reset that never took
  // hold of the fb side; 0 turns the check off
  logic ever_locked = 1'b0;
  always @(posedge locked) ever_locked = 1'b1;
  always @(negedge rst_n) ever_locked = 1'b0;

  always @(rst_n) if (rst_n === 1'b1 && lock_after_reset > 0.0) begin
    #(lock_after_reset);
    if (rst_n === 1'b1 && ($isunknown(logic_core.fb_count) || !ever_locked)) begin
      assert_failures++;
      $error("model: %0.1f us after reset the fb count reads %b and locked %s", lock_after_reset / 1e3,
             logic_core.fb_count, ever_locked ? "rose" : "never rose");
    end
  end

  // lock: a feedback edge within the window of each reference edge
  always @(posedge fb) t_fb = $realtime;
  always @(posedge ref_clk) t_ref = $realtime;
  always @(ref_clk) ref_check <= #(lock_window) ref_clk;
  always @(posedge ref_check) if (locked === 1'b1 && t_fb < t_ref - lock_window) begin
    assert_failures++;
    $error("model: locked, but no feedback edge within %0.3f ns of the reference edge at %0.3f ns",
           lock_window, t_ref);
  end

  // phase order: I+, Q+, I-, Q-, each a quarter period after the one before
  task automatic check_phase(input int phase);
    real lag_deg;
    if (locked !== 1'b1 || period <= 0.0) begin
      next_phase = (phase + 1) % 4;
      return;
    end
    lag_deg = 360.0 * ($realtime - t_i) / period;
    if (phase != next_phase) begin
      assert_failures++;
      $error("model: phase %0d came where phase %0d was due at %0.3f ns", phase, next_phase, $realtime);
    end else if (phase != 0 && (lag_deg - 90.0 * phase > tolerance || 90.0 * phase - lag_deg > tolerance)) begin
      assert_failures++;
      $error("model: phase %0d lags I+ by %0.2f deg at %0.3f ns", phase, lag_deg, $realtime);
    end
    next_phase = (phase + 1) % 4;
  endtask

  always @(posedge i_p) begin
    if (t_i > 0) period = $realtime - t_i;
    check_phase(0);
    t_i = $realtime;
  end
  always @(posedge q_p) check_phase(1);
  always @(posedge i_n) check_phase(2);
  always @(posedge q_n) check_phase(3);
endmodule
