// hp_lf: R1 in series with C1, C2 across, solved exactly for a constant pump current
`timescale 1ns/1fs

module hp_lf_model (
  input  real  icp,
  input  logic hold,
  input  real  vmid,
  output real  vctrl
);
  import hp_model_pkg::*;

  real r1, c1, c2, tau, tick, v_start;
  real charge, i_last, t_last, vc1;
  logic held;

  initial begin
    r1      = param("lf_r1_ohm");
    c1      = param("lf_c1_f");
    c2      = param("lf_c2_f");
    tick    = param("lf_tick_s") * 1e9;
    v_start = param("lf_vctrl_start_v");
    tau     = r1 * c1 * c2 / (c1 + c2);
    vctrl   = v_start;
    vc1     = v_start;
    i_last  = 0.0;
    t_last  = 0.0;
    held    = 1'b0;
    forever #(tick) advance();
  end

  // total charge Q = C1 vc1 + C2 vctrl grows as I t, and d = vctrl - vc1 relaxes to I R1 C1/(C1+C2)
  task automatic advance();
    real dt, d, d_final;
    dt = ($realtime - t_last) * 1e-9;
    t_last = $realtime;
    if (held) begin
      vc1 = vmid + (vc1 - vmid) * $exp(-dt / (r1 * c1));
      vctrl = vmid;
    end else if (dt > 0) begin
      charge = c1 * vc1 + c2 * vctrl + i_last * dt;
      d_final = i_last * r1 * c1 / (c1 + c2);
      d = d_final + (vctrl - vc1 - d_final) * $exp(-dt / tau);
      vc1 = (charge - c2 * d) / (c1 + c2);
      vctrl = vc1 + d;
    end
  endtask

  // the interval that ends now ran on the previous current and hold state
  always @(icp or hold) begin
    advance();
    i_last = icp;
    held = (hold === 1'b1);
    if (held) vctrl = vmid;
  end

  // a testbench may preset the filter, as a transistor run does with .ic
  task automatic preset(input real v);
    vctrl = v;
    vc1 = v;
    t_last = $realtime;
  endtask
endmodule
