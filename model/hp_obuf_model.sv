// hp_obuf: differential to CMOS, delay moved by vdd in its last stage
`timescale 1ns/1fs

module hp_obuf_model (
  input  logic inp,
  input  real  vdd,
  output logic outp,
  output logic outn
);
  import hp_model_pkg::*;

  real delay, k_vdd, vdd_nom;

  initial begin
    delay   = param("obuf_delay_s") * 1e9;
    k_vdd   = param("obuf_kvdd_s_per_v") * 1e9;
    vdd_nom = param("supply_vdd_v");
    outp = 1'b0;
    outn = 1'b1;
  end

  always @(inp) begin
    real d;
    d = delay + k_vdd * (vdd - vdd_nom);
    outp <= #(d) inp;
    outn <= #(d) ~inp;
  end
endmodule
