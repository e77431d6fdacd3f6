// tb_rn_retime: known answers of retime_model behind pfd_model with
// tests/cases/rn/params_known.json (window 500 ps, reset pulse 200 ps,
// q 200 ps after the reference's rising edge). A 125 MHz reference, the
// feedback at a fixed offset e (positive: feedback after reference).
`timescale 1ns/1fs

module tb_rn_retime;
  `include "rn_check.svh"

  logic \ref = 1'b0, fb = 1'b0;
  logic up, dn, updn, q;
  real e_ns = 0.0;
  bit fb_on = 1'b1;

  pfd_model    u_pfd (.\ref (\ref ), .fb(fb), .up(up), .dn(dn), .updn(updn));
  retime_model u_ret (.d(updn), .ck(\ref ), .q(q));

  // reference edges at 8 ns k; feedback edges at 8 ns k + e
  initial forever begin
    #(4.0) \ref = 1'b1;
    #(4.0) \ref = 1'b0;
  end
  real t_fb;
  initial begin
    t_fb = 100.0;              // a reference rising edge (8 ns k + 4 ns)
    forever begin
      // next feedback rising edge: the reference edge at t_fb plus e
      #(t_fb + e_ns - $realtime);
      if (fb_on) fb = 1'b1;
      #(4.0);
      fb = 1'b0;
      t_fb = t_fb + 8.0;
    end
  end

  // q over the cycles after settling at offset e (sampled mid-period)
  task automatic at_offset(input real e, input string name, input int want);
    e_ns = e;
    #(80.0);
    @(negedge \ref );
    rn_chk(name, q, want, 0);
  endtask

  real t_edge;
  initial begin
    #(100.0);                 // the feedback starts at 100 ns
    at_offset(0.0, "q_e0", 0);
    at_offset(0.4, "q_fb_late_400ps", 0);
    at_offset(-0.4, "q_fb_early_400ps", 0);
    at_offset(0.6, "q_fb_late_600ps", 1);
    at_offset(-0.6, "q_fb_early_600ps", 1);
    at_offset(0.49, "q_fb_late_490ps", 0);
    at_offset(0.51, "q_fb_late_510ps", 1);
    // q moves 200 ps after the reference's rising edge
    at_offset(0.0, "q_back_e0", 0);
    e_ns = 1.0;
    @(posedge q);
    t_edge = $realtime;
    rn_chk("tcq_ps", (t_edge - 8.0 * $floor(t_edge / 8.0) - 4.0) * 1e3, 200.0, 1e-3);
    // a stopped feedback: UP stays on, q = 1
    at_offset(0.0, "q_e0_again", 0);
    fb_on = 1'b0;
    #(40.0);
    @(negedge \ref );
    rn_chk("q_fb_stopped", q, 1, 0);
    rn_done();
  end
endmodule
