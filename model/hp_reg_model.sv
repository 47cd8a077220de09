// hp_reg: follower regulator, supply rejection at the ripple frequency, and its rise at power-up
`timescale 1ns/1fs

module hp_reg_model #(
  parameter string NAME = "reg",
  // 1 for runs that start in lock with the supply long up: vout at its level from time 0
  parameter bit SETTLED = 1'b0
) (
  input  real  vdd,
  input  logic pd,
  output real  vout,
  output logic vout_ok
);
  import hp_model_pkg::*;

  // update step of the rise, short against its time constant
  localparam real STEP_NS = 10.0;

  real vout_nom, vdd_nom, rejection, ok_delay, ok_fraction, rise_tau;
  real t_on = 0.0;
  bit  was_down = 1'b1;
  bit  ready = 1'b0;

  initial begin
    vout_nom    = param({NAME, "_vout_v"});
    vdd_nom     = param("supply_vdd_v");
    rejection   = $pow(10.0, -param({NAME, "_rejection_db"}) / 20.0);
    ok_delay    = param("reg_ok_delay_s") * 1e9;
    ok_fraction = param("reg_ok_fraction");
    rise_tau    = param("reg_rise_tau_s") * 1e9;
    if (SETTLED) t_on = -1e12;
    vout_ok = 1'b0;
    // pd not yet driven at time 0 counts as on: the logic holds it low from time 0
    if (pd !== 1'b1) begin
      was_down = 1'b0;
      vout_ok <= #(SETTLED ? 0.0 : ok_delay) 1'b1;
    end
    ready = 1'b1;
    update();
  end

  // From power-up vout climbs to ok_fraction of its level at ok_delay, where vout_ok rises, and then
  // settles with the time constant rise_tau, as the startup bench measures it:
  //   vout = vout_nom * ok_fraction * t / ok_delay                              t < ok_delay
  //   vout = vout_nom * (1 - (1 - ok_fraction) * exp(-(t - ok_delay) / rise_tau)) after it
  // plus (vdd - vdd_nom) * 10^(-rejection/20) at every time.
  function automatic real level(input real t);
    if (t < ok_delay) return ok_fraction * t / ok_delay;
    return 1.0 - (1.0 - ok_fraction) * $exp(-(t - ok_delay) / rise_tau);
  endfunction

  task automatic update();
    vout = (pd === 1'b1) ? 0.0 : vout_nom * level($realtime - t_on) + (vdd - vdd_nom) * rejection;
  endtask

  always @(vdd) update();

  // power-down drops vout and its flag; leaving it, or pd first known low after time 0, starts the rise
  always @(pd) if (ready) begin
    if (pd === 1'b1) begin
      was_down = 1'b1;
      vout_ok <= 1'b0;
    end else if (pd === 1'b0 && was_down) begin
      was_down = 1'b0;
      t_on = $realtime;
      vout_ok <= 1'b0;
      vout_ok <= #(ok_delay) 1'b1;
    end
    update();
  end

  // the rise, step by step, until it is within a part in 10^8 of the level
  initial forever begin
    #(STEP_NS);
    if (pd === 1'b0 && $realtime - t_on < ok_delay + 20.0 * rise_tau) update();
  end
endmodule
