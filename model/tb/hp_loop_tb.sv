// Closed loop on the analog model alone, band and N given, for the bench's lock, step and ripple runs.
`timescale 1ns/1fs

module hp_loop_tb;
  import hp_model_pkg::*;

  real vdd, vdd_nom, ripple_v, ripple_hz, vctrl, stop_ns, step_ns, step_at_ns, vstart, ref_ns;
  int band_code, n_code, trim_code, edge_file;
  string edge_path;
  logic ref_clk, rst_n, en;
  logic i_p, q_p, i_n, q_n, fb, up, dn, wide, dec, vreg_ok, vbuf_ok;
  logic [5:0] trim_i, trim_q;

  // the runs start in lock, so the regulators are at their level from time 0
  hp_analog_model #(.SETTLED(1'b1)) dut (
    .vdd, .pd(1'b0), .en, .rst_n, .hold(1'b0), .bypass(1'b0), .ref_clk, .n(n_code[2:0]),
    .band(band_code[2:0]), .trim_i, .trim_q, .dtrim_i(8'd0), .dtrim_q(8'd0), .mode(2'b00), .swap(1'b0),
    .strobe(1'b0), .i_p, .q_p, .i_n, .q_n,
    .fb, .up, .dn, .wide, .dec, .vreg_ok, .vbuf_ok, .vctrl
  );

  initial begin
    if (!$value$plusargs("band=%d", band_code)) $fatal(1, "tb: +band=B missing");
    if (!$value$plusargs("n=%d", n_code)) $fatal(1, "tb: +n=N missing");
    if (!$value$plusargs("stop_ns=%f", stop_ns)) $fatal(1, "tb: +stop_ns=T missing");
    if (!$value$plusargs("edges=%s", edge_path)) $fatal(1, "tb: +edges=FILE missing");
    if (!$value$plusargs("trim=%d", trim_code)) trim_code = 0;
    if (!$value$plusargs("vstart=%f", vstart)) vstart = param("lf_vctrl_start_v");
    if (!$value$plusargs("ref_start_ns=%f", ref_ns)) ref_ns = 40.0;
    if (!$value$plusargs("step_ns=%f", step_ns)) step_ns = 0.0;
    if (!$value$plusargs("step_at_ns=%f", step_at_ns)) step_at_ns = 1e12;
    if (!$value$plusargs("ripple_mv=%f", ripple_v)) ripple_v = 0.0;
    if (!$value$plusargs("ripple_hz=%f", ripple_hz)) ripple_hz = 20e6;
    ripple_v = ripple_v * 1e-3;
    vdd_nom = param("supply_vdd_v");
    vdd = vdd_nom;
    trim_q = trim_code > 0 ? trim_code[5:0] : 6'd0;
    trim_i = trim_code < 0 ? 6'(-trim_code) : 6'd0;
    edge_file = $fopen(edge_path, "w");
    if (edge_file == 0) $fatal(1, "tb: cannot write %s", edge_path);
    ref_clk = 1'b0;
    rst_n = 1'b0;
    en = 1'b0;
    #1 dut.lf.preset(vstart);
  end

  // reset released after the filter preset, PFD enabled after the first feedback edge
  initial begin
    #30 rst_n = 1'b1;
    #10 en = 1'b1;
  end

  // reference: 50 MHz from ref_start_ns, moved later by step_ns from step_at_ns on
  initial begin
    #(ref_ns);
    forever begin
      ref_clk = 1'b1;
      #10 ref_clk = 1'b0;
      #10;
      if ($realtime >= step_at_ns && step_ns != 0.0) begin
        #(step_ns);
        step_ns = 0.0;
      end
    end
  end

  // supply ripple on a 0.1 ns grid
  initial if (ripple_v != 0.0) forever begin
    #0.1 vdd = vdd_nom + ripple_v * $sin(2.0 * 3.14159265358979 * ripple_hz * $realtime * 1e-9);
  end

  // rising edges, one "name time_ns" a line
  always @(posedge ref_clk) $fdisplay(edge_file, "ref %0.6f", $realtime);
  always @(posedge fb) $fdisplay(edge_file, "fb %0.6f", $realtime);
  always @(posedge i_p) $fdisplay(edge_file, "i_p %0.6f", $realtime);
  always @(posedge q_p) $fdisplay(edge_file, "q_p %0.6f", $realtime);
  always @(posedge i_n) $fdisplay(edge_file, "i_n %0.6f", $realtime);
  always @(posedge q_n) $fdisplay(edge_file, "q_n %0.6f", $realtime);

  initial begin
    #(stop_ns);
    $fdisplay(edge_file, "vctrl_end %0.6f", vctrl);
    $fclose(edge_file);
    $finish;
  end
endmodule
