// bringup_top: the Verilator top of the bring-up tests. pll_ctrl (the
// logic) closed around pll_analog_model (the real-number models of the
// analog top, corner include slorq_params.svh on the include path), with a
// reference clock whose frequency the C++ harness sets, and the APB port
// left to the harness, which drives it from the bring-up code's accesses.
//
// Reference: a square wave of 50 % duty at fref_hz (an input: the harness
// may step it at any time; the new half period applies from the next
// edge). The model is built with CHECK_REF_RANGE = 0 because the tests
// feed references outside 122 to 128 MHz on purpose (the calibration that
// cannot succeed); the harness checks the range of its own references.
//
// force_out_win (an input): 1 holds the logic's lock_smp input at 1 (the
// phase error outside the retiming window) whatever the model's retiming
// flop gives: the loop locks, the logic cannot see it (the lock_fail case).
// Outputs for the harness's checks (none is visible to the bring-up code):
// the analog controls, the pump code, the oscillator's frequency and
// vtune, the model's assertion counts, the searches started, and the
// oscillator's reach over every band and the whole tuning table (from the
// corner include, so that an out-of-range case can be shown to be out of
// every band's reach at this corner). For the spread-spectrum case: the
// feedback clock fb, the logic's request to the phase-switching stage
// (ph_adv, ph_n) and the modulator's fraction dsm_frac (its input word,
// 2^-24 units, read through the hierarchy: u_ctrl.u_ssc.frac_fb).
// ph_adv and ph_n are not connected to the models here: the bring-up case
// checks the profile from the fraction and the logic's outputs, and the
// divider of these models stays the integer /32.
`timescale 1ns/1fs
`include "slorq_params.svh"

module bringup_top (
  input  real         fref_hz,
  input  logic        rst_n,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  input  logic        force_out_win,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,
  output logic        pclk,
  output logic        ref_clk,
  output logic [3:0]  band,
  output logic [3:0]  icp,
  output logic        cal_hold,
  output logic        en_bias,
  output logic        en_vco,
  output logic        en_cp,
  output logic        rst_div,
  output logic        locked,
  output logic        cal_fail,
  output real         vtune,
  output real         fosc_hz,
  output int          model_errors,
  output int          model_warnings,
  output int          n_search,
  output real         osc_fmin_hz,
  output real         osc_fmax_hz,
  output logic        fb_clk,
  output logic        ph_adv,
  output logic [2:0]  ph_n,
  output logic [23:0] dsm_frac
);
  import slorq_params::*;

  // ---------------- reference ----------------
  // (the half period is computed at run time from the input: never zero,
  // the harness sets fref_hz before the first evaluation)
  /* verilator lint_off ZERODLY */
  initial begin
    ref_clk = 1'b0;
    forever begin
      #(0.5e9 / fref_hz) ref_clk = 1'b1;
      #(0.5e9 / fref_hz) ref_clk = 1'b0;
    end
  end
  /* verilator lint_on ZERODLY */

  // ---------------- logic and models ----------------
  logic fb, lock_smp, lock_smp_ctrl;
  assign lock_smp_ctrl = lock_smp | force_out_win;

  pll_ctrl u_ctrl (
    .clk_ref(ref_clk), .rst_n(rst_n),
    .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
    .prdata(prdata), .pready(pready), .pslverr(pslverr), .pclk(pclk),
    .fb(fb), .lock_smp(lock_smp_ctrl),
    .band(band), .icp(icp), .cal_hold(cal_hold), .en_bias(en_bias), .en_vco(en_vco),
    .en_cp(en_cp), .rst_div(rst_div), .ph_adv(ph_adv), .ph_n(ph_n), .locked(locked), .cal_fail(cal_fail)
  );
  assign fb_clk = fb;
  assign dsm_frac = u_ctrl.u_ssc.frac_fb;

  pll_analog_model #(.CHECK_REF_RANGE(0), .CHECK_VTUNE(1)) u_ana (
    .\ref (ref_clk), .fb(fb), .lock_smp(lock_smp), .band(band), .icp(icp),
    .cal_hold(cal_hold), .en_bias(en_bias), .en_vco(en_vco), .en_cp(en_cp),
    .rst_div(rst_div), .vtune(vtune), .fosc_hz(fosc_hz)
  );

  assign model_errors = u_ana.n_err;
  assign model_warnings = u_ana.n_warn;

  // searches started by the sequencer (its search_start pulses; the count
  // is cleared by rst_n, as the logic is)
  int n_search_r;
  always_ff @(posedge pclk or negedge rst_n)
    if (!rst_n) n_search_r <= 0;
    else if (u_ctrl.u_seq.search_start) n_search_r <= n_search_r + 1;
  assign n_search = n_search_r;

  // the oscillator's reach: the lowest and highest frequency of the tuning
  // table over every band and sweep point
  initial begin
    real lo, hi, f;
    lo = osc_f(0, 0);
    hi = lo;
    for (int b = 0; b < 16; b++)
      for (int i = 0; i < OSC_NV; i++) begin
        f = osc_f(b, i);
        if (f < lo) lo = f;
        if (f > hi) hi = f;
      end
    osc_fmin_hz = lo;
    osc_fmax_hz = hi;
  end
endmodule
