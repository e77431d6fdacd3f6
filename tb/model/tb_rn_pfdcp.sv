// tb_rn_pfdcp: known answers of pfd_model and cp_model with
// tests/cases/rn/params_known.json (UP = code x 25 uA, DN = code x 24 uA,
// reset pulse 200 ps, hold 0.9 V, 500 uA at most, reached at 0.5 V from
// it; the pump biases 100 ns after en).
// Charge of one comparison, phase error e (ref ahead positive), code c:
//   e >= 0: Q = c 25 uA (e + 200 ps) - c 24 uA 200 ps
//   e <  0: Q = c 25 uA 200 ps - c 24 uA (|e| + 200 ps)
`timescale 1ns/1fs

module tb_rn_pfdcp;
  `include "rn_check.svh"

  logic \ref = 1'b0, fb = 1'b0;
  logic up, dn, updn, biased;
  logic [3:0] icp = 4'd8;
  logic cal_hold = 1'b0, en = 1'b0;
  real v_out = 0.9, i_out;

  pfd_model u_pfd (.\ref (\ref ), .fb(fb), .up(up), .dn(dn), .updn(updn));
  cp_model  u_cp  (.up(up), .dn(dn), .icp(icp), .cal_hold(cal_hold), .en(en),
                   .v_out(v_out), .i_out(i_out), .biased(biased));

  // charge delivered: the integral of i_out
  real q = 0.0, i_last = 0.0, t_last = 0.0;
  always @(i_out) begin
    q = q + i_last * ($realtime - t_last) * 1e-9;
    i_last = i_out;
    t_last = $realtime;
  end
  function automatic real q_now();
    return q + i_last * ($realtime - t_last) * 1e-9;
  endfunction

  real t_up, t_dn, w_up, w_dn;
  always @(posedge up) t_up = $realtime;
  always @(negedge up) w_up = $realtime - t_up;
  always @(posedge dn) t_dn = $realtime;
  always @(negedge dn) w_dn = $realtime - t_dn;

  // one comparison: ref at t, fb at t + e (ns); returns the charge
  task automatic compare(input real e_ns, output real qc);
    real q0;
    q0 = q_now();
    if (e_ns >= 0.0) begin
      \ref = 1'b1; #(e_ns); fb = 1'b1;
    end else begin
      fb = 1'b1; #(-e_ns); \ref = 1'b1;
    end
    #(3);
    \ref = 1'b0; fb = 1'b0;
    #(3);
    qc = q_now() - q0;
  endtask

  real qc;
  initial begin
    #10;
    en = 1'b1;
    #(99);
    rn_chk("not_biased_99ns", biased, 0, 0);
    #(2);
    rn_chk("biased_101ns", biased, 1, 0);
    #(10);
    compare(1.0, qc);
    rn_chk("q_ref_ahead_1ns_fc", qc * 1e15, 200.0 * 1.2 - 192.0 * 0.2, 1e-6);
    rn_chk("w_up_ref_ahead_ns", w_up, 1.2, 1e-6);
    rn_chk("w_dn_ref_ahead_ns", w_dn, 0.2, 1e-6);
    compare(-1.0, qc);
    rn_chk("q_fb_ahead_1ns_fc", qc * 1e15, 200.0 * 0.2 - 192.0 * 1.2, 1e-6);
    rn_chk("w_up_fb_ahead_ns", w_up, 0.2, 1e-6);
    rn_chk("w_dn_fb_ahead_ns", w_dn, 1.2, 1e-6);
    compare(0.0, qc);
    rn_chk("q_zero_fc", qc * 1e15, (200.0 - 192.0) * 0.2, 1e-6);
    compare(0.05, qc);
    rn_chk("q_ref_ahead_50ps_fc", qc * 1e15, 200.0 * 0.25 - 192.0 * 0.2, 1e-6);
    icp = 4'd15;
    compare(1.0, qc);
    rn_chk("q_code15_fc", qc * 1e15, 375.0 * 1.2 - 360.0 * 0.2, 1e-6);
    icp = 4'd1;
    compare(-0.5, qc);
    rn_chk("q_code1_fb_ahead_fc", qc * 1e15, 25.0 * 0.2 - 24.0 * 0.7, 1e-6);
    // frequency error: two reference edges before a feedback edge keep UP on
    icp = 4'd8;
    \ref = 1'b1; #(1); \ref = 1'b0; #(3); \ref = 1'b1; #(1);
    rn_chk("up_held_two_refs", up, 1, 0);
    fb = 1'b1; #(1);
    rn_chk("up_cleared_by_fb", up, 0, 0);
    \ref = 1'b0; fb = 1'b0; #(3);

    // beyond the pump's range (0.2 to 1.6 V, 1.8 V supply): UP half at
    // 1.7 V, DN whole there; DN half at 0.1 V, UP whole there
    v_out = 1.7;
    compare(1.0, qc);
    rn_chk("q_1v7_ref_ahead_fc", qc * 1e15, 100.0 * 1.2 - 192.0 * 0.2, 1e-6);
    v_out = 0.1;
    compare(-1.0, qc);
    rn_chk("q_0v1_fb_ahead_fc", qc * 1e15, 200.0 * 0.2 - 96.0 * 1.2, 1e-6);
    v_out = 0.9;
    // hold: current toward 0.9 V, 500 uA at 0.5 V away and no more
    cal_hold = 1'b1;
    v_out = 0.8;  #(1); rn_chk("hold_0v8_ua", i_out * 1e6, 100.0, 1e-9);
    v_out = 0.4;  #(1); rn_chk("hold_0v4_ua", i_out * 1e6, 500.0, 1e-9);
    v_out = 0.1;  #(1); rn_chk("hold_0v1_ua", i_out * 1e6, 500.0, 1e-9);
    v_out = 1.2;  #(1); rn_chk("hold_1v2_ua", i_out * 1e6, -300.0, 1e-9);
    v_out = 0.9;
    compare(1.0, qc);
    rn_chk("hold_no_pump_fc", qc * 1e15, 0.0, 1e-9);
    cal_hold = 1'b0;
    // disabled: no current, no hold
    en = 1'b0;
    #(1);
    compare(1.0, qc);
    rn_chk("disabled_fc", qc * 1e15, 0.0, 0.0);
    cal_hold = 1'b1; v_out = 0.4; #(1);
    rn_chk("disabled_hold_ua", i_out * 1e6, 0.0, 0.0);
    rn_done();
  end
endmodule
