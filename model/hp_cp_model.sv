// hp_cp: UP and DN currents against vctrl, leakage, hold and compliance
`timescale 1ns/1fs

module hp_cp_model (
  input  logic up,
  input  logic dn,
  input  logic hold,
  input  logic pd,
  input  real  vctrl,
  input  real  vdd,
  output real  icp
);
  import hp_model_pkg::*;

  real up_a, dn_a, up_slope, dn_slope, leak, headroom, vmid;

  initial begin
    up_a     = param("cp_up_a");
    dn_a     = param("cp_dn_a");
    up_slope = param("cp_up_slope_a_per_v");
    dn_slope = param("cp_dn_slope_a_per_v");
    leak     = param("cp_leak_a");
    headroom = param("cp_headroom_v");
    vmid     = param("bias_vmid_v");
  end

  // each source falls to zero over the last headroom_v before its rail
  always @* begin
    real i_up, i_dn;
    i_up = (up_a + up_slope * (vctrl - vmid)) * clamp((vdd - vctrl) / headroom, 0.0, 1.0);
    i_dn = (dn_a + dn_slope * (vctrl - vmid)) * clamp(vctrl / headroom, 0.0, 1.0);
    if (pd || hold)
      icp = 0.0;
    else
      icp = (up ? i_up : 0.0) - (dn ? i_dn : 0.0) + leak;
  end
endmodule
