// hp_reg: follower regulator, supply rejection at the ripple frequency
`timescale 1ns/1fs

module hp_reg_model #(parameter string NAME = "reg") (
  input  real  vdd,
  input  logic pd,
  output real  vout,
  output logic vout_ok
);
  import hp_model_pkg::*;

  real vout_nom, vdd_nom, rejection, ok_delay;

  initial begin
    vout_nom  = param({NAME, "_vout_v"});
    vdd_nom   = param("supply_vdd_v");
    rejection = $pow(10.0, -param({NAME, "_rejection_db"}) / 20.0);
    ok_delay  = param("reg_ok_delay_s") * 1e9;
    vout_ok = 1'b0;
    if (pd === 1'b0) vout_ok <= #(ok_delay) 1'b1;
  end

  // vout = vout_nom + (vdd - vdd_nom) * 10^(-rejection/20)
  always @* vout = (pd === 1'b1) ? 0.0 : vout_nom + (vdd - vdd_nom) * rejection;

  always @(pd) begin
    vout_ok <= 1'b0;
    if (pd === 1'b0) vout_ok <= #(ok_delay) 1'b1;
  end
endmodule
