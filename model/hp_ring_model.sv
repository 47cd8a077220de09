// hp_ring: eight bands, frequency against vctrl and the regulated supply
`timescale 1ns/1fs

module hp_ring_model (
  input  real        vctrl,
  input  real        vreg,
  input  logic       pd,
  input  logic [2:0] band,
  output logic       ck,
  output real        freq_hz
);
  import hp_model_pkg::*;

  real f_vmid[8], k_vmid[8], curve[8];
  real vmid, vreg_nom, k_vreg, f_floor, f_cap, fscale, vshift;
  real v_low, v_high, tau, v_seen, t_last;

  // The ring toggles one half period at a time, from the control voltage and supply at its start.

  initial begin
    for (int b = 0; b < 8; b++) begin
      f_vmid[b] = param($sformatf("ring_f_b%0d_hz", b));
      k_vmid[b] = param($sformatf("ring_k_b%0d_hz_per_v", b));
      curve[b]  = param($sformatf("ring_c_b%0d_hz_per_v2", b));
    end
    vmid     = param("bias_vmid_v");
    vreg_nom = param("reg_ring_vout_v");
    k_vreg   = param("ring_kvreg_hz_per_v");
    f_floor  = param("ring_floor_hz");
    v_low    = param("ring_fit_low_v");
    v_high   = param("ring_fit_high_v");
    f_cap    = param("knob_ring_fmax_hz");
    fscale   = param("knob_ring_fscale");
    vshift   = param("knob_vctrl_shift_v");
    tau      = param("ring_control_tau_s") * 1e9;
    v_seen   = vctrl;
    t_last   = 0.0;
    ck = 1'b0;
    freq_hz = frequency();
    forever begin
      if (pd === 1'b1) begin
        ck = 1'b0;
        freq_hz = 0.0;
        @(pd);
      end else begin
        freq_hz = frequency();
        #(0.5e9 / freq_hz) ck = ~ck;
      end
    end
  end

  // f = f_vmid + k (v - vmid) + c/2 (v - vmid)^2 inside the fitted span, straight lines outside it
  function automatic real tuning(input int b, input real v);
    real u, edge_u;
    if (v < v_low || v > v_high) begin
      edge_u = (v < v_low ? v_low : v_high) - vmid;
      return f_vmid[b] + k_vmid[b] * edge_u + 0.5 * curve[b] * edge_u * edge_u
             + (k_vmid[b] + curve[b] * edge_u) * (v - vmid - edge_u);
    end
    u = v - vmid;
    return f_vmid[b] + k_vmid[b] * u + 0.5 * curve[b] * u * u;
  endfunction

  // the control stage follows vctrl with a first-order lag
  function automatic real frequency();
    real f;
    v_seen = vctrl + (v_seen - vctrl) * $exp(-($realtime - t_last) / tau);
    t_last = $realtime;
    f = fscale * tuning(band, v_seen - vshift) + k_vreg * (vreg - vreg_nom);
    if (f_cap > 0 && f > f_cap) f = f_cap;
    return f < f_floor ? f_floor : f;
  endfunction
endmodule
