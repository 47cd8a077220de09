// hp_obuf: differential to CMOS, delay moved by vdd in its last stage, half period moved by the
// input offset and dtrim
`timescale 1ns/1fs

module hp_obuf_model #(
  parameter string NAME = "i"
) (
  input  logic       inp,
  input  real        vdd,
  input  real        freq_hz,
  input  logic [7:0] dtrim,
  output logic       outp,
  output logic       outn,
  output real        spacing_deg
);
  import hp_model_pkg::*;

  real delay, k_vdd, vdd_nom, offset, step, spacing;

  initial begin
    delay   = param("obuf_delay_s") * 1e9;
    k_vdd   = param("obuf_kvdd_s_per_v") * 1e9;
    vdd_nom = param("supply_vdd_v");
    offset  = param($sformatf("obuf_%s_offset_s", NAME)) * 1e9;
    step    = param("obuf_dtrim_step_s") * 1e9;
    outp = 1'b0;
    outn = 1'b1;
  end

  // Spacing is how much longer outp stays high than outn, so the - edge lags the + edge by half a
  // period plus the spacing. A positive dtrim (bit 7 clear) lengthens outp's high time.
  always @* begin
    spacing = offset + step * (dtrim[7] ? -$itor(dtrim[6:0]) : $itor(dtrim[6:0]));
    spacing_deg = 360.0 * freq_hz * spacing * 1e-9;
  end

  always @(inp) begin
    real d;
    d = delay + k_vdd * (vdd - vdd_nom) + (inp ? -0.5 : 0.5) * spacing;
    outp <= #(d) inp;
    outn <= #(d) ~inp;
  end
endmodule
